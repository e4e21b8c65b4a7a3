ladder taps under the kick of the sigma array

.include ../ip/track.sp
.include ../ip/ladder.sp
.include ../ip/sigma_array.sp
.include ../ip/drivers.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=50p
.param t0={frame}
.param reset_release={t0-tclk/4}
.param vline={vdd-0.27}

* supplies and references
Vdda vdda 0 {vdd}
Vrefh vrefh 0 1.0
Vrefl vrefl 0 0.4

* input: 0.4 V in conversions 0 to 7, 1.0 V from conversion 8 on
Vsig sig 0 PWL(0 0.4 {t0+8*frame-tclk} 0.4 {t0+8*frame-tclk+edge} 1.0)
Rsrc sig vin 500
Rsrci sig vini 500

* phases from the control block and the drivers
.include ctrl.inc
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vha ha 0 0
Vhb hb 0 0
* The drivers carry two arrays and two track switches here, one more of each
* than in the channel, so their edges are slower.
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

* lines at vdda while hold_p is low, at vline once released
Bline line 0 V='vline + (vdd - vline)*max(0, min(1, 1 - v(hold_p)/vdd))'

* array on the ladder
* Units 7 and 9 share a line with units 15 and 1. They see ideal taps here, and their
* tap current is copied into the ladder, so that the ladder carries its full load.
XTH vdda 0 vin hold trk_n trk_p rubato_track
XLAD vrefh vrefl 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rubato_ladder
XARR vdda 0 vrefl t1 t2 t3 t4 t5 t6 tx7 t8 tx9 t10 t11 t12 t13 t14 t15 vrefh
+ hold rst tap_n tap_p in_n in_p g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array
Vx7 tx7 0 0.6625
Vx9 tx9 0 0.7375
F7 0 t7 Vx7 1
F9 0 t9 Vx9 1

Vg3p g3p line 0
Vg3m g3m line 0
Vg2p g2p line 0
Vg2m g2m line 0
Vg1p g1p line 0
Vg1m g1m line 0
Vhap hap line 0
Vham ham line 0
Vhbp hbp line 0
Vhbm hbm line 0

* reference array on ideal taps
XTHI vdda 0 vini holdi trk_n trk_p rubato_track
XARI vdda 0 vrefl ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 vrefh
+ holdi rst tap_n tap_p in_n in_p gi3p gi3m gi2p gi2m gi1p gi1m giap giam gibp gibm rubato_array
Vti1 ti1 0 0.4375
Vti2 ti2 0 0.475
Vti3 ti3 0 0.5125
Vti4 ti4 0 0.55
Vti5 ti5 0 0.5875
Vti6 ti6 0 0.625
Vti7 ti7 0 0.6625
Vti8 ti8 0 0.7
Vti9 ti9 0 0.7375
Vti10 ti10 0 0.775
Vti11 ti11 0 0.8125
Vti12 ti12 0 0.85
Vti13 ti13 0 0.8875
Vti14 ti14 0 0.925
Vti15 ti15 0 0.9625

Vgi3p gi3p line 0
Vgi3m gi3m line 0
Vgi2p gi2p line 0
Vgi2m gi2m line 0
Vgi1p gi1p line 0
Vgi1m gi1m line 0
Vgiap giap line 0
Vgiam giam line 0
Vgibp gibp line 0
Vgibm gibm line 0

* units 1 and 15 alone on ideal taps, for their own current
XU1 gu1 ti1 holdi rst tap_n tap_p in_n in_p vdda 0 rubato_sigma_full
XU15 gu15 ti15 holdi rst tap_n tap_p in_n in_p vdda 0 rubato_sigma_full
Vgu1 gu1 line 0
Vgu15 gu15 line 0

.param tend={t0+16*frame+3*tclk}
.param tlo={t0+8*frame+3*tclk-50p} thi={t0+16*frame+3*tclk-50p}
.param tlo_start={t0+8*frame+tclk} thi_start={t0+16*frame+tclk}
.csparam tlo={tlo} thi={thi} tlo_start={tlo_start} thi_start={thi_start}

* The operating point fails at tt, so the run starts from rest with the taps
* precharged to their levels. Eight conversions at each input bring the taps
* within 0.01 mV of their periodic state at tt.
.include precharge.inc
XPRE t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap_precharge
.tran 10p {tend} 0 100p uic

.control
set num_threads=1
save v(t1) v(t8) v(t15) i(Vg3p) i(Vhap) i(Vhbm) i(Vgi3p) i(Vgiap) i(Vgibm) i(Vgu1) i(Vgu15)
run

* end of the first interval in conversion 8 (after 0.4 V) and conversion 16 (after 1.0 V)
meas tran g3p_lo find i(Vg3p) at=$&tlo
meas tran hap_lo find i(Vhap) at=$&tlo
meas tran hbm_lo find i(Vhbm) at=$&tlo
meas tran gi3p_lo find i(Vgi3p) at=$&tlo
meas tran giap_lo find i(Vgiap) at=$&tlo
meas tran gibm_lo find i(Vgibm) at=$&tlo
meas tran gu1_lo find i(Vgu1) at=$&tlo
meas tran gu15_lo find i(Vgu15) at=$&tlo
meas tran g3p_hi find i(Vg3p) at=$&thi
meas tran hap_hi find i(Vhap) at=$&thi
meas tran hbm_hi find i(Vhbm) at=$&thi
meas tran gi3p_hi find i(Vgi3p) at=$&thi
meas tran giap_hi find i(Vgiap) at=$&thi
meas tran gibm_hi find i(Vgibm) at=$&thi
meas tran gu1_hi find i(Vgu1) at=$&thi
meas tran gu15_hi find i(Vgu15) at=$&thi

* tap voltage averaged over the first interval (c1 and c2), after reset
meas tran v01_lo avg v(t1) from=$&tlo_start to=$&tlo
meas tran v08_lo avg v(t8) from=$&tlo_start to=$&tlo
meas tran v15_lo avg v(t15) from=$&tlo_start to=$&tlo
meas tran v01_hi avg v(t1) from=$&thi_start to=$&thi
meas tran v08_hi avg v(t8) from=$&thi_start to=$&thi
meas tran v15_hi avg v(t15) from=$&thi_start to=$&thi
.endc

.end
