RUBATO bootstrap stress: peak terminal voltages and junction bias of the track switch
* The input jumps between 0.38 V and 1.02 V every conversion, the hardest case for
* the boosted gate. scripts/boot_stress.py reads the waveforms from the second
* conversion on and takes every pair of terminals (gate, drain, source) of every
* MOS in rubato_track as simulated, the n+ diffusions against the substrate, the
* p+ diffusions against their n-well and the n-wells against the substrate. It
* fails if a net of the cell was not saved here.

.include ../ip/track.sp
.include ../ip/ladder.sp
.include ../ip/sigma_array.sp
.include ../ip/drivers.sp

.param tclk=5n frame={8*tclk}
.param reset_release={frame-tclk/4}
.param vline={vdd-0.27}

* supplies and references
Vdda vdda 0 {vdd}
Vrefh vrefh 0 1.0
Vrefl vrefl 0 0.4

* input, set in c7 ahead of each conversion
Vsig sig 0 PULSE(0.38 1.02 {2*frame-tclk} 50p 50p {frame-50p} {2*frame})
Rsrc sig vin 500

* phases from the control block and the drivers
.include phases.inc
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vha ha 0 0
Vhb hb 0 0

* the track-and-hold on its array and ladder
XTH vdda 0 vin hold trk_n trk_p rubato_track
XLAD vrefh vrefl 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rubato_ladder
XARR vdda 0 vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vrefh
+ hold rst tap_n tap_p in_n in_p g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array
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

.include precharge.inc
XPRE t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap_precharge

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdda) v(vin) v(hold) v(trk_n) v(trk_p) v(xth.gate) v(xth.top) v(xth.bottom) v(xth.pgate) v(xth.mid) v(xth.stack) v(xth.start) v(xth.charge) v(xth.charge_b) v(xth.pump) v(xth.pump_b) v(xth.late) v(xth.late_b) v(xth.hold_late)
tran 10p 280n 80n 50p uic
wrdata boot_waves.txt v(vdda) v(vin) v(hold) v(trk_n) v(trk_p) v(xth.gate) v(xth.top) v(xth.bottom) v(xth.pgate) v(xth.mid) v(xth.stack) v(xth.start) v(xth.charge) v(xth.charge_b) v(xth.pump) v(xth.pump_b) v(xth.late) v(xth.late_b) v(xth.hold_late)

let gate_peak_v = vecmax(v(xth.gate))
let bottom_min_mv = 1000*vecmin(v(xth.bottom))
print gate_peak_v bottom_min_mv
.endc
.end
