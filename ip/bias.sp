* source and cascode bias from rppd-set currents
.subckt rubato_bias vdda vssa vbp vcas

* source reference, about 4 uA
XPR vbp vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 2, long L: 4 uA with the I_B sources at a quarter of its density
XRR vbp vssa vssa rppd w=0.5u l=330u b=0 $ 170 kohm from vdda less Vsg sets about 4 uA

* cascode replica
* xrep sits at about vdda - 0.25 V and the cascode nodes follow it. This keeps
* the lines inside their window at the three corners without a reference input.
XRX vdda xrep vssa rppd w=0.5u l=125u b=0 $ 65 kohm at the replica current drops about 0.25 V
XPC xrep vcas vcas vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same density as the cascodes at four times their current
XRY vcas vssa vssa rppd w=0.5u l=236u b=0 $ 123 kohm sets the replica current from vcas
.ends
