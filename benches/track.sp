track-and-hold with the sigma array as its load

.include ../ip/track.sp
.include ../ip/ladder.sp
.include ../ip/sigma_array.sp
.include ../ip/drivers.sp

.param vline={vdd-0.25}
.param pi=3.14159265358979 fin=12.28meg topen=15.025n

* supplies and references
Vdda vdda 0 {vdd}
Vrefh vrefh 0 1.0
Vrefl vrefl 0 0.4

* Input: one sine whose phase steps while the switch is open (c5 of every frame), so
* that the eight sampled frames land at eight points spread over one period. The
* switch opens near the start of c3 and the fit takes out the drivers' delay. Frame 1
* is the first track after power-up and is not sampled.
.param th1={pi+0.2+7*pi/4}
.param th2={0.2} th3={0.2+pi/4} th4={0.2+2*pi/4} th5={0.2+3*pi/4}
.param th6={0.2+4*pi/4} th7={0.2+5*pi/4} th8={0.2+6*pi/4} th9={0.2+7*pi/4}
.param ph1={th1-2*pi*fin*(40n+topen)} ph2={th2-2*pi*fin*(80n+topen)} ph3={th3-2*pi*fin*(120n+topen)}
.param ph4={th4-2*pi*fin*(160n+topen)} ph5={th5-2*pi*fin*(200n+topen)} ph6={th6-2*pi*fin*(240n+topen)}
.param ph7={th7-2*pi*fin*(280n+topen)} ph8={th8-2*pi*fin*(320n+topen)} ph9={th9-2*pi*fin*(360n+topen)}
Vphase phase 0 PWL(0 {ph1} 67n {ph1} 68n {ph2} 107n {ph2} 108n {ph3}
+ 147n {ph3} 148n {ph4} 187n {ph4} 188n {ph5} 227n {ph5} 228n {ph6} 267n {ph6} 268n {ph7}
+ 307n {ph7} 308n {ph8} 347n {ph8} 348n {ph9})
Bsig sig 0 V=0.7+0.3*sin({2*pi*fin}*time+v(phase))
Rsrc sig vin 500

* phases from the control block and the drivers; conversion n starts at (n+1)*frame
.param tclk=5n frame={8*tclk}
.param reset_release={frame-tclk/4}
.include phases.inc
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vha ha 0 0
Vhb hb 0 0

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

* The operating point does not converge with the control block in the deck, so the
* run starts from rest with the taps set. The bootstrap capacitor is first charged
* in the hold after frame 1, which is why frame 1 is not sampled.
.include precharge.inc
XPRE t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap_precharge

.control
set num_threads=1
save v(hold)
tran 10p 386n 0 50p uic

* held value at the end of c4, frames 2 to 9
meas tran held1 find v(hold) at=105n
meas tran held2 find v(hold) at=145n
meas tran held3 find v(hold) at=185n
meas tran held4 find v(hold) at=225n
meas tran held5 find v(hold) at=265n
meas tran held6 find v(hold) at=305n
meas tran held7 find v(hold) at=345n
meas tran held8 find v(hold) at=385n
.endc

.end
