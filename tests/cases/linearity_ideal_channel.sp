* Ideal channel for the linearity deck: sample at the end of c2, hold from the
* middle of c3, one comparator a transition and Gray bits by parity
* Levels are taps plus 2 mV, with transition 9 (ha) 6.5 mV low and transition
* 8 (g3) 44.1 mV high, so that code 8 is read nowhere.

.param vdd=1.2 vddd=1.2

.subckt ideal_channel vin ph_track ph_hold g3 g2 g1 ha hb
.model ideal_switch sw vt=0.6 vh=0 ron=10 roff=1e12
Strack vin sampled ph_track 0 ideal_switch
Csampled sampled 0 1p
Bbuffer buffered 0 V=v(sampled)
Shold buffered held ph_hold 0 ideal_switch
Cheld held 0 1p
.param t1=0.4395 t2=0.4770 t3=0.5145 t4=0.5520 t5=0.5895 t6=0.6270 t7=0.6645 t8=0.7441
+ t9=0.7310 t10=0.7770 t11=0.8145 t12=0.8520 t13=0.8895 t14=0.9270 t15=0.9645
Bg3 g3 0 V='vddd*(v(held) >= t8)'
Bg2 g2 0 V='vddd*(((v(held) >= t4) + (v(held) >= t12)) - 2*floor(((v(held) >= t4) + (v(held) >= t12))/2))'
Bg1 g1 0 V='vddd*(((v(held) >= t2) + (v(held) >= t6) + (v(held) >= t10) + (v(held) >= t14))
+ - 2*floor(((v(held) >= t2) + (v(held) >= t6) + (v(held) >= t10) + (v(held) >= t14))/2))'
Bha ha 0 V='vddd*(((v(held) >= t1) + (v(held) >= t5) + (v(held) >= t9) + (v(held) >= t13))
+ - 2*floor(((v(held) >= t1) + (v(held) >= t5) + (v(held) >= t9) + (v(held) >= t13))/2))'
Bhb hb 0 V='vddd*(((v(held) >= t3) + (v(held) >= t7) + (v(held) >= t11) + (v(held) >= t15))
+ - 2*floor(((v(held) >= t3) + (v(held) >= t7) + (v(held) >= t11) + (v(held) >= t15))/2))'
.ends
