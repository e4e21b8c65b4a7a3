RUBATO array: crossings of the five folding circuits on ideal taps and lines

.include ../ip/sigma_array.sp
.include ../ip/track.sp
.include ../ip/drivers.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=50p
.param t0={frame}
.param reset_release={t0-tclk/4}
.param lsb=0.0375
.param first=0.38
.param step={lsb/2}

* The cascode nodes of the input stage sit 0.25 V under vdda with an idle
* line and 0.27 V under it with 400 nA on the line (operating point of the bias
* and one input stage at tt), so the lines sit at the loaded level.
.param vline={vdd-0.27}

Vdda vdda 0 {vdd}

* ideal taps
Vt0 t0 0 0.4000
Vt1 t1 0 0.4375
Vt2 t2 0 0.4750
Vt3 t3 0 0.5125
Vt4 t4 0 0.5500
Vt5 t5 0 0.5875
Vt6 t6 0 0.6250
Vt7 t7 0 0.6625
Vt8 t8 0 0.7000
Vt9 t9 0 0.7375
Vt10 t10 0 0.7750
Vt11 t11 0 0.8125
Vt12 t12 0 0.8500
Vt13 t13 0 0.8875
Vt14 t14 0 0.9250
Vt15 t15 0 0.9625
Vt16 t16 0 1.0000

* input through 500 ohm, half an LSB higher in c7 of every conversion
* Conversion n (from 1) samples level n-1; conversion 0 takes level 0 as well.
Vsrc src 0 PWL(
+ 0 {first}
+ {t0+2*frame-tclk} {first+0*step} {t0+2*frame-tclk+edge} {first+1*step}
+ {t0+3*frame-tclk} {first+1*step} {t0+3*frame-tclk+edge} {first+2*step}
+ {t0+4*frame-tclk} {first+2*step} {t0+4*frame-tclk+edge} {first+3*step}
+ {t0+5*frame-tclk} {first+3*step} {t0+5*frame-tclk+edge} {first+4*step}
+ {t0+6*frame-tclk} {first+4*step} {t0+6*frame-tclk+edge} {first+5*step}
+ {t0+7*frame-tclk} {first+5*step} {t0+7*frame-tclk+edge} {first+6*step}
+ {t0+8*frame-tclk} {first+6*step} {t0+8*frame-tclk+edge} {first+7*step}
+ {t0+9*frame-tclk} {first+7*step} {t0+9*frame-tclk+edge} {first+8*step}
+ {t0+10*frame-tclk} {first+8*step} {t0+10*frame-tclk+edge} {first+9*step}
+ {t0+11*frame-tclk} {first+9*step} {t0+11*frame-tclk+edge} {first+10*step}
+ {t0+12*frame-tclk} {first+10*step} {t0+12*frame-tclk+edge} {first+11*step}
+ {t0+13*frame-tclk} {first+11*step} {t0+13*frame-tclk+edge} {first+12*step}
+ {t0+14*frame-tclk} {first+12*step} {t0+14*frame-tclk+edge} {first+13*step}
+ {t0+15*frame-tclk} {first+13*step} {t0+15*frame-tclk+edge} {first+14*step}
+ {t0+16*frame-tclk} {first+14*step} {t0+16*frame-tclk+edge} {first+15*step}
+ {t0+17*frame-tclk} {first+15*step} {t0+17*frame-tclk+edge} {first+16*step}
+ {t0+18*frame-tclk} {first+16*step} {t0+18*frame-tclk+edge} {first+17*step}
+ {t0+19*frame-tclk} {first+17*step} {t0+19*frame-tclk+edge} {first+18*step}
+ {t0+20*frame-tclk} {first+18*step} {t0+20*frame-tclk+edge} {first+19*step}
+ {t0+21*frame-tclk} {first+19*step} {t0+21*frame-tclk+edge} {first+20*step}
+ {t0+22*frame-tclk} {first+20*step} {t0+22*frame-tclk+edge} {first+21*step}
+ {t0+23*frame-tclk} {first+21*step} {t0+23*frame-tclk+edge} {first+22*step}
+ {t0+24*frame-tclk} {first+22*step} {t0+24*frame-tclk+edge} {first+23*step}
+ {t0+25*frame-tclk} {first+23*step} {t0+25*frame-tclk+edge} {first+24*step}
+ {t0+26*frame-tclk} {first+24*step} {t0+26*frame-tclk+edge} {first+25*step}
+ {t0+27*frame-tclk} {first+25*step} {t0+27*frame-tclk+edge} {first+26*step}
+ {t0+28*frame-tclk} {first+26*step} {t0+28*frame-tclk+edge} {first+27*step}
+ {t0+29*frame-tclk} {first+27*step} {t0+29*frame-tclk+edge} {first+28*step}
+ {t0+30*frame-tclk} {first+28*step} {t0+30*frame-tclk+edge} {first+29*step}
+ {t0+31*frame-tclk} {first+29*step} {t0+31*frame-tclk+edge} {first+30*step}
+ {t0+32*frame-tclk} {first+30*step} {t0+32*frame-tclk+edge} {first+31*step}
+ {t0+33*frame-tclk} {first+31*step} {t0+33*frame-tclk+edge} {first+32*step}
+ {t0+34*frame-tclk} {first+32*step} {t0+34*frame-tclk+edge} {first+33*step}
+ {t0+35*frame-tclk} {first+33*step} {t0+35*frame-tclk+edge} {first+34*step}
+ )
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

