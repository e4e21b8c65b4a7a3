* rubato_track: bootstrapped nMOS track switch and hold capacitor

.subckt rubato_track vdda vssa vin hold trk_n trk_p

* track switch
* W 8u: about 200 ohm with the gate one supply above vin, so 500 ohm of source
* and the switch settle 3 pF in 2.1 ns, and half the charge of a 16u switch
XMS vin gate hold vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hold capacitor, 3 pF: the 15 unit gates that share its charge at c3 cost about 2% of gain
XCH hold vssa cap_cmim w=44.7u l=44.7u

* bootstrap capacitor and its charger
* The top plate is recharged by an nMOS, so it has no p+ junction to forward-bias
* when it dips below vdda. Its gate (charge) is pumped to 1.7 to 1.8 vdda in hold.
XCB top bottom cap_cmim w=14.1u l=14.1u $ 0.3 pF, boost about 0.9 vdda: 0.4 pF raised the gate and the stress on XMC
XMT top charge vdda vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ feeds the top plate while the boost starts and refills it in hold
XMB bottom hold_late vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the bottom plate in hold and for about 0.75 ns into track at tt

* gate pull-down through a cascode on vdda
* The first pull-down is weak and the strong one waits for hold_late, because a
* strong one drops mid before the gate can follow and puts the boosted gate
* across XMC.
XMC gate vdda mid vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, so mid need fall little below vdda - Vth to pass the gate current
XMD mid trk_p vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak first pull-down, opens the switch about 0.4 ns after trk_n falls at tt
XMD2 mid hold_late stack vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong pull-down for the hold, against the kick of vin through XMS
XMD3 stack trk_p vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMD2, opens with trk_p so the precharge is not fought
XCM mid vssa cap_cmim w=2.6u l=2.6u $ 10 fF, holds mid against the phase edges

* Precharge the switch gate to vdda - Vth through the cascode as track starts,
* so that XMI is on and pulls the grounded bottom plate up before the boost. The
* top plate then lends little charge, and what it lends comes through XMT. With
* the bottom plate floating, that charge took it to -0.44 V at fast_hot.
XMH mid trk_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge, and keeps XMC off while tracking

* capacitor across gate and vin while tracking
XMG top pgate gate top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ connects the top plate to the switch gate; n-well on the top plate
XMI bottom gate vin vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ties the bottom plate to vin while tracking
XMO pgate trk_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns XMG off when track ends, stronger than XMK
XMO2 pgate late vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps XMG off through the precharge
XMK pgate gate bottom vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps XMG on while the gate is high; small so XMO wins at the end of track
XMU pgate late start vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starts the boost once the precharge is under way
XMU2 start trk_n bottom vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lets go of pgate as soon as trk_n falls

* charger gate pump: charge is vdda while tracking and 1.7 to 1.8 vdda in hold
XMA charge charge_b vdda vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ refills charge to vdda while tracking
XMZ charge_b charge vdda vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ refills charge_b to vdda in hold
XCA charge pump cap_cmim w=4u l=4u $ 24 fF, about five times the load on charge
XCZ charge_b pump_b cap_cmim w=2.6u l=2.6u $ 10 fF, only XMA's gate to lift

* release delay, about 0.4 ns at tt
* late follows trk_n on both edges. The bottom plate is let go and the charger
* turned off only after the boost has started, and grounded again once the
* switch has opened.
XD1N late_b trk_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, the delay is in the capacitor
XD1P late_b trk_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XD1N
XCD1 late_b vssa cap_cmim w=3u l=3u $ 13 fF
XD2N late late_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1N
XD2P late late_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XD1N
XCD2 late vssa cap_cmim w=5u l=5u $ 37 fF, also holds late against the kick of pgate through XMU and XMO2
XKN pump late vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives XCA
XKP pump late vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as XKN
XKBN pump_b pump vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives XCZ and the next stage
XKBP pump_b pump vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XKBN
XGN hold_late pump_b vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ holds XMB's gate while the bottom plate jumps
XGP hold_late pump_b vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as XGN
XCG hold_late vssa cap_cmim w=5u l=5u $ 37 fF, as XGN

* wire loads
XCWI vin vssa cparasitic c=5f
XCWH hold vssa cparasitic c=5f
XCWG gate vssa cparasitic c=3f

.ends rubato_track
