drivers: phase drivers on their table loads
.include ../ip/drivers.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=50p

Vdda vdda 0 {vdd}
Vssa vssa 0 0

* phase pattern, each edge centred on its cycle boundary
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

Xdrivers vdda vssa ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat
+ trk_n trk_p rst tap_n tap_p in_n in_p hold_p str_p crs_p dio dio_b lat lat_b detach rubato_drivers

* Next-stage loads. Those of the array are the charge that each line takes
* from its driver over one edge, divided by the supply, with the extracted
* array at tt: gates, row wire and the lines beside it.
Ctrk_n trk_n 0 10f
Ctrk_p trk_p 0 10f
Crst rst 0 100f
Ctap_n tap_n 0 100f
Ctap_p tap_p 0 85f
Cin_n in_n 0 110f
Cin_p in_p 0 105f
Chold_p hold_p 0 15f
Cstr_p str_p 0 30f
Ccrs_p crs_p 0 30f
Cdetach detach 0 15f
Cdio dio 0 10f
Cdio_b dio_b 0 10f
Clat lat 0 20f
Clat_b lat_b 0 20f

.tran 5p {3*frame}
.save trk_n trk_p rst tap_n tap_p in_n in_p hold_p str_p crs_p dio dio_b lat lat_b detach i(Vdda)

* 10-90 edges in the second frame
.param lo={0.1*vdd} hi={0.9*vdd} mid={0.5*vdd}
.meas tran r01 TRIG v(trk_n) VAL={lo} RISE=1 TD={frame} TARG v(trk_n) VAL={hi} RISE=1 TD={frame}
.meas tran f01 TRIG v(trk_n) VAL={hi} FALL=1 TD={frame} TARG v(trk_n) VAL={lo} FALL=1 TD={frame}
.meas tran r02 TRIG v(trk_p) VAL={lo} RISE=1 TD={frame} TARG v(trk_p) VAL={hi} RISE=1 TD={frame}
.meas tran f02 TRIG v(trk_p) VAL={hi} FALL=1 TD={frame} TARG v(trk_p) VAL={lo} FALL=1 TD={frame}
.meas tran r03 TRIG v(rst) VAL={lo} RISE=1 TD={frame} TARG v(rst) VAL={hi} RISE=1 TD={frame}
.meas tran f03 TRIG v(rst) VAL={hi} FALL=1 TD={frame} TARG v(rst) VAL={lo} FALL=1 TD={frame}
.meas tran r04 TRIG v(tap_n) VAL={lo} RISE=1 TD={frame} TARG v(tap_n) VAL={hi} RISE=1 TD={frame}
.meas tran f04 TRIG v(tap_n) VAL={hi} FALL=1 TD={frame} TARG v(tap_n) VAL={lo} FALL=1 TD={frame}
.meas tran r05 TRIG v(tap_p) VAL={lo} RISE=1 TD={frame} TARG v(tap_p) VAL={hi} RISE=1 TD={frame}
.meas tran f05 TRIG v(tap_p) VAL={hi} FALL=1 TD={frame} TARG v(tap_p) VAL={lo} FALL=1 TD={frame}
.meas tran r06 TRIG v(in_n) VAL={lo} RISE=1 TD={frame} TARG v(in_n) VAL={hi} RISE=1 TD={frame}
.meas tran f06 TRIG v(in_n) VAL={hi} FALL=1 TD={frame} TARG v(in_n) VAL={lo} FALL=1 TD={frame}
.meas tran r07 TRIG v(in_p) VAL={lo} RISE=1 TD={frame} TARG v(in_p) VAL={hi} RISE=1 TD={frame}
.meas tran f07 TRIG v(in_p) VAL={hi} FALL=1 TD={frame} TARG v(in_p) VAL={lo} FALL=1 TD={frame}
.meas tran r08 TRIG v(hold_p) VAL={lo} RISE=1 TD={frame} TARG v(hold_p) VAL={hi} RISE=1 TD={frame}
.meas tran f08 TRIG v(hold_p) VAL={hi} FALL=1 TD={frame} TARG v(hold_p) VAL={lo} FALL=1 TD={frame}
.meas tran r09 TRIG v(str_p) VAL={lo} RISE=1 TD={frame} TARG v(str_p) VAL={hi} RISE=1 TD={frame}
.meas tran f09 TRIG v(str_p) VAL={hi} FALL=1 TD={frame} TARG v(str_p) VAL={lo} FALL=1 TD={frame}
.meas tran r10 TRIG v(crs_p) VAL={lo} RISE=1 TD={frame} TARG v(crs_p) VAL={hi} RISE=1 TD={frame}
.meas tran f10 TRIG v(crs_p) VAL={hi} FALL=1 TD={frame} TARG v(crs_p) VAL={lo} FALL=1 TD={frame}
.meas tran r11 TRIG v(dio) VAL={lo} RISE=1 TD={frame} TARG v(dio) VAL={hi} RISE=1 TD={frame}
.meas tran f11 TRIG v(dio) VAL={hi} FALL=1 TD={frame} TARG v(dio) VAL={lo} FALL=1 TD={frame}
.meas tran r12 TRIG v(dio_b) VAL={lo} RISE=1 TD={frame} TARG v(dio_b) VAL={hi} RISE=1 TD={frame}
.meas tran f12 TRIG v(dio_b) VAL={hi} FALL=1 TD={frame} TARG v(dio_b) VAL={lo} FALL=1 TD={frame}
.meas tran r13 TRIG v(lat) VAL={lo} RISE=1 TD={frame} TARG v(lat) VAL={hi} RISE=1 TD={frame}
.meas tran f13 TRIG v(lat) VAL={hi} FALL=1 TD={frame} TARG v(lat) VAL={lo} FALL=1 TD={frame}
.meas tran r14 TRIG v(lat_b) VAL={lo} RISE=1 TD={frame} TARG v(lat_b) VAL={hi} RISE=1 TD={frame}
.meas tran f14 TRIG v(lat_b) VAL={hi} FALL=1 TD={frame} TARG v(lat_b) VAL={lo} FALL=1 TD={frame}
.meas tran edge_ps_max param='1e12*max(max(max(max(max(max(max(r01,f01),max(r02,f02)),max(max(r03,f03),max(r04,f04))),
+ max(max(max(r05,f05),max(r06,f06)),max(max(r07,f07),max(r08,f08)))),max(max(max(r09,f09),max(r10,f10)),
+ max(max(r11,f11),max(r12,f12)))),max(r13,f13)),max(r14,f14))'
.meas tran edge_ps_min param='1e12*min(min(min(min(min(min(min(r01,f01),min(r02,f02)),min(min(r03,f03),min(r04,f04))),
+ min(min(min(r05,f05),min(r06,f06)),min(min(r07,f07),min(r08,f08)))),min(min(min(r09,f09),min(r10,f10)),
+ min(min(r11,f11),min(r12,f12)))),min(r13,f13)),min(r14,f14))'

