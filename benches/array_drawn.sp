array_drawn: saturated full unit against a half unit in the drawn array
* The input sits at the top of the range, so unit s8 (tap 8 to 1.0 V) and the
* half unit on g3m (tap 0 to the top of the ladder) are both saturated at the
* decision. Twice the half unit's line current should equal the full unit's.

.include ../ip/sigma_array.sp
.include ../ip/drivers.sp

.param tclk=5n
.param frame={8*tclk}
.param t0={frame}
.param reset_release={t0-tclk/4}
.param vin=1.0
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

* held input on the hold capacitor, behind a real source impedance
Vsrc src 0 {vin}
Rsrc src hold 500
XChold hold 0 cap_cmim w=25.8u l=25.8u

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

* loads of the driver outputs that the array does not take, from the drivers' own sizing
Ctrk_n trk_n 0 10f
Ctrk_p trk_p 0 10f
Chold_p hold_p 0 25f
Cstr_p str_p 0 10f
Ccrs_p crs_p 0 10f
Cdio dio 0 10f
Cdio_b dio_b 0 10f
Clat lat 0 20f
Clat_b lat_b 0 20f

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

.control
set num_threads=1
save i(Vg3p) i(Vg3m)
* The operating point fails at slow_cold, so the run starts from rest. The
* control block is in reset until conversion 0, whose c0 resets every unit.
tran 10p 66n uic

* decision at the end of c4 of conversion 0, t0 + 5*tclk
meas tran i_full find i(Vg3p) at=65n
meas tran i_half find i(Vg3m) at=65n
let isat_na = 1e9*i_full
let half_ratio_error_pct = 100*(2*i_half/i_full - 1)
print isat_na
print half_ratio_error_pct
.endc

.end
