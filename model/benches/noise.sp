RUBATO model parameters: comparator noise estimate from .noise of the tracking state
.include @HEADER@
.include @NETLIST@

.param icom=300n

* supplies
Vdd vdda 0 {vdd}
Vss vssa 0 0

* Phases on fixed sources, set to the tracking state at the decision: lines
* released and attached, straight mux on, crossed mux off, storage diodes on, strobe off,
* icom on both lines. This stays apart from the comparator bench because the
* control block there starts in reset with the mux open, and its Icarus
* co-simulation can take part in one analysis only.
Vhold hold_p 0 {vdd}
Vdetach detach 0 0
Vstr str_p 0 0
Vcrs crs_p 0 {vdd}
Vdio dio 0 {vdd}
Vdiob dio_b 0 0
Vlat lat 0 0
Vlatb lat_b 0 {vdd}

* line sinks and the noise input
Ilp linep 0 {icom}
Ilm linem 0 {icom}
Clp linep 0 15f
Clm linem 0 15f
Inoise linep 0 dc 0 ac 1

* stages
XB vdda vssa vbp vcas rubato_bias
XWB vbp vssa cparasitic c=15f
XWC vcas vssa cparasitic c=15f
XI vdda vssa linep linem hold_p detach str_p crs_p vbp vcas outl outr rubato_input_stage
XC vdda vssa outl outr dio dio_b rubato_comparator
XL vdda vssa outl outr lat lat_b q rubato_latch
Cq q 0 5f

.control
set num_threads=1

* ngspice has no periodic noise analysis, so we take the gate noise of the
* tracking state, frozen when dio falls, and refer it to the input through the
* storage gm in the post script. Below 10 MHz the double sampling removes it.
* KLU must stay off for .noise.
op
let gm_store = @n.xc.xml.nsg13_lv_nmos[gm]
let i_store = @n.xc.xml.nsg13_lv_nmos[ids]
noise v(xc.gl, xc.gr) inoise dec 20 10e6 100e9
setplot noise2
let noise_gm_us = 1e6*op1.gm_store
let noise_output_uv = 1e6*onoise_total
let store_ua = 1e6*op1.i_store
echo "noise_gm_us = $&noise_gm_us"
echo "noise_output_uv = $&noise_output_uv"
echo "store_current_ua = $&store_ua"
.endc
.end
