RUBATO model parameters: sigma units, half unit and track-and-hold on the control block's phases

.include @HEADER@
.include @NETLIST@

.param tclk=5n
.param frame={8*tclk}
.param t0={frame}
.param reset_release={t0-tclk/4}
.param edge=50p
.param vline={vdd-0.27}

Vdda vdda 0 {vdd}

* Ideal taps. t8 and t4 move with the conversion, so that s8 alone on g3p and
* s4 on g2p take steps of 0.15, 0.3 and 0.6 V and small steps either way at
* the bottom, middle and top of the range. Conversion k runs from t0 + k*frame,
* and every level changes in c7 of the conversion before.
.param c1={t0+frame-tclk} c2={t0+2*frame-tclk} c3={t0+3*frame-tclk}
.param c4={t0+4*frame-tclk} c5={t0+5*frame-tclk}
Vt0 t0 0 0.4000
Vt1 t1 0 0.4375
Vt2 t2 0 0.4750
Vt3 t3 0 0.5125
Vt4 t4 0 PWL(0 0.55 {c2} 0.55 {c2+edge} 0.40 {c3} 0.40 {c3+edge} 0.745
+ {c4} 0.745 {c4+edge} 0.50 {c5} 0.50 {c5+edge} 0.97)
Vt5 t5 0 0.5875
Vt6 t6 0 0.6250
Vt7 t7 0 0.6625
Vt8 t8 0 PWL(0 0.70 {c4} 0.70 {c4+edge} 0.43 {c5} 0.43 {c5+edge} 0.93)
Vt9 t9 0 0.7375
Vt10 t10 0 0.7750
Vt11 t11 0 0.8125
Vt12 t12 0 0.8500
Vt13 t13 0 0.8875
Vt14 t14 0 0.9250
Vt15 t15 0 0.9625
Vt16 t16 0 1.0000

* input through 500 ohm: 0.85, 0.85, 1.0, 0.72, 0.46 and 0.95 V
Vsrc src 0 PWL(0 0.85 {c2} 0.85 {c2+edge} 1.0 {c3} 1.0 {c3+edge} 0.72
+ {c4} 0.72 {c4+edge} 0.46 {c5} 0.46 {c5+edge} 0.95)
Rsrc src vin 500

* control block, bridges and phase drivers
Vclk clk 0 PULSE(0 {vddd} {tclk-25p} 50p 50p {tclk/2-50p} {tclk})
Vrst_n rst_n 0 PWL(0 {vddd} 0.5n {vddd} 0.55n 0 {reset_release} 0 {reset_release+50p} {vddd})
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vha ha 0 0
Vhb hb 0 0
Actrl_in [clk rst_n g3 g2 g1 ha hb] [ctrl_clk ctrl_rst_n ctrl_g3 ctrl_g2 ctrl_g1 ctrl_ha ctrl_hb] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
Actrl [ctrl_clk ctrl_rst_n ctrl_g3 ctrl_g2 ctrl_g1 ctrl_ha ctrl_hb]
+ [ctrl_track ctrl_rst ctrl_hold ctrl_sel ctrl_trk ctrl_intg ctrl_lat
+  ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_valid] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["@CONTROL@"] delay=1p
Actrl_out [ctrl_track ctrl_rst ctrl_hold ctrl_sel ctrl_trk ctrl_intg ctrl_lat
+  ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_valid]
+ [ph_track_src ph_rst_src ph_hold_src ph_sel_src ph_trk_src ph_intg_src ph_lat_src
+  code3 code2 code1 code0 valid] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p
Rph_track ph_track_src ph_track 100
Rph_rst ph_rst_src ph_rst 100
Rph_hold ph_hold_src ph_hold 100
Rph_sel ph_sel_src ph_sel 100
Rph_trk ph_trk_src ph_trk 100
Rph_intg ph_intg_src ph_intg 100
Rph_lat ph_lat_src ph_lat 100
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

* lines at vdda while hold_p is low and at the loaded cascode level once released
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
set wr_singlescale
set wr_vecnames
save v(src) v(hold) v(ph_rst) v(ph_sel) v(ph_hold) v(ph_intg) v(ph_track) i(Vg3p) i(Vg3m) i(Vg2p)
+ v(xa.xs8_gate) v(xa.xs8_source) v(xa.xs4_gate) v(xa.xs4_source) v(xa.xh3_gate) v(xa.xh3_source)
* from rest, as the array bench, since the operating point fails at ss and -20 C
tran 10p 266n 0 50p uic
wrdata @WAVES@ v(src) v(hold) v(ph_rst) v(ph_sel) v(ph_hold) v(ph_intg) v(ph_track) i(Vg3p) i(Vg3m) i(Vg2p)
+ v(xa.xs8_gate) v(xa.xs8_source) v(xa.xs4_gate) v(xa.xs4_source) v(xa.xh3_gate) v(xa.xh3_source)
echo "units_done = 1"
.endc
.end
