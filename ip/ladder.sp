* rubato_ladder: rppd reference ladder with decoupled taps

.subckt rubato_ladder vrefh vrefl vssa t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* segments, all one PCell
* w 1u l 1.4u: 397 ohm, 94 uA over 0.6 V. A stiffer ladder settles the gate
* kicks of c7 within the cycle, where 20 uA needed 1 pF on every tap and still
* left 3.2 mV over the first interval.
XR1 vrefl t1 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR2 t1 t2 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR3 t2 t3 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR4 t3 t4 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR5 t4 t5 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR6 t5 t6 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR7 t6 t7 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR8 t7 t8 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR9 t8 t9 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR10 t9 t10 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR11 t10 t11 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR12 t11 t12 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR13 t12 t13 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR14 t13 t14 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR15 t14 t15 vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment
XR16 t15 vrefh vssa rppd w=1u l=1.4u b=0 $ 397 ohm, one PCell for every segment

* end dummies
XRD1 vrefl vrefl vssa rppd w=1u l=1.4u b=0 $ shorted end dummy, same PCell
XRD2 vrefh vrefh vssa rppd w=1u l=1.4u b=0 $ shorted end dummy, same PCell

* tap decoupling
* 250 fF (12.9u square) keeps the reset kick of M1 local until it returns in c1
XC1 t1 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC2 t2 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC3 t3 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC4 t4 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC5 t5 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC6 t6 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC7 t7 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC8 t8 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC9 t9 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC10 t10 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC11 t11 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC12 t12 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC13 t13 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC14 t14 vssa cap_cmim w=12.9u l=12.9u $ 250 fF
XC15 t15 vssa cap_cmim w=12.9u l=12.9u $ 250 fF

.ends rubato_ladder
