RUBATO ramp: one conversion at each code centre, then 0.38 V and 1.02 V
* The control block runs in Icarus through d_cosim and drives the channel's
* phase inputs. Codes come out one frame late.

.include ../ip/channel.sp

.param tclk=5n
.param frame={8*tclk}
.param edge=50p
* first conversion: reset ends just before the clock edge at one frame
.param t0={frame}
.param reset_release={t0-tclk/4}

* supplies and references
Vdda vdda 0 {vdd}

* Reference rails of a bank: a buffer of 1.5 ohm shared by 64 columns whose
* kicks coincide looks like 100 ohm to one column.
Vrefh vrefh_src 0 1.0
Vrefl vrefl_src 0 0.4
Rrefh vrefh_src vrefh 100
Rrefl vrefl_src vrefl 100

* input through 500 ohm; each level arrives in c7 ahead of its conversion
Vsrc src 0 PWL(
+ 0 0.41875
+ {t0+2*frame-tclk} 0.41875
+ {t0+2*frame-tclk+edge} 0.45625
+ {t0+3*frame-tclk} 0.45625
+ {t0+3*frame-tclk+edge} 0.49375
+ {t0+4*frame-tclk} 0.49375
+ {t0+4*frame-tclk+edge} 0.53125
+ {t0+5*frame-tclk} 0.53125
+ {t0+5*frame-tclk+edge} 0.56875
+ {t0+6*frame-tclk} 0.56875
+ {t0+6*frame-tclk+edge} 0.60625
+ {t0+7*frame-tclk} 0.60625
+ {t0+7*frame-tclk+edge} 0.64375
+ {t0+8*frame-tclk} 0.64375
+ {t0+8*frame-tclk+edge} 0.68125
+ {t0+9*frame-tclk} 0.68125
+ {t0+9*frame-tclk+edge} 0.71875
+ {t0+10*frame-tclk} 0.71875
+ {t0+10*frame-tclk+edge} 0.75625
+ {t0+11*frame-tclk} 0.75625
+ {t0+11*frame-tclk+edge} 0.79375
+ {t0+12*frame-tclk} 0.79375
+ {t0+12*frame-tclk+edge} 0.83125
+ {t0+13*frame-tclk} 0.83125
+ {t0+13*frame-tclk+edge} 0.86875
+ {t0+14*frame-tclk} 0.86875
+ {t0+14*frame-tclk+edge} 0.90625
+ {t0+15*frame-tclk} 0.90625
+ {t0+15*frame-tclk+edge} 0.94375
+ {t0+16*frame-tclk} 0.94375
+ {t0+16*frame-tclk+edge} 0.98125
+ {t0+17*frame-tclk} 0.98125
+ {t0+17*frame-tclk+edge} 0.38000
+ {t0+18*frame-tclk} 0.38000
+ {t0+18*frame-tclk+edge} 1.02000
+ )
Rsrc src vin 500

* clock, reset and the control block in Icarus
.include ctrl.inc
Bcode code 0 V='(8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/vddd'

XDUT vdda 0 vrefh vrefl vin ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat g3 g2 g1 ha hb
+ rubato_channel

* At tt a relative tolerance of 3e-4 puts every transition of the linearity run
* within 0.64 mV (one bisection step) of a run at 1e-4; 1e-3 moved two of them
* by 1.28 mV and is not used. KLU left every transition where SPARSE put it.
.option reltol=3e-4 klu

* The operating point of a channel full of latches does not always converge,
* so the run starts from rest (uic) with the taps precharged to their levels.
* Reset and the first conversion bring up the rest.
.include precharge.inc
XPRE xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15 tap_precharge
.tran 10p {t0+20*frame} 0 100p uic

* codes, read in the frame after each conversion
.meas tran ramp_code_00 find v(code) at={t0+2*frame+4*tclk}
.meas tran ramp_code_01 find v(code) at={t0+3*frame+4*tclk}
.meas tran ramp_code_02 find v(code) at={t0+4*frame+4*tclk}
.meas tran ramp_code_03 find v(code) at={t0+5*frame+4*tclk}
.meas tran ramp_code_04 find v(code) at={t0+6*frame+4*tclk}
.meas tran ramp_code_05 find v(code) at={t0+7*frame+4*tclk}
.meas tran ramp_code_06 find v(code) at={t0+8*frame+4*tclk}
.meas tran ramp_code_07 find v(code) at={t0+9*frame+4*tclk}
.meas tran ramp_code_08 find v(code) at={t0+10*frame+4*tclk}
.meas tran ramp_code_09 find v(code) at={t0+11*frame+4*tclk}
.meas tran ramp_code_10 find v(code) at={t0+12*frame+4*tclk}
.meas tran ramp_code_11 find v(code) at={t0+13*frame+4*tclk}
.meas tran ramp_code_12 find v(code) at={t0+14*frame+4*tclk}
.meas tran ramp_code_13 find v(code) at={t0+15*frame+4*tclk}
.meas tran ramp_code_14 find v(code) at={t0+16*frame+4*tclk}
.meas tran ramp_code_15 find v(code) at={t0+17*frame+4*tclk}
.meas tran ramp_code_16 find v(code) at={t0+18*frame+4*tclk}
.meas tran ramp_code_17 find v(code) at={t0+19*frame+4*tclk}

* analog supply and ladder over 18 whole conversions
.meas tran supply_w avg par('-(vdd*i(Vdda) + v(vrefh)*i(Vrefh) + v(vrefl)*i(Vrefl))') from={t0+frame} to={t0+19*frame}
.meas tran power_uw param='supply_w*1e6'

.save v(code) v(vrefh) v(vrefl) i(Vdda) i(Vrefh) i(Vrefl)
.end
