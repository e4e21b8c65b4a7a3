RUBATO unit bench: sigma units against ideal gate steps
* Units carry their current at the decision (end of c4) with the real tap and
* input switches; bench-side reference units take ideal gate steps at the same
* instant. Frames: 0.775 V twice (s8 a 2-LSB step), 0.925 V (s4 a 10-LSB step),
* 1.0 V (s2 and s10 saturated, half against full).

.include ../ip/sigma_array.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=100p
.param skew=0
.param vline=0.95
.param va=0.775 vb=0.925 vc=1.0

* supplies and ideal taps
Vdda vdda 0 {vdd}
Vt0 t0 0 0.4
Vt1 t1 0 0.4375
Vt2 t2 0 0.475
Vt3 t3 0 0.5125
Vt4 t4 0 0.55
Vt5 t5 0 0.5875
Vt6 t6 0 0.625
Vt7 t7 0 0.6625
Vt8 t8 0 0.7
Vt9 t9 0 0.7375
Vt10 t10 0 0.775
Vt11 t11 0 0.8125
Vt12 t12 0 0.85
Vt13 t13 0 0.8875
Vt14 t14 0 0.925
Vt15 t15 0 0.9625
Vt16 t16 0 1.0

* held input: a 1 pF hold node that tracks through 500 ohm in c7..c2 and is
* isolated while the units take it, as behind the track-and-hold
Vsrc src 0 PWL(0 {va} {2*frame-tclk} {va} {2*frame-tclk+edge} {vb} {3*frame-tclk} {vb} {3*frame-tclk+edge} {vc})
Vtrack track 0 PULSE({vdd} 0 {3*tclk-2*edge} {edge} {edge} {4*tclk} {frame})
Strack src hold track 0 trackswitch
.model trackswitch sw vt={vdd/2} vh=0 ron=500 roff=1e12
XChold hold 0 cap_cmim w=25.8u l=25.8u

* phases with real edges; the tap switch opens on the same edge as the input
* switch closes (skew > 0 opens it later)
Vrst rst 0 PULSE(0 {vdd} 0 {edge} {edge} {1.5*tclk-edge} {frame})
Vtapn tap_n 0 PULSE({vdd} 0 {3*tclk-edge+skew} {edge} {edge} {4*tclk-edge} {frame})
Vtapp tap_p 0 PULSE(0 {vdd} {3*tclk-edge+skew} {edge} {edge} {4*tclk-edge} {frame})
Vinn in_n 0 PULSE(0 {vdd} {3*tclk-edge} {edge} {edge} {4*tclk} {frame})
Vinp in_p 0 PULSE({vdd} 0 {3*tclk-edge} {edge} {edge} {4*tclk} {frame})

* lines held and measured
Vg3p vline_n g3p 0
Vg3m vline_n g3m 0
Vg2p vline_n g2p 0
Vg2m vline_n g2m 0
Vg1p vline_n g1p 0
Vg1m vline_n g1m 0
Vhap vline_n hap 0
Vham vline_n ham 0
Vhbp vline_n hbp 0
Vhbm vline_n hbm 0
Vline vline_n 0 {vline}

XA vdda 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 hold rst tap_n tap_p in_n in_p
+ g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array

* reference units with ideal gate steps at the middle of the input switch edge
.param tstep={3*tclk-edge/2}
.subckt reference line gate rst vssa
XM1A line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1B line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4A source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4B source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1A source vssa cap_cmim w=4.04u l=4.04u
XC1B source vssa cap_cmim w=4.04u l=4.04u
XCs source vssa cparasitic c=1f
.ends reference
.subckt reference_half line gate rst vssa
XM1 line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1 source vssa cap_cmim w=4.04u l=4.04u
XCs source vssa cparasitic c=0.5f
.ends reference_half

* ideal gate steps, from the tap to whatever the input node holds
.param fe=10p
Bstep step 0 V='(time - floor(time/frame)*frame > tstep) && (time - floor(time/frame)*frame < 7*tclk)'
Br8 gr8 0 V='0.7 + v(step)*(v(hold) - 0.7)'
Br4 gr4 0 V='0.55 + v(step)*(v(hold) - 0.55)'
Br2 gr2 0 V='0.475 + v(step)*(v(hold) - 0.475)'
Br10 gr10 0 V='0.775 + v(step)*(v(hold) - 0.775)'
Brh grh 0 V='0.4 + v(step)*(1.0 - 0.4)'
Vq8 vline_n r8 0
Vq4 vline_n r4 0
Vq2 vline_n r2 0
Vq10 vline_n r10 0
Vqh vline_n rh 0
XR8 r8 gr8 rst 0 reference
XR4 r4 gr4 rst 0 reference
XR2 r2 gr2 rst 0 reference
XR10 r10 gr10 rst 0 reference
XRH rh grh rst 0 reference_half

.tran 10p {4*frame} 0 50p

* decision instants, end of c4 in frames 1 to 3
.param td1={frame+5*tclk} td2={2*frame+5*tclk} td3={3*frame+5*tclk}
.meas tran i_s8 find i(Vg3p) at={td1}
.meas tran i_r8 find i(Vq8) at={td1}
.meas tran i_h3 find i(Vg3m) at={td1}
.meas tran i_rh find i(Vqh) at={td1}
.meas tran i_s4 find i(Vg2p) at={td2}
.meas tran i_r4 find i(Vq4) at={td2}
.meas tran i_g1p find i(Vg1p) at={td3}
.meas tran i_r2 find i(Vq2) at={td3}
.meas tran i_r10 find i(Vq10) at={td3}
.meas tran i_full find i(Vg3p) at={td3}
.meas tran i_half find i(Vg3m) at={td3}
.meas tran isat_na param='i_full*1e9'
.meas tran step2_error_pct param='100*(i_s8/i_r8-1)'
.meas tran step10_error_pct param='100*(i_s4/i_r4-1)'
.meas tran half_error_pct param='100*(i_h3/i_rh-1)'
.meas tran tap2_error_pct param='100*(i_g1p/(i_r2+i_r10)-1)'
.meas tran half_ratio_error_pct param='100*(2*i_half/i_full-1)'

.save i(Vg3p) i(Vg3m) i(Vg2p) i(Vg1p) i(Vq8) i(Vq4) i(Vq2) i(Vq10) i(Vqh)
.end
