* RUBATO phase drivers

* cells
.subckt rubato_drivers_inv a y vdda vssa wn=0.3u wp=0.6u l=0.13u
XMn y a vssa vssa sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ width set by each instance for its load
XMp y a vdda vdda sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ twice the nMOS for equal edges
.ends rubato_drivers_inv

* always-on transmission gate, one inverter delay without the inversion
.subckt rubato_drivers_pass a y vdda vssa wn=0.3u wp=0.6u
XMn y vdda a vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ sized like the inverter it stands beside
XMp y vssa a vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ as the nMOS, twice as wide
.ends rubato_drivers_pass

.subckt rubato_drivers_nand2 a b y vdda vssa wn=0.9u wp=0.9u
* series nMOS 1.5 times the pMOS of an inverter, so the falling edge keeps pace
XMn1 y a mid vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMn2 mid b vssa vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp1 y a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMp2 y b vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rubato_drivers_nand2

.subckt rubato_drivers_nand3 a b c y vdda vssa wn=1.2u wp=0.9u
* three nMOS in series, so twice the width of a single one
XMn1 y a mid1 vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMn2 mid1 b mid2 vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMn3 mid2 c vssa vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp1 y a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMp2 y b vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMp3 y c vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rubato_drivers_nand3

* Complement pair: yt = not m through a pass gate, yc = m through an
* inverter, then one output inverter each. Both outputs leave the same stage
* and stay within 45 ps of each other on the drawn array (21 ps at tt). The yt output
* inverter is 25% wider because the pass gate hands it a slower edge.
.subckt rubato_drivers_pair m yt yc vdda vssa wn=0.6u wp=1.5u mn=0.3u mp=0.6u
Xpass m ta vdda vssa rubato_drivers_pass wn={mn} wp={mp} $ middle stage, a small load on m
Xinv m tb vdda vssa rubato_drivers_inv wn={mn} wp={2*mn} $ as the pass gate, so both halves match
Xout_t ta yt vdda vssa rubato_drivers_inv wn={1.25*wn} wp={1.25*wp} $ 25% wider for the slower pass-gate edge
Xout_c tb yc vdda vssa rubato_drivers_inv wn={wn} wp={wp} $ output, sized per pair for its load
.ends rubato_drivers_pair

* phase drivers
.subckt rubato_drivers vdda vssa ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat
+ trk_n trk_p rst tap_n tap_p in_n in_p hold_p str_p crs_p dio dio_b lat lat_b detach

* phase inputs
Xin_track ph_track track_b vdda vssa rubato_drivers_inv $ minimum load on the phase lines
Xin_reset ph_rst reset_b vdda vssa rubato_drivers_inv
Xin_hold ph_hold hold_b vdda vssa rubato_drivers_inv
Xin_select ph_sel select_b vdda vssa rubato_drivers_inv
Xin_cross ph_intg cross_b vdda vssa rubato_drivers_inv
Xin_strobe ph_lat strobe_b vdda vssa rubato_drivers_inv

* track switch, closes only once the input select is open
Xtrack track_b track vdda vssa rubato_drivers_inv
Xtrack_gate track input_off track_on_b vdda vssa rubato_drivers_nand2
Xtrack_out track_on_b trk_n trk_p vdda vssa rubato_drivers_pair wn=0.5u wp=1.0u $ 10 fF each

* unit reset
Xreset1 reset_b reset vdda vssa rubato_drivers_inv wn=0.5u wp=1.0u $ fanout of three into the next stage
Xreset2 reset reset_mid_b vdda vssa rubato_drivers_inv wn=1.5u wp=3.0u $ fanout of three into the output stage
Xreset_out reset_mid_b rst vdda vssa rubato_drivers_inv wn=4.0u wp=9.0u $ 40 gates and the drawn row wire, 100 fF

* Tap and input switches. Both pairs take the same gate, so the tap switch
* opens on the edge that closes the input switch and the unit gate never
* floats with a switch's charge on it. The input select still waits until
* trk_n is seen low, so the track-and-hold is open first.
Xselect select_b select vdda vssa rubato_drivers_inv
Xgo_gate select track_off go_b vdda vssa rubato_drivers_nand2
* The drawn array loads these pairs with 85 to 110 fF, but they keep the
* size they had for 40 fF: with 2.5 times wider pairs code 8 of the schematic
* ramp at tt reads 7.
Xinput_out go_b in_n in_p vdda vssa rubato_drivers_pair wn=1.8u wp=3.6u mn=0.6u mp=1.2u $ sized for 40 fF, see above
Xtap_out go_b tap_p tap_n vdda vssa rubato_drivers_pair wn=1.8u wp=3.6u mn=0.6u mp=1.2u $ same stage, so aligned with in_n and in_p
Xinput_seen in_n input_off vdda vssa rubato_drivers_inv
Xtrack_seen trk_n track_off vdda vssa rubato_drivers_inv

