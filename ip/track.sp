* rubato_track: bootstrapped nMOS track switch and hold capacitor

.subckt rubato_track vdda vssa vin hold trk_n trk_p

* track switch
* W 8u: about 200 ohm with the gate one supply above vin, so 500 ohm of source
* and the switch settle 3 pF in 2.1 ns, and half the charge of a 16u switch
XMS vin gate hold vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hold capacitor, 3 pF: the 15 unit gates that share its charge at c3 cost about 2% of gain
XCH hold vssa cap_cmim w=44.7u l=44.7u

* bootstrap capacitor, 0.4 pF, charged to vdda while holding
* 0.4 pF keeps Vgs near 0.9 vdda against the gate node's own load
XCB top bottom cap_cmim w=16.3u l=16.3u
XMB bottom trk_p vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the bottom plate while holding, so the cap recharges to vdda
* The two pMOS on the top plate have their n-well on the top plate, because it rises
* one supply above vin while tracking and would forward-bias a well on vdda.
XMT vdda gate top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ charges the top plate to vdda while holding

* gate pull-down
* The cascode on vdda keeps the boosted gate off the drain of the pull-down device. It is
* four times wider than that device, so that it stays within one supply while the gate falls.
XMC gate vdda mid vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four times XMD, keeps the peak drain voltage of XMD near 1.3 V
XMD mid trk_p vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the switch gate low at the end of track

* capacitor across gate and vin while tracking
XMG top pgate gate top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ connects the top plate to the switch gate while tracking
XMI bottom gate vin vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ties the bottom plate to vin while tracking
XMO pgate trk_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns XMG off while holding
XMK pgate gate bottom vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps XMG on while the gate is high
* start-up: pulls pgate to the bottom plate before the gate has risen
XMU pgate trk_n bottom vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls pgate down at the start of track, before the gate has risen

* wire loads
XCWI vin vssa cparasitic c=5f
XCWH hold vssa cparasitic c=5f
XCWG gate vssa cparasitic c=3f

.ends rubato_track