* track-and-hold and array
XTH vdda 0 vin hold trk_n trk_p rubato_track
XA vdda 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 hold rst tap_n tap_p in_n in_p
+ g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array

* Lines follow the hold pMOS of the input stage: vdda while hold_p is low,
* vline once it is released.
Bline line 0 V='vline + (vdd - vline)*max(0, min(1, 1 - v(hold_p)/vdd))'
Vg3p line g3p 0
Vg3m line g3m 0
Vg2p line g2p 0
Vg2m line g2m 0
Vg1p line g1p 0
Vg1m line g1m 0
Vhap line hap 0
Vham line ham 0
Vhbp line hbp 0
Vhbm line hbm 0

* differential line currents in nA, plus line minus minus line
Bg3 d_g3 0 V='1e9*(i(Vg3p) - i(Vg3m))'
Bg2 d_g2 0 V='1e9*(i(Vg2p) - i(Vg2m))'
Bg1 d_g1 0 V='1e9*(i(Vg1p) - i(Vg1m))'
Bha d_ha 0 V='1e9*(i(Vhap) - i(Vham))'
Bhb d_hb 0 V='1e9*(i(Vhbp) - i(Vhbm))'

* The operating point fails at ss and -20 C, so the run starts from rest as the
* channel benches do; at tt the spread reads the same (0.43 LSB) either way.
.tran 10p {t0+35*frame+6*tclk} 0 100p uic

