ladder_drawn: static tap error of the drawn ladder under the sigma array
* Phases are held with every tap switch closed, so each tap carries the
* leakage of its units' gate paths. A tap drawn on the wrong segment reads a
* whole LSB (37.5 mV) off.

.include ../ip/ladder.sp
.include ../ip/sigma_array.sp

.param vhold=0.7

* supplies and references
Vdda vdda 0 {vdd}
Vrefh vrefh 0 1.0
Vrefl vrefl 0 0.4

* held input behind a real source impedance
Vsrc src 0 {vhold}
Rsrc src hold 500

* tap switches closed, input switches open, reset on
Vrst rst 0 {vdd}
Vtapn tap_n 0 {vdd}
Vtapp tap_p 0 0
Vinn in_n 0 0
Vinp in_p 0 {vdd}

XLAD vrefh vrefl 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rubato_ladder
XARR vdda 0 vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vrefh
+ hold rst tap_n tap_p in_n in_p g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array

* lines at their level before the hold release
Vline line 0 {vdd}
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
op
let step = (v(vrefh) - v(vrefl))/16
let error = vector(15)
let k = 1
while k < 16
  let error[k-1] = v(t{$&k}) - v(vrefl) - k*step
  let k = k + 1
end
let tap_error_uv_max = 1e6*vecmax(abs(error))
let ladder_ua = -1e6*i(Vrefh)
print ladder_ua
print tap_error_uv_max
.endc

.end
