* RUBATO sigma array: 15 full and 5 half MOS-C sigmoid units on ten folding lines

* Half unit: the slice that a full unit repeats twice
.subckt rubato_sigma_half line tap input rst tap_n tap_p in_n in_p vdda vssa
* M1 W/L 2, W*L 0.125 um2: one half of the integrating device, subthreshold at the decision
XM1 line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* M4 reset: 25 fF to vssa well inside a cycle even against M1 in strong inversion
XM4 source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 25 fF, half of C = 50 fF
XC1 source vssa cap_cmim w=4.04u l=4.04u
* M2 tap switch, CMOS so that mid-range taps settle at 1.08 V and -20 C
XM2N gate tap_n tap vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2P gate tap_p tap vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* M3 input switch: no single device passes 0.4 to 1.0 V at 1.08 V. The nMOS is
* the wider one, so that the overlap charge of in_n cancels the pMOS channel
* charge that the hold node would otherwise lose when the switch closes.
XM3N gate in_n input vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3P gate in_p input vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire loads
XCs source vssa cparasitic c=0.5f
XCg gate vssa cparasitic c=0.6f
.ends rubato_sigma_half

* Full unit: exactly two half slices at the source node, one gate path
.subckt rubato_sigma_full line tap input rst tap_n tap_p in_n in_p vdda vssa
* M1 W/L 4, W*L 0.25 um2 in all: small gate charge on the tap; about 185 nA saturated at the decision, 46 nA a square, near the top of subthreshold
XM1A line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1B line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4A source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4B source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1A source vssa cap_cmim w=4.04u l=4.04u
XC1B source vssa cap_cmim w=4.04u l=4.04u
XM2N gate tap_n tap vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2P gate tap_p tap vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3N gate in_n input vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3P gate in_p input vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCs source vssa cparasitic c=1f
XCg gate vssa cparasitic c=0.6f
.ends rubato_sigma_full

* Dummy slice: an off M1 that gives a line the drain load of one half unit
.subckt rubato_sigma_dummy line vssa
XM1 line vssa vssa vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the size of one M1 slice
.ends rubato_sigma_dummy

.subckt rubato_array vdda vssa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ hold rst tap_n tap_p in_n in_p g3p g3m g2p g2m g1p g1m hap ham hbp hbm

* Half units step from tap 0 to the top of the ladder, which the reference
* supply holds, so their saturated current does not ride on a recovering tap.

* g3: s8 against half
XS8 g3p t8 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XH3 g3m t0 t16 rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_half
XD3 g3m vssa rubato_sigma_dummy

* g2: s4 against s12 and half
XS4 g2p t4 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XD2 g2p vssa rubato_sigma_dummy
XS12 g2m t12 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XH2 g2m t0 t16 rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_half

* g1: s2, s10 against s6, s14 and half
XS2 g1p t2 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XS10 g1p t10 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XD1 g1p vssa rubato_sigma_dummy
XS6 g1m t6 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XS14 g1m t14 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XH1 g1m t0 t16 rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_half

* ha: s1, s9 against s5, s13 and half
XS1 hap t1 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XS9 hap t9 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XDA hap vssa rubato_sigma_dummy
XS5 ham t5 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XS13 ham t13 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XHA ham t0 t16 rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_half

* hb: s3, s11 against s7, s15 and half
XS3 hbp t3 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XS11 hbp t11 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XDB hbp vssa rubato_sigma_dummy
XS7 hbm t7 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XS15 hbm t15 hold rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_full
XHB hbm t0 t16 rst tap_n tap_p in_n in_p vdda vssa rubato_sigma_half

* Each line pair carries the same number of M1 slices, dummies included,
* because the lines jump from vdda to the cascode nodes at the hold release and
* any difference in their capacitance reaches the comparator as a charge.

* wire loads: lines run the length of the row
XW3P g3p vssa cparasitic c=8f
XW3M g3m vssa cparasitic c=8f
XW2P g2p vssa cparasitic c=8f
XW2M g2m vssa cparasitic c=8f
XW1P g1p vssa cparasitic c=8f
XW1M g1m vssa cparasitic c=8f
XWAP hap vssa cparasitic c=8f
XWAM ham vssa cparasitic c=8f
XWBP hbp vssa cparasitic c=8f
XWBM hbm vssa cparasitic c=8f
XWH hold vssa cparasitic c=20f
.ends rubato_array