* decision at the end of c4 of conversions 1 to 35
.meas tran vin_00 find v(src) at={t0+1*frame+5*tclk}
.meas tran hold_00 find v(hold) at={t0+1*frame+5*tclk}
.meas tran g3_00 find v(d_g3) at={t0+1*frame+5*tclk}
.meas tran g2_00 find v(d_g2) at={t0+1*frame+5*tclk}
.meas tran g1_00 find v(d_g1) at={t0+1*frame+5*tclk}
.meas tran ha_00 find v(d_ha) at={t0+1*frame+5*tclk}
.meas tran hb_00 find v(d_hb) at={t0+1*frame+5*tclk}
.meas tran vin_01 find v(src) at={t0+2*frame+5*tclk}
.meas tran hold_01 find v(hold) at={t0+2*frame+5*tclk}
.meas tran g3_01 find v(d_g3) at={t0+2*frame+5*tclk}
.meas tran g2_01 find v(d_g2) at={t0+2*frame+5*tclk}
.meas tran g1_01 find v(d_g1) at={t0+2*frame+5*tclk}
.meas tran ha_01 find v(d_ha) at={t0+2*frame+5*tclk}
.meas tran hb_01 find v(d_hb) at={t0+2*frame+5*tclk}
.meas tran vin_02 find v(src) at={t0+3*frame+5*tclk}
.meas tran hold_02 find v(hold) at={t0+3*frame+5*tclk}
.meas tran g3_02 find v(d_g3) at={t0+3*frame+5*tclk}
.meas tran g2_02 find v(d_g2) at={t0+3*frame+5*tclk}
.meas tran g1_02 find v(d_g1) at={t0+3*frame+5*tclk}
.meas tran ha_02 find v(d_ha) at={t0+3*frame+5*tclk}
.meas tran hb_02 find v(d_hb) at={t0+3*frame+5*tclk}
.meas tran vin_03 find v(src) at={t0+4*frame+5*tclk}
.meas tran hold_03 find v(hold) at={t0+4*frame+5*tclk}
.meas tran g3_03 find v(d_g3) at={t0+4*frame+5*tclk}
.meas tran g2_03 find v(d_g2) at={t0+4*frame+5*tclk}
.meas tran g1_03 find v(d_g1) at={t0+4*frame+5*tclk}
.meas tran ha_03 find v(d_ha) at={t0+4*frame+5*tclk}
.meas tran hb_03 find v(d_hb) at={t0+4*frame+5*tclk}
.meas tran vin_04 find v(src) at={t0+5*frame+5*tclk}
.meas tran hold_04 find v(hold) at={t0+5*frame+5*tclk}
.meas tran g3_04 find v(d_g3) at={t0+5*frame+5*tclk}
.meas tran g2_04 find v(d_g2) at={t0+5*frame+5*tclk}
.meas tran g1_04 find v(d_g1) at={t0+5*frame+5*tclk}
.meas tran ha_04 find v(d_ha) at={t0+5*frame+5*tclk}
.meas tran hb_04 find v(d_hb) at={t0+5*frame+5*tclk}
.meas tran vin_05 find v(src) at={t0+6*frame+5*tclk}
.meas tran hold_05 find v(hold) at={t0+6*frame+5*tclk}
.meas tran g3_05 find v(d_g3) at={t0+6*frame+5*tclk}
.meas tran g2_05 find v(d_g2) at={t0+6*frame+5*tclk}
.meas tran g1_05 find v(d_g1) at={t0+6*frame+5*tclk}
.meas tran ha_05 find v(d_ha) at={t0+6*frame+5*tclk}
.meas tran hb_05 find v(d_hb) at={t0+6*frame+5*tclk}
.meas tran vin_06 find v(src) at={t0+7*frame+5*tclk}
.meas tran hold_06 find v(hold) at={t0+7*frame+5*tclk}
.meas tran g3_06 find v(d_g3) at={t0+7*frame+5*tclk}
.meas tran g2_06 find v(d_g2) at={t0+7*frame+5*tclk}
.meas tran g1_06 find v(d_g1) at={t0+7*frame+5*tclk}
.meas tran ha_06 find v(d_ha) at={t0+7*frame+5*tclk}
.meas tran hb_06 find v(d_hb) at={t0+7*frame+5*tclk}
.meas tran vin_07 find v(src) at={t0+8*frame+5*tclk}
.meas tran hold_07 find v(hold) at={t0+8*frame+5*tclk}
.meas tran g3_07 find v(d_g3) at={t0+8*frame+5*tclk}
.meas tran g2_07 find v(d_g2) at={t0+8*frame+5*tclk}
.meas tran g1_07 find v(d_g1) at={t0+8*frame+5*tclk}
.meas tran ha_07 find v(d_ha) at={t0+8*frame+5*tclk}
.meas tran hb_07 find v(d_hb) at={t0+8*frame+5*tclk}
.meas tran vin_08 find v(src) at={t0+9*frame+5*tclk}
.meas tran hold_08 find v(hold) at={t0+9*frame+5*tclk}
.meas tran g3_08 find v(d_g3) at={t0+9*frame+5*tclk}
.meas tran g2_08 find v(d_g2) at={t0+9*frame+5*tclk}
.meas tran g1_08 find v(d_g1) at={t0+9*frame+5*tclk}
.meas tran ha_08 find v(d_ha) at={t0+9*frame+5*tclk}
.meas tran hb_08 find v(d_hb) at={t0+9*frame+5*tclk}
.meas tran vin_09 find v(src) at={t0+10*frame+5*tclk}
.meas tran hold_09 find v(hold) at={t0+10*frame+5*tclk}
.meas tran g3_09 find v(d_g3) at={t0+10*frame+5*tclk}
.meas tran g2_09 find v(d_g2) at={t0+10*frame+5*tclk}
.meas tran g1_09 find v(d_g1) at={t0+10*frame+5*tclk}
.meas tran ha_09 find v(d_ha) at={t0+10*frame+5*tclk}
.meas tran hb_09 find v(d_hb) at={t0+10*frame+5*tclk}
.meas tran vin_10 find v(src) at={t0+11*frame+5*tclk}
.meas tran hold_10 find v(hold) at={t0+11*frame+5*tclk}
.meas tran g3_10 find v(d_g3) at={t0+11*frame+5*tclk}
.meas tran g2_10 find v(d_g2) at={t0+11*frame+5*tclk}
.meas tran g1_10 find v(d_g1) at={t0+11*frame+5*tclk}
.meas tran ha_10 find v(d_ha) at={t0+11*frame+5*tclk}
.meas tran hb_10 find v(d_hb) at={t0+11*frame+5*tclk}
.meas tran vin_11 find v(src) at={t0+12*frame+5*tclk}
.meas tran hold_11 find v(hold) at={t0+12*frame+5*tclk}
.meas tran g3_11 find v(d_g3) at={t0+12*frame+5*tclk}
.meas tran g2_11 find v(d_g2) at={t0+12*frame+5*tclk}
.meas tran g1_11 find v(d_g1) at={t0+12*frame+5*tclk}
.meas tran ha_11 find v(d_ha) at={t0+12*frame+5*tclk}
.meas tran hb_11 find v(d_hb) at={t0+12*frame+5*tclk}
.meas tran vin_12 find v(src) at={t0+13*frame+5*tclk}
.meas tran hold_12 find v(hold) at={t0+13*frame+5*tclk}
.meas tran g3_12 find v(d_g3) at={t0+13*frame+5*tclk}
.meas tran g2_12 find v(d_g2) at={t0+13*frame+5*tclk}
.meas tran g1_12 find v(d_g1) at={t0+13*frame+5*tclk}
.meas tran ha_12 find v(d_ha) at={t0+13*frame+5*tclk}
.meas tran hb_12 find v(d_hb) at={t0+13*frame+5*tclk}
.meas tran vin_13 find v(src) at={t0+14*frame+5*tclk}
.meas tran hold_13 find v(hold) at={t0+14*frame+5*tclk}
.meas tran g3_13 find v(d_g3) at={t0+14*frame+5*tclk}
.meas tran g2_13 find v(d_g2) at={t0+14*frame+5*tclk}
.meas tran g1_13 find v(d_g1) at={t0+14*frame+5*tclk}
.meas tran ha_13 find v(d_ha) at={t0+14*frame+5*tclk}
.meas tran hb_13 find v(d_hb) at={t0+14*frame+5*tclk}
.meas tran vin_14 find v(src) at={t0+15*frame+5*tclk}
.meas tran hold_14 find v(hold) at={t0+15*frame+5*tclk}
.meas tran g3_14 find v(d_g3) at={t0+15*frame+5*tclk}
.meas tran g2_14 find v(d_g2) at={t0+15*frame+5*tclk}
.meas tran g1_14 find v(d_g1) at={t0+15*frame+5*tclk}
.meas tran ha_14 find v(d_ha) at={t0+15*frame+5*tclk}
.meas tran hb_14 find v(d_hb) at={t0+15*frame+5*tclk}
.meas tran vin_15 find v(src) at={t0+16*frame+5*tclk}
.meas tran hold_15 find v(hold) at={t0+16*frame+5*tclk}
.meas tran g3_15 find v(d_g3) at={t0+16*frame+5*tclk}
.meas tran g2_15 find v(d_g2) at={t0+16*frame+5*tclk}
.meas tran g1_15 find v(d_g1) at={t0+16*frame+5*tclk}
.meas tran ha_15 find v(d_ha) at={t0+16*frame+5*tclk}
.meas tran hb_15 find v(d_hb) at={t0+16*frame+5*tclk}
.meas tran vin_16 find v(src) at={t0+17*frame+5*tclk}
.meas tran hold_16 find v(hold) at={t0+17*frame+5*tclk}
.meas tran g3_16 find v(d_g3) at={t0+17*frame+5*tclk}
.meas tran g2_16 find v(d_g2) at={t0+17*frame+5*tclk}
.meas tran g1_16 find v(d_g1) at={t0+17*frame+5*tclk}
.meas tran ha_16 find v(d_ha) at={t0+17*frame+5*tclk}
.meas tran hb_16 find v(d_hb) at={t0+17*frame+5*tclk}
.meas tran vin_17 find v(src) at={t0+18*frame+5*tclk}
.meas tran hold_17 find v(hold) at={t0+18*frame+5*tclk}
.meas tran g3_17 find v(d_g3) at={t0+18*frame+5*tclk}
.meas tran g2_17 find v(d_g2) at={t0+18*frame+5*tclk}
.meas tran g1_17 find v(d_g1) at={t0+18*frame+5*tclk}
.meas tran ha_17 find v(d_ha) at={t0+18*frame+5*tclk}
.meas tran hb_17 find v(d_hb) at={t0+18*frame+5*tclk}
.meas tran vin_18 find v(src) at={t0+19*frame+5*tclk}
.meas tran hold_18 find v(hold) at={t0+19*frame+5*tclk}
.meas tran g3_18 find v(d_g3) at={t0+19*frame+5*tclk}
.meas tran g2_18 find v(d_g2) at={t0+19*frame+5*tclk}
.meas tran g1_18 find v(d_g1) at={t0+19*frame+5*tclk}
.meas tran ha_18 find v(d_ha) at={t0+19*frame+5*tclk}
.meas tran hb_18 find v(d_hb) at={t0+19*frame+5*tclk}
.meas tran vin_19 find v(src) at={t0+20*frame+5*tclk}
.meas tran hold_19 find v(hold) at={t0+20*frame+5*tclk}
.meas tran g3_19 find v(d_g3) at={t0+20*frame+5*tclk}
.meas tran g2_19 find v(d_g2) at={t0+20*frame+5*tclk}
.meas tran g1_19 find v(d_g1) at={t0+20*frame+5*tclk}
.meas tran ha_19 find v(d_ha) at={t0+20*frame+5*tclk}
.meas tran hb_19 find v(d_hb) at={t0+20*frame+5*tclk}
.meas tran vin_20 find v(src) at={t0+21*frame+5*tclk}
.meas tran hold_20 find v(hold) at={t0+21*frame+5*tclk}
.meas tran g3_20 find v(d_g3) at={t0+21*frame+5*tclk}
.meas tran g2_20 find v(d_g2) at={t0+21*frame+5*tclk}
.meas tran g1_20 find v(d_g1) at={t0+21*frame+5*tclk}
.meas tran ha_20 find v(d_ha) at={t0+21*frame+5*tclk}
.meas tran hb_20 find v(d_hb) at={t0+21*frame+5*tclk}
.meas tran vin_21 find v(src) at={t0+22*frame+5*tclk}
.meas tran hold_21 find v(hold) at={t0+22*frame+5*tclk}
.meas tran g3_21 find v(d_g3) at={t0+22*frame+5*tclk}
.meas tran g2_21 find v(d_g2) at={t0+22*frame+5*tclk}
.meas tran g1_21 find v(d_g1) at={t0+22*frame+5*tclk}
.meas tran ha_21 find v(d_ha) at={t0+22*frame+5*tclk}
.meas tran hb_21 find v(d_hb) at={t0+22*frame+5*tclk}
.meas tran vin_22 find v(src) at={t0+23*frame+5*tclk}
.meas tran hold_22 find v(hold) at={t0+23*frame+5*tclk}
.meas tran g3_22 find v(d_g3) at={t0+23*frame+5*tclk}
.meas tran g2_22 find v(d_g2) at={t0+23*frame+5*tclk}
.meas tran g1_22 find v(d_g1) at={t0+23*frame+5*tclk}
.meas tran ha_22 find v(d_ha) at={t0+23*frame+5*tclk}
.meas tran hb_22 find v(d_hb) at={t0+23*frame+5*tclk}
.meas tran vin_23 find v(src) at={t0+24*frame+5*tclk}
.meas tran hold_23 find v(hold) at={t0+24*frame+5*tclk}
.meas tran g3_23 find v(d_g3) at={t0+24*frame+5*tclk}
.meas tran g2_23 find v(d_g2) at={t0+24*frame+5*tclk}
.meas tran g1_23 find v(d_g1) at={t0+24*frame+5*tclk}
.meas tran ha_23 find v(d_ha) at={t0+24*frame+5*tclk}
.meas tran hb_23 find v(d_hb) at={t0+24*frame+5*tclk}
.meas tran vin_24 find v(src) at={t0+25*frame+5*tclk}
.meas tran hold_24 find v(hold) at={t0+25*frame+5*tclk}
.meas tran g3_24 find v(d_g3) at={t0+25*frame+5*tclk}
.meas tran g2_24 find v(d_g2) at={t0+25*frame+5*tclk}
.meas tran g1_24 find v(d_g1) at={t0+25*frame+5*tclk}
.meas tran ha_24 find v(d_ha) at={t0+25*frame+5*tclk}
.meas tran hb_24 find v(d_hb) at={t0+25*frame+5*tclk}
.meas tran vin_25 find v(src) at={t0+26*frame+5*tclk}
.meas tran hold_25 find v(hold) at={t0+26*frame+5*tclk}
.meas tran g3_25 find v(d_g3) at={t0+26*frame+5*tclk}
.meas tran g2_25 find v(d_g2) at={t0+26*frame+5*tclk}
.meas tran g1_25 find v(d_g1) at={t0+26*frame+5*tclk}
.meas tran ha_25 find v(d_ha) at={t0+26*frame+5*tclk}
.meas tran hb_25 find v(d_hb) at={t0+26*frame+5*tclk}
.meas tran vin_26 find v(src) at={t0+27*frame+5*tclk}
.meas tran hold_26 find v(hold) at={t0+27*frame+5*tclk}
.meas tran g3_26 find v(d_g3) at={t0+27*frame+5*tclk}
.meas tran g2_26 find v(d_g2) at={t0+27*frame+5*tclk}
.meas tran g1_26 find v(d_g1) at={t0+27*frame+5*tclk}
.meas tran ha_26 find v(d_ha) at={t0+27*frame+5*tclk}
.meas tran hb_26 find v(d_hb) at={t0+27*frame+5*tclk}
.meas tran vin_27 find v(src) at={t0+28*frame+5*tclk}
.meas tran hold_27 find v(hold) at={t0+28*frame+5*tclk}
.meas tran g3_27 find v(d_g3) at={t0+28*frame+5*tclk}
.meas tran g2_27 find v(d_g2) at={t0+28*frame+5*tclk}
.meas tran g1_27 find v(d_g1) at={t0+28*frame+5*tclk}
.meas tran ha_27 find v(d_ha) at={t0+28*frame+5*tclk}
.meas tran hb_27 find v(d_hb) at={t0+28*frame+5*tclk}
.meas tran vin_28 find v(src) at={t0+29*frame+5*tclk}
.meas tran hold_28 find v(hold) at={t0+29*frame+5*tclk}
.meas tran g3_28 find v(d_g3) at={t0+29*frame+5*tclk}
.meas tran g2_28 find v(d_g2) at={t0+29*frame+5*tclk}
.meas tran g1_28 find v(d_g1) at={t0+29*frame+5*tclk}
.meas tran ha_28 find v(d_ha) at={t0+29*frame+5*tclk}
.meas tran hb_28 find v(d_hb) at={t0+29*frame+5*tclk}
.meas tran vin_29 find v(src) at={t0+30*frame+5*tclk}
.meas tran hold_29 find v(hold) at={t0+30*frame+5*tclk}
.meas tran g3_29 find v(d_g3) at={t0+30*frame+5*tclk}
.meas tran g2_29 find v(d_g2) at={t0+30*frame+5*tclk}
.meas tran g1_29 find v(d_g1) at={t0+30*frame+5*tclk}
.meas tran ha_29 find v(d_ha) at={t0+30*frame+5*tclk}
.meas tran hb_29 find v(d_hb) at={t0+30*frame+5*tclk}
.meas tran vin_30 find v(src) at={t0+31*frame+5*tclk}
.meas tran hold_30 find v(hold) at={t0+31*frame+5*tclk}
.meas tran g3_30 find v(d_g3) at={t0+31*frame+5*tclk}
.meas tran g2_30 find v(d_g2) at={t0+31*frame+5*tclk}
.meas tran g1_30 find v(d_g1) at={t0+31*frame+5*tclk}
.meas tran ha_30 find v(d_ha) at={t0+31*frame+5*tclk}
.meas tran hb_30 find v(d_hb) at={t0+31*frame+5*tclk}
.meas tran vin_31 find v(src) at={t0+32*frame+5*tclk}
.meas tran hold_31 find v(hold) at={t0+32*frame+5*tclk}
.meas tran g3_31 find v(d_g3) at={t0+32*frame+5*tclk}
.meas tran g2_31 find v(d_g2) at={t0+32*frame+5*tclk}
.meas tran g1_31 find v(d_g1) at={t0+32*frame+5*tclk}
.meas tran ha_31 find v(d_ha) at={t0+32*frame+5*tclk}
.meas tran hb_31 find v(d_hb) at={t0+32*frame+5*tclk}
.meas tran vin_32 find v(src) at={t0+33*frame+5*tclk}
.meas tran hold_32 find v(hold) at={t0+33*frame+5*tclk}
.meas tran g3_32 find v(d_g3) at={t0+33*frame+5*tclk}
.meas tran g2_32 find v(d_g2) at={t0+33*frame+5*tclk}
.meas tran g1_32 find v(d_g1) at={t0+33*frame+5*tclk}
.meas tran ha_32 find v(d_ha) at={t0+33*frame+5*tclk}
.meas tran hb_32 find v(d_hb) at={t0+33*frame+5*tclk}
.meas tran vin_33 find v(src) at={t0+34*frame+5*tclk}
.meas tran hold_33 find v(hold) at={t0+34*frame+5*tclk}
.meas tran g3_33 find v(d_g3) at={t0+34*frame+5*tclk}
.meas tran g2_33 find v(d_g2) at={t0+34*frame+5*tclk}
.meas tran g1_33 find v(d_g1) at={t0+34*frame+5*tclk}
.meas tran ha_33 find v(d_ha) at={t0+34*frame+5*tclk}
.meas tran hb_33 find v(d_hb) at={t0+34*frame+5*tclk}
.meas tran vin_34 find v(src) at={t0+35*frame+5*tclk}
.meas tran hold_34 find v(hold) at={t0+35*frame+5*tclk}
.meas tran g3_34 find v(d_g3) at={t0+35*frame+5*tclk}
.meas tran g2_34 find v(d_g2) at={t0+35*frame+5*tclk}
.meas tran g1_34 find v(d_g1) at={t0+35*frame+5*tclk}
.meas tran ha_34 find v(d_ha) at={t0+35*frame+5*tclk}
.meas tran hb_34 find v(d_hb) at={t0+35*frame+5*tclk}

.save v(src) v(hold) v(d_g3) v(d_g2) v(d_g1) v(d_ha) v(d_hb)
.end
