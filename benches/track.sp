track-and-hold with the sigma array as its load

.include ../ip/track.sp
.include ../ip/ladder.sp
.include ../ip/sigma_array.sp

.param vline={vdd-0.25}
.param pi=3.14159265358979 fin=12.28meg topen=15.025n

* supplies and references
Vdda vdda 0 {vdd}
Vrefh vrefh 0 1.0
Vrefl vrefl 0 0.4

* input: one sine whose phase steps while the switch is open (c5 of every frame), so that
* the eight sampled frames land at eight points spread over one period
.param th0={pi+0.2+7*pi/4}
.param th1={0.2} th2={0.2+pi/4} th3={0.2+2*pi/4} th4={0.2+3*pi/4}
.param th5={0.2+4*pi/4} th6={0.2+5*pi/4} th7={0.2+6*pi/4} th8={0.2+7*pi/4}
.param ph0={th0-2*pi*fin*topen} ph1={th1-2*pi*fin*(40n+topen)} ph2={th2-2*pi*fin*(80n+topen)}
.param ph3={th3-2*pi*fin*(120n+topen)} ph4={th4-2*pi*fin*(160n+topen)} ph5={th5-2*pi*fin*(200n+topen)}
.param ph6={th6-2*pi*fin*(240n+topen)} ph7={th7-2*pi*fin*(280n+topen)} ph8={th8-2*pi*fin*(320n+topen)}
Vphase phase 0 PWL(0 {ph0} 27n {ph0} 28n {ph1} 67n {ph1} 68n {ph2} 107n {ph2} 108n {ph3}
+ 147n {ph3} 148n {ph4} 187n {ph4} 188n {ph5} 227n {ph5} 228n {ph6} 267n {ph6} 268n {ph7}
+ 307n {ph7} 308n {ph8})
Bsig sig 0 V=0.7+0.3*sin({2*pi*fin}*time+v(phase))
Rsrc sig vin 500

* phases, 40 ns frames from c0, 50 ps edges, tap and input switches on one edge
Vtrkn trk_n 0 PULSE({vdd} 0 15n 50p 50p 20.05n 40n)
Vtrkp trk_p 0 PULSE(0 {vdd} 15n 50p 50p 20.05n 40n)
Vrst rst 0 PULSE(0 {vdd} 0 50p 50p 7.45n 40n)
Vtapn tap_n 0 PULSE({vdd} 0 15.1n 50p 50p 19.95n 40n)
Vtapp tap_p 0 PULSE(0 {vdd} 15.1n 50p 50p 19.95n 40n)
Vinn in_n 0 PULSE(0 {vdd} 15.1n 50p 50p 19.85n 40n)
Vinp in_p 0 PULSE({vdd} 0 15.1n 50p 50p 19.85n 40n)

* lines held by ideal sources
Vg3p g3p 0 {vline}
Vg3m g3m 0 {vline}
Vg2p g2p 0 {vline}
Vg2m g2m 0 {vline}
Vg1p g1p 0 {vline}
Vg1m g1m 0 {vline}
Vhap hap 0 {vline}
Vham ham 0 {vline}
Vhbp hbp 0 {vline}
Vhbm hbm 0 {vline}

XTH vdda 0 vin hold trk_n trk_p rubato_track
XLAD vrefh vrefl 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rubato_ladder
XARR vdda 0 vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vrefh
+ hold rst tap_n tap_p in_n in_p g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array

.control
set num_threads=1
save v(hold)
tran 10p 346n

* held value at the end of c4, frames 1 to 8
meas tran held1 find v(hold) at=65n
meas tran held2 find v(hold) at=105n
meas tran held3 find v(hold) at=145n
meas tran held4 find v(hold) at=185n
meas tran held5 find v(hold) at=225n
meas tran held6 find v(hold) at=265n
meas tran held7 find v(hold) at=305n
meas tran held8 find v(hold) at=345n

* ideal sample and slew at the opening of the switch, frames 1 to 8
let theta = 0.2 + pi/4*vector(8)
let ideal = 0.7 + 0.3*sin(theta)
let slew = 0.3*2*pi*12.28e6*cos(theta)*1e-9
let held = vector(8)
let held[0] = held1
let held[1] = held2
let held[2] = held3
let held[3] = held4
let held[4] = held5
let held[5] = held6
let held[6] = held7
let held[7] = held8

* fit held = offset + gain*ideal - gain*delay*slew
* A constant delay is the RC of the source and the switch. It shifts every sample
* in time alike, so it is fitted out together with gain and offset.
let dx = ideal - mean(ideal)
let ds = slew - mean(slew)
let dy = held - mean(held)
let sxx = mean(dx*dx)
let sss = mean(ds*ds)
let sxs = mean(dx*ds)
let sxy = mean(dx*dy)
let ssy = mean(ds*dy)
let det = sxx*sss - sxs*sxs
let gain = (sxy*sss - ssy*sxs)/det
let slew_term = (ssy*sxx - sxy*sxs)/det
let resid = dy - gain*dx - slew_term*ds
let sampled_error_mv = 1000*vecmax(abs(resid))
let delay_ps = -1000*slew_term/gain

* straight line alone, for reference
let gain_line = sxy/sxx
let line_error_mv = 1000*vecmax(abs(dy - gain_line*dx))

print sampled_error_mv
print gain
print delay_ps
print line_error_mv
.endc

.end
