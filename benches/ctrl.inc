* rubato_ctrl in d_cosim (Icarus), with its clock, reset and bridges
* The deck sets tclk and reset_release.

* clock and reset
* Rising edges cross vddd/2 at every multiple of tclk. Released a quarter
* cycle before a multiple of 8*tclk, reset starts conversion 0 at that edge.
Vclk clk 0 PULSE(0 {vddd} {tclk-25p} 50p 50p {tclk/2-50p} {tclk})
Vrst_n rst_n 0 PWL(0 {vddd} 0.5n {vddd} 0.55n 0 {reset_release} 0 {reset_release+50p} {vddd})

* decisions in
Actrl_in [clk rst_n g3 g2 g1 ha hb] [ctrl_clk ctrl_rst_n ctrl_g3 ctrl_g2 ctrl_g1 ctrl_ha ctrl_hb] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* control block
* Ports follow the declaration order of rubato_ctrl, code MSB first. The
* bridges and d_cosim get 1 ps of delay because their 1 ns default would
* shift every phase against the clock.
Actrl [ctrl_clk ctrl_rst_n ctrl_g3 ctrl_g2 ctrl_g1 ctrl_ha ctrl_hb]
+ [ctrl_track ctrl_rst ctrl_hold ctrl_sel ctrl_trk ctrl_intg ctrl_lat
+  ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_valid] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rubato_ctrl.vvp"] delay=1p

* phases and code out
Actrl_out [ctrl_track ctrl_rst ctrl_hold ctrl_sel ctrl_trk ctrl_intg ctrl_lat
+  ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_valid]
+ [ph_track_src ph_rst_src ph_hold_src ph_sel_src ph_trk_src ph_intg_src ph_lat_src
+  code3 code2 code1 code0 valid] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p

* source resistance of the phase lines
Rph_track ph_track_src ph_track 100
Rph_rst ph_rst_src ph_rst 100
Rph_hold ph_hold_src ph_hold 100
Rph_sel ph_sel_src ph_sel 100
Rph_trk ph_trk_src ph_trk 100
Rph_intg ph_intg_src ph_intg 100
Rph_lat ph_lat_src ph_lat 100
