array_drawn: saturated full unit against a half unit in the drawn array
* The input sits at the top of the range, so unit s8 (tap 8 to 1.0 V) and the
* half unit on g3m (tap 0 to the top of the ladder) are both saturated at the
* decision. Twice the half unit's line current should equal the full unit's.

.include ../ip/sigma_array.sp
.include ../ip/drivers.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=50p
.param vin=1.0
.param vline={vdd-0.25}

Vdda vdda 0 {vdd}

* phase pattern of the control block, each edge centred on its cycle boundary
Vtrack track_src 0 PULSE({vdd} 0 {3*tclk-edge/2} {edge} {edge} {4*tclk-edge} {frame})
Vrst rst_src 0 PULSE(0 {vdd} {frame-edge/2} {edge} {edge} {1.5*tclk-edge} {frame})
Vhold hold_src 0 PULSE(0 {vdd} {1.5*tclk-edge/2} {edge} {edge} {2*tclk-edge} {frame})
Vsel sel_src 0 PULSE(0 {vdd} {3*tclk-edge/2} {edge} {edge} {4*tclk-edge} {frame})
Vtrk trk_src 0 PULSE(0 {vdd} {3.5*tclk-edge/2} {edge} {edge} {1.5*tclk-edge} {frame})
Vintg intg_src 0 PULSE(0 {vdd} {5*tclk-edge/2} {edge} {edge} {2*tclk-edge} {frame})
Vlat lat_src 0 PULSE(0 {vdd} {7*tclk-edge/2} {edge} {edge} {tclk-edge} {frame})
Rtrack track_src ph_track 100
Rrst rst_src ph_rst 100
Rhold hold_src ph_hold 100
Rsel sel_src ph_sel 100
Rtrk trk_src ph_trk 100
Rintg intg_src ph_intg 100
Rlat lat_src ph_lat 100

Xdrivers vdda 0 ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat
+ trk_n trk_p rst tap_n tap_p in_n in_p hold_p str_p crs_p dio dio_b lat lat_b rubato_drivers

* loads of the outputs that the array does not take
Ctrk_n trk_n 0 10f
Ctrk_p trk_p 0 10f
Chold_p hold_p 0 15f
Cstr_p str_p 0 20f
Ccrs_p crs_p 0 20f
Cdio dio 0 10f
Cdio_b dio_b 0 10f
Clat lat 0 20f
Clat_b lat_b 0 20f

* ideal taps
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

* held input on the hold capacitor, behind a real source impedance
Vsrc src 0 {vin}
Rsrc src hold 500
XChold hold 0 cap_cmim w=25.8u l=25.8u

XA vdda 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 hold rst tap_n tap_p in_n in_p
+ g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array

* lines held at their level during the decision, g3 pair measured
Vline line 0 {vline}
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
tran 10p 66n

* decision at the end of c4 in the second frame
meas tran i_full find i(Vg3p) at=65n
meas tran i_half find i(Vg3m) at=65n
let isat_na = 1e9*i_full
let half_ratio_error_pct = 100*(2*i_half/i_full - 1)
print isat_na
print half_ratio_error_pct
.endc

.end
