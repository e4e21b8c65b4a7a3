RUBATO start-up: the channel powers up from rest and converts right after reset
* Every node starts at 0 V. The supplies and reference rails ramp in 200 ns,
* reset is released 600 ns later, and the first six conversions take six code
* centres spread over the range. Codes come out one frame late.
* The 1 pF tap capacitors charge through the ladder with a time constant of
* about 50 ns, and 80 ns after the ramp tap 8 was still 45 mV low, so reset
* must be held 600 ns after the supplies are up.

.include ../ip/channel.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=50p
.param tramp=200n
.param t0={20*frame}
.param reset_release={t0-tclk/4}

* supplies and reference rails, ramping from rest
Vdda vdda 0 PWL(0 0 {tramp} {vdd})
Vrefh vrefh_src 0 PWL(0 0 {tramp} 1.0)
Vrefl vrefl_src 0 PWL(0 0 {tramp} 0.4)
Rrefh vrefh_src vrefh 100
Rrefl vrefl_src vrefl 100

* input through 500 ohm: codes 2, 13, 5, 10, 0 and 15, each from c7 ahead of its conversion
Vsrc src 0 PWL(
+ 0 0.49375
+ {t0+frame-tclk} 0.49375
+ {t0+frame-tclk+edge} 0.90625
+ {t0+2*frame-tclk} 0.90625
+ {t0+2*frame-tclk+edge} 0.60625
+ {t0+3*frame-tclk} 0.60625
+ {t0+3*frame-tclk+edge} 0.79375
+ {t0+4*frame-tclk} 0.79375
+ {t0+4*frame-tclk+edge} 0.41875
+ {t0+5*frame-tclk} 0.41875
+ {t0+5*frame-tclk+edge} 0.98125
+ )
Rsrc src vin 500

* clock, reset and the control block in Icarus
.include ctrl.inc
Bcode code 0 V='(8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/vddd'

XDUT vdda 0 vrefh vrefl vin ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat g3 g2 g1 ha hb
+ rubato_channel

.tran 10p {t0+7*frame} 0 100p uic

* codes of conversions 0 to 5, each read in the frame after it
.meas tran startup_code_00 find v(code) at={t0+frame+4*tclk}
.meas tran startup_code_01 find v(code) at={t0+2*frame+4*tclk}
.meas tran startup_code_02 find v(code) at={t0+3*frame+4*tclk}
.meas tran startup_code_03 find v(code) at={t0+4*frame+4*tclk}
.meas tran startup_code_04 find v(code) at={t0+5*frame+4*tclk}
.meas tran startup_code_05 find v(code) at={t0+6*frame+4*tclk}

.save v(code)
.end
