RUBATO unit bench: sigma units against ideal gate steps

.include ../ip/sigma_array.sp
.include ../ip/track.sp
.include ../ip/drivers.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=50p
.param t0={frame}
.param reset_release={t0-tclk/4}
.param vline={vdd-0.27}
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

* Input through 500 ohm, each level in c7 ahead of its conversion. Conversion
* 1 steps s8 by 2 LSB, conversion 2 steps s4 by 10 LSB, and at 1.0 V in
* conversion 3 s2, s8 and s10 are saturated and s12 has stepped 4 LSB.
Vsrc src 0 PWL(0 {va} {t0+2*frame-tclk} {va} {t0+2*frame-tclk+edge} {vb}
+ {t0+3*frame-tclk} {vb} {t0+3*frame-tclk+edge} {vc})
Rsrc src vin 500

* phases from the control block and the drivers
.include ctrl.inc
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vha ha 0 0
Vhb hb 0 0
XDRV vdda 0 ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat
+ trk_n trk_p rst tap_n tap_p in_n in_p hold_p str_p crs_p dio dio_b lat lat_b detach
+ rubato_drivers

* loads of the five input stages, comparators and latches
Chold_p hold_p 0 25f
Cstr_p str_p 0 10f
Ccrs_p crs_p 0 10f
Cdio dio 0 10f
Cdio_b dio_b 0 10f
Clat lat 0 20f
Clat_b lat_b 0 20f

XTH vdda 0 vin hold trk_n trk_p rubato_track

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
* lines at vdda while hold_p is low, at vline once released
Bline vline_n 0 V='vline + (vdd - vline)*max(0, min(1, 1 - v(hold_p)/vdd))'

XA vdda 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 hold rst tap_n tap_p in_n in_p
+ g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array

* reference units with ideal gate steps when in_n crosses half the supply
.subckt reference line gate rst vssa
XM1A line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1B line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4A source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4B source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1A source vssa cap_cmim w=4.04u l=4.04u
XC1B source vssa cap_cmim w=4.04u l=4.04u
XCs source vssa cparasitic c=6.3f $ the source wiring extraction finds on a drawn full unit (6.1 to 6.4 fF)
.ends reference
.subckt reference_half line gate rst vssa
XM1 line gate source vssa sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 source rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1 source vssa cap_cmim w=4.04u l=4.04u
XCs source vssa cparasitic c=3.4f $ as on a drawn half unit
.ends reference_half

* ideal gate steps, from the tap to whatever the input node holds
Bstep step 0 V='max(0, min(1, 10*(v(in_n)/vdd - 0.45)))'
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

.tran 10p {t0+3*frame+6*tclk} 0 50p

* decisions, end of c4 of conversions 1 to 3
.param td1={t0+frame+5*tclk} td2={t0+2*frame+5*tclk} td3={t0+3*frame+5*tclk}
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
.meas tran i_s12_h find i(Vg2m) at={td3}
.meas tran step4_to_8_pct param='100*((i_s12_h-i_half)/i_full-1)'

.save i(Vg3p) i(Vg3m) i(Vg2p) i(Vg2m) i(Vg1p) i(Vq8) i(Vq4) i(Vq2) i(Vq10) i(Vqh)
.end
