comparator testbench: input stage, comparator and latch with bias
.include ../ip/bias.sp
.include ../ip/input_stage.sp
.include ../ip/comparator.sp
.include ../ip/latch.sp

* The run starts in the middle of c4 (tracking), so that the operating point
* is the tracking configuration that the noise analysis needs.
.param tclk=5n toff={4.5*tclk} tframe={8*tclk} tedge=50p
.param icom=300n delta=0 flip=0 shaped=1 tzero=0.5n
.func tm(t) = 't + toff - tframe*floor((t + toff)/tframe)'
.func frame(t) = 'floor((t + toff)/tframe)'
.func dsign(t) = '1 - 2*flip*(frame(t) - 2*floor(frame(t)/2))'
.func shape(x) = '1 - shaped + shaped*(2*tclk + tzero)/(x + tzero)'

* supplies
Vdd vdda 0 {vdd}
Vss vssa 0 0

* phases, 100 ohm sources with 50 ps edges
Vhold hold_s 0 PULSE({vdd} 0 {5*tclk} {tedge} {tedge} {2*tclk - tedge} {tframe})
Rhold hold_s hold_p 100
Vstr str_s 0 PULSE(0 {vdd} {0.5*tclk} {tedge} {tedge} {6.5*tclk - tedge} {tframe})
Rstr str_s str_p 100
* the mux crosses 0.3 ns after the storage opens, as the drivers order them
Vcrs crs_s 0 PULSE({vdd} 0 {0.5*tclk + 300p} {tedge} {tedge} {2*tclk - tedge - 300p} {tframe})
Rcrs crs_s crs_p 100
Vdio dio_s 0 PULSE({vdd} 0 {0.5*tclk} {tedge} {tedge} {3*tclk - tedge} {tframe})
Rdio dio_s dio 100
Vdiob diob_s 0 PULSE(0 {vdd} {0.5*tclk} {tedge} {tedge} {3*tclk - tedge} {tframe})
Rdiob diob_s dio_b 100
Vlat lat_s 0 PULSE(0 {vdd} {2.5*tclk} {tedge} {tedge} {tclk - tedge} {tframe})
Rlat lat_s lat 100
Vlatb latb_s 0 PULSE({vdd} 0 {2.5*tclk} {tedge} {tedge} {tclk - tedge} {tframe})
Rlatb latb_s lat_b 100

* phase loads of the other four stages
Chold hold_p 0 12f
Cstr str_p 0 16f
Ccrs crs_p 0 16f
Cdio dio 0 8f
Cdiob dio_b 0 8f
Clat lat 0 16f
Clatb lat_b 0 16f

* line sinks, icom +- delta/2 at the decision and shaped like Isat(t) = C Vt / t
* (shaped=0 holds them constant from c1, flip=1 changes the sign of delta every frame)
Blp linep 0 I = 'tm(time) >= 3*tclk ? (icom + dsign(time)*delta/2)*shape(tm(time) - 3*tclk) : (tm(time) >= tclk ? icom*shape(tm(time) - tclk) : 0)'
Blm linem 0 I = 'tm(time) >= 3*tclk ? (icom - dsign(time)*delta/2)*shape(tm(time) - 3*tclk) : (tm(time) >= tclk ? icom*shape(tm(time) - tclk) : 0)'
Clp linep 0 15f
Clm linem 0 15f
Inoise linep 0 dc 0 ac 1

* stages
XB vdda vssa vbp vcas rubato_bias
XI vdda vssa linep linem hold_p str_p crs_p vbp vcas outl_s outr_s rubato_input_stage
Vsl outl_s outl 0
Vsr outr_s outr 0
XC vdda vssa outl outr dio dio_b rubato_comparator
XL vdda vssa outl outr lat lat_b q rubato_latch
Cq q 0 5f

* Frames are 40 ns long. The decision under test is made at 82.5 ns (start of
* c5) and its latch strobe ends at 97.5 ns.
.control
set num_threads=1

* Noise estimate. ngspice has no periodic noise analysis, so we take the gate
* noise of the tracking state, frozen when dio falls, and refer it to the input
* through the storage gm. Below 10 MHz the double sampling removes it. The swap
* doubles the signal, hence the factor 1/2. KLU must stay off for .noise.
op
let gm_store = @n.xc.xml.nsg13_lv_nmos[gm]
let i_store = @n.xc.xml.nsg13_lv_nmos[ids]
noise v(xc.gl, xc.gr) inoise dec 20 10e6 100e9
setplot noise2
let noise_na = 1e9 * op1.gm_store * onoise_total / 2
let store_ua = 1e6 * op1.i_store
echo "noise_na_rms_estimate = $&noise_na"
echo "store_current_ua = $&store_ua"

* decisions at +-20 nA, the sign changing every frame
set good = 1
foreach d 20e-9 -20e-9
  alterparam delta = $d
  alterparam flip = 1
  reset
  save v(q) v(vdda)
  tran 10p 100n
  meas tran vsup find v(vdda) at=97.4e-9
  meas tran qlast find v(q) at=97.4e-9
  meas tran qmax max v(q) from=57.4e-9 to=92.5e-9
  meas tran qmin min v(q) from=57.4e-9 to=92.5e-9
  if $d > 0
    if qlast < 0.9*vsup or qmax > 0.1*vsup
      set good = 0
    end
  else
    if qlast > 0.1*vsup or qmin < 0.9*vsup
      set good = 0
    end
  end
end
echo "decision_ok = $good"

* settling of the stored current at the end of c4, constant line currents
alterparam delta = 0
alterparam flip = 0
alterparam shaped = 0
reset
save i(vsl) @n.xc.xml.nsg13_lv_nmos[ids]
tran 10p 100n
meas tran icascode find i(vsl) at=82.45e-9
meas tran istore find @n.xc.xml.nsg13_lv_nmos[ids] at=82.45e-9
let settle = 100*abs(istore - icascode)/icascode
echo "settle_pct = $&settle"
alterparam shaped = 1

* offset by bisection at nominal devices
set low = -20e-9
set high = 20e-9
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam delta = $middle
  alterparam flip = 0
  reset
  save v(q) v(vdda)
  tran 10p 100n
  meas tran qlast find v(q) at=97.4e-9
  meas tran vsup find v(vdda) at=97.4e-9
  if qlast > 0.5*vsup
    set high = $middle
  else
    set low = $middle
  end
end
let residual = 1e9*($low + $high)/2
echo "residual_na = $&residual"
.endc
.end