* Line hold and series switches, break before make both ways: detach rises
* with ph_rst or ph_hold and falls only once hold_p is seen off, and hold_p
* falls only once detach is seen high.
Xhold1 hold_b hold_pass vdda vssa rubato_drivers_pass
Xhold2 hold_pass hold vdda vssa rubato_drivers_inv wn=0.3u wp=0.7u
Xdetach_gate reset_b hold_b hold_p detach_early vdda vssa rubato_drivers_nand3
Xdetach_mid detach_early detach_b vdda vssa rubato_drivers_inv wn=0.3u wp=0.7u
Xdetach_out detach_b detach vdda vssa rubato_drivers_inv wn=0.6u wp=1.2u $ 10 pMOS gates, 15 fF
Xhold_gate hold detach hold_on_b vdda vssa rubato_drivers_nand2
Xhold_mid hold_on_b hold_on vdda vssa rubato_drivers_inv wn=0.3u wp=0.7u
Xhold_out hold_on hold_p vdda vssa rubato_drivers_inv wn=0.6u wp=1.2u $ 10 pMOS gates, 15 fF

* Straight mux, on outside the crossing and the strobe, so the cascode nodes
* keep their sources through both intervals. It closes only once crs_p is
* seen off. ph_trk drives nothing here, because the storage tracks whenever
* dio is up and the lines reach it as soon as they are attached.
Xstraight_gate cross_b strobe_b crs_p straight_on_b vdda vssa rubato_drivers_nand3
Xstraight_mid straight_on_b straight_on vdda vssa rubato_drivers_inv wn=0.3u wp=0.7u
Xstraight_out straight_on str_p vdda vssa rubato_drivers_inv wn=1.2u wp=2.4u $ 20 pMOS gates, 30 fF

* Comparator storage and the crossed mux. The storage must be open before the
* mux crosses, or it would take in the crossed currents: dio falls straight
* from ph_intg, and crs_p waits until dio and str_p are seen off. ph_intg falls
* as ph_lat rises, so a delayed ph_intg leg keeps dio from pulsing high there.
Xcross cross_b cross vdda vssa rubato_drivers_inv
Xcross_late1 cross_b cross_late vdda vssa rubato_drivers_inv
Xcross_late2 cross_late cross_late_b vdda vssa rubato_drivers_inv
Xdiode_gate cross_b cross_late_b strobe_b diode_b vdda vssa rubato_drivers_nand3
Xdiode_out diode_b dio dio_b vdda vssa rubato_drivers_pair wn=0.5u wp=1.0u $ 10 fF each
Xdiode_seen dio diode_off vdda vssa rubato_drivers_inv
Xcross_gate cross diode_off str_p cross_ok_b vdda vssa rubato_drivers_nand3
Xcross_ok cross_ok_b cross_ok vdda vssa rubato_drivers_inv wn=0.3u wp=0.7u
Xcross_out cross_ok crs_p vdda vssa rubato_drivers_inv wn=1.2u wp=2.4u $ 20 pMOS gates, 30 fF

* latch strobe
Xstrobe_out strobe_b lat lat_b vdda vssa rubato_drivers_pair wn=0.8u wp=1.6u $ 20 fF each

* wire to the block edge
XCw1 trk_n vssa cparasitic c=2f
XCw2 trk_p vssa cparasitic c=2f
XCw3 rst vssa cparasitic c=3f
XCw4 tap_n vssa cparasitic c=3f
XCw5 tap_p vssa cparasitic c=3f
XCw6 in_n vssa cparasitic c=3f
XCw7 in_p vssa cparasitic c=3f
XCw8 hold_p vssa cparasitic c=2f
XCw9 str_p vssa cparasitic c=2f
XCw10 crs_p vssa cparasitic c=2f
XCw15 detach vssa cparasitic c=2f
XCw11 dio vssa cparasitic c=2f
XCw12 dio_b vssa cparasitic c=2f
XCw13 lat vssa cparasitic c=2f
XCw14 lat_b vssa cparasitic c=2f
.ends rubato_drivers