* Non-overlap, from the later crossing of the opening pair to the earlier
* crossing of the closing pair. Selects swap at c3 and back at c7.
.meas tran tap_n_off WHEN v(tap_n)={mid} FALL=1 TD={frame}
.meas tran tap_p_off WHEN v(tap_p)={mid} RISE=1 TD={frame}
.meas tran trk_n_off WHEN v(trk_n)={mid} FALL=1 TD={frame}
.meas tran trk_p_off WHEN v(trk_p)={mid} RISE=1 TD={frame}
.meas tran in_n_on WHEN v(in_n)={mid} RISE=1 TD={frame}
.meas tran in_p_on WHEN v(in_p)={mid} FALL=1 TD={frame}
.meas tran in_n_off WHEN v(in_n)={mid} FALL=1 TD={frame}
.meas tran in_p_off WHEN v(in_p)={mid} RISE=1 TD={frame}
.meas tran tap_n_on WHEN v(tap_n)={mid} RISE=1 TD={frame}
.meas tran tap_p_on WHEN v(tap_p)={mid} FALL=1 TD={frame}
.meas tran gap_tap_in_ps param='1e12*(min(in_n_on,in_p_on)-max(tap_n_off,tap_p_off))'
.meas tran gap_in_tap_ps param='1e12*(min(tap_n_on,tap_p_on)-max(in_n_off,in_p_off))'
.meas tran gap_trk_in_ps param='1e12*(min(in_n_on,in_p_on)-max(trk_n_off,trk_p_off))'

* pair alignment and delay from the phase edge
.meas tran skew_ps_max param='1e12*max(max(abs(tap_n_off-tap_p_off),abs(in_n_on-in_p_on)),
+ max(abs(in_n_off-in_p_off),max(abs(tap_n_on-tap_p_on),abs(trk_n_off-trk_p_off))))'
.meas tran rst_off WHEN v(rst)={mid} FALL=1 TD={frame}
.meas tran rst_delay_ps param='1e12*(rst_off-frame-1.5*tclk)'
.meas tran select_delay_ps param='1e12*(min(in_n_on,in_p_on)-frame-3*tclk)'

* the storage opens before the mux crosses at c5
.meas tran dio_off WHEN v(dio)={mid} FALL=1 TD={frame+4*tclk}
.meas tran crs_on WHEN v(crs_p)={mid} FALL=1 TD={frame+4*tclk}
.meas tran str_off WHEN v(str_p)={mid} RISE=1 TD={frame+4*tclk}
.meas tran gap_dio_crs_ps param='1e12*(crs_on-dio_off)'
.meas tran gap_str_crs_ps param='1e12*(crs_on-str_off)'

* the series switches close only once the line hold is open
.meas tran hold_off WHEN v(hold_p)={mid} RISE=1 TD={frame}
.meas tran detach_off WHEN v(detach)={mid} FALL=1 TD={frame}
.meas tran gap_hold_detach_ps param='1e12*(detach_off-hold_off)'

* dio must stay low while ph_intg hands over to ph_lat
.meas tran dio_handover_v MAX v(dio) FROM={frame+7*tclk-0.5n} TO={frame+7*tclk+1n}

* supply
.meas tran idda AVG i(Vdda) FROM={frame} TO={3*frame}
.meas tran power_uw param='-1e6*idda*vdd'

.end
