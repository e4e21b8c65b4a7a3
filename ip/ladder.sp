* rubato_ladder: rppd reference ladder with decoupled taps

.subckt rubato_ladder vrefh vrefl vssa t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* segments, all one PCell
* w 1u l 7u: 1.87 kohm, 20 uA over 0.6 V
XR1 vrefl t1 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR2 t1 t2 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR3 t2 t3 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR4 t3 t4 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR5 t4 t5 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR6 t5 t6 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR7 t6 t7 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR8 t7 t8 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR9 t8 t9 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR10 t9 t10 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR11 t10 t11 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR12 t11 t12 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR13 t12 t13 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR14 t13 t14 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR15 t14 t15 vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment
XR16 t15 vrefh vssa rppd w=1u l=7u b=0 $ 1.87 kohm, one PCell for every segment

* end dummies
XRD1 vrefl vrefl vssa rppd w=1u l=7u b=0 $ shorted end dummy, same PCell
XRD2 vrefh vrefh vssa rppd w=1u l=7u b=0 $ shorted end dummy, same PCell

* tap decoupling
* 1.0 pF (25.8u square) holds the charge M1 takes at reset until it returns in c1
XC1 t1 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC2 t2 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC3 t3 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC4 t4 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC5 t5 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC6 t6 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC7 t7 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC8 t8 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC9 t9 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC10 t10 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC11 t11 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC12 t12 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC13 t13 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC14 t14 vssa cap_cmim w=25.8u l=25.8u $ 1 pF
XC15 t15 vssa cap_cmim w=25.8u l=25.8u $ 1 pF

* tap wires to the array
XCW1 t1 vssa cparasitic c=10f
XCW2 t2 vssa cparasitic c=10f
XCW3 t3 vssa cparasitic c=10f
XCW4 t4 vssa cparasitic c=10f
XCW5 t5 vssa cparasitic c=10f
XCW6 t6 vssa cparasitic c=10f
XCW7 t7 vssa cparasitic c=10f
XCW8 t8 vssa cparasitic c=10f
XCW9 t9 vssa cparasitic c=10f
XCW10 t10 vssa cparasitic c=10f
XCW11 t11 vssa cparasitic c=10f
XCW12 t12 vssa cparasitic c=10f
XCW13 t13 vssa cparasitic c=10f
XCW14 t14 vssa cparasitic c=10f
XCW15 t15 vssa cparasitic c=10f

.ends rubato_ladder
