RUBATO model parameters: residual offset of a comparator path, with equal lines and with extra load on one line

.include @HEADER@
.include @NETLIST@

* Conversion k starts at t0 + k*frame. Reset ends a quarter cycle before t0.
.param tclk=5n frame={8*tclk}
.param t0={tclk} reset_release={t0-tclk/4}
.param icom=300n
.param extra=@EXTRA@

* line sinks as in benches/comparator.sp: nothing in reset, Isat(t) = C Vt / t
* on the taps from c2 and on the input from c3, icom at the end of c2 and
* icom +- d/2 at the decision
.param tzero=0.5n
.func conv(t) = 'floor((t - t0)/frame)'
.func tm(t) = 't - t0 - frame*conv(t)'
.func shape(x, length) = '(length + tzero)/(x + tzero)'
.func sink(t, d) = 't < t0 ? 0 : (tm(t) >= 3*tclk ? (icom + d/2)*shape(tm(t) - 3*tclk, 2*tclk) : (tm(t) >= 2*tclk ? icom*shape(tm(t) - 2*tclk, tclk) : 0))'

Vdd vdda 0 {vdd}
Vss vssa 0 0

* clock, reset and the bench logic
Vclk clk 0 PULSE(0 {vddd} {tclk-25p} 50p 50p {tclk/2-50p} {tclk})
Vrst_n rst_n 0 PWL(0 {vddd} 0.5n {vddd} 0.55n 0 {reset_release} 0 {reset_release+50p} {vddd})
Alogic_in [clk rst_n qa qb] [d_clk d_rst_n d_qa d_qb] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
Alogic [d_clk d_rst_n d_qa d_qb]
+ [d_track d_rst d_hold d_sel d_trk d_intg d_lat
+  a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+  b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] logic
.model logic d_cosim simulation="ivlng" sim_args=["@LOGIC@"] delay=1p
Alogic_out [d_track d_rst d_hold d_sel d_trk d_intg d_lat] [b_track b_rst b_hold b_sel b_trk b_intg b_lat] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
Rtrack b_track ph_track 100
Rrst b_rst ph_rst 100
Rhold b_hold ph_hold 100
Rsel b_sel ph_sel 100
Rtrk b_trk ph_trk 100
Rintg b_intg ph_intg 100
Rlat b_lat ph_lat 100

* words in nA, 10 pA a unit, two's complement
Awords [a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
+ [wa13 wa12 wa11 wa10 wa9 wa8 wa7 wa6 wa5 wa4 wa3 wa2 wa1 wa0 wb13 wb12 wb11 wb10 wb9 wb8 wb7 wb6 wb5 wb4 wb3 wb2 wb1 wb0] word_out
.model word_out dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
Bdelta_a delta_a 0 V='0.01*(v(wa0) + 2*v(wa1) + 4*v(wa2) + 8*v(wa3) + 16*v(wa4) + 32*v(wa5) + 64*v(wa6) + 128*v(wa7) + 256*v(wa8) + 512*v(wa9) + 1024*v(wa10) + 2048*v(wa11) + 4096*v(wa12) - 8192*v(wa13))'
Bdelta_b delta_b 0 V='0.01*(v(wb0) + 2*v(wb1) + 4*v(wb2) + 8*v(wb3) + 16*v(wb4) + 32*v(wb5) + 64*v(wb6) + 128*v(wb7) + 256*v(wb8) + 512*v(wb9) + 1024*v(wb10) + 2048*v(wb11) + 4096*v(wb12) - 8192*v(wb13))'

* phase drivers, with the array and track-and-hold gates on their other outputs
XDRV vdda vssa ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat
+ trk_n trk_p rst tap_n tap_p in_n in_p hold_p str_p crs_p dio dio_b lat lat_b detach
+ rubato_drivers
Ctrk_n trk_n 0 10f
Ctrk_p trk_p 0 10f
Crst rst 0 40f
Ctap_n tap_n 0 40f
Ctap_p tap_p 0 40f
Cin_n in_n 0 40f
Cin_p in_p 0 40f

* shared bias with the channel's wire loads
XB vdda vssa vbp vcas rubato_bias
XWB vbp vssa cparasitic c=15f
XWC vcas vssa cparasitic c=15f

* Path a has equal lines. Path b carries extra load on its minus line, which
* gives the residual against the pair's load difference.
.subckt measured_path vdda vssa hold_p detach str_p crs_p vbp vcas dio dio_b lat lat_b q delta extra=0
Blp linep 0 I='sink(time, 1e-9*v(delta))'
Blm linem 0 I='sink(time, -1e-9*v(delta))'
Clp linep 0 15f
Clm linem 0 {15f+extra}
XI vdda vssa linep linem hold_p detach str_p crs_p vbp vcas outl outr rubato_input_stage
XC vdda vssa outl outr dio dio_b rubato_comparator
XL vdda vssa outl outr lat lat_b q rubato_latch
Cq q 0 5f
.ends measured_path
XPA vdda vssa hold_p detach str_p crs_p vbp vcas dio dio_b lat lat_b qa delta_a measured_path extra=0
XPB vdda vssa hold_p detach str_p crs_p vbp vcas dio dio_b lat lat_b qb delta_b measured_path extra={extra}

* the other three paths of the channel on the same phases, lines 100 nA apart
.subckt load_path vdda vssa hold_p detach str_p crs_p vbp vcas dio dio_b lat lat_b d=100n
Blp linep 0 I='sink(time, d)'
Blm linem 0 I='sink(time, -d)'
Clp linep 0 15f
Clm linem 0 15f
XI vdda vssa linep linem hold_p detach str_p crs_p vbp vcas outl outr rubato_input_stage
XC vdda vssa outl outr dio dio_b rubato_comparator
XL vdda vssa outl outr lat lat_b q rubato_latch
Cq q 0 5f
.ends load_path
XP1 vdda vssa hold_p detach str_p crs_p vbp vcas dio dio_b lat lat_b load_path d=100n
XP2 vdda vssa hold_p detach str_p crs_p vbp vcas dio dio_b lat lat_b load_path d=-100n
XP3 vdda vssa hold_p detach str_p crs_p vbp vcas dio dio_b lat lat_b load_path d=100n

* Round k plays its difference through conversion k and is decided in its
* c7; q is read in c1 of the next conversion.
.param tend={t0+@ROUNDS@*frame+frame+2*tclk}
.csparam tend={tend}
.control
set num_threads=1
save v(qa) v(qb) v(delta_a) v(delta_b) v(vdda)
* from rest, since the operating point fails at slow_cold
tran 10p $&tend 0 10p uic
@MEASURES@
.endc
.end
