* array with wiring capacitors, for the pair-load reading of model_params.py
.subckt rubato_array vdda vssa g3p g3m g2p g2m g1p g1m hap ham hbp hbm hold
X0 g3p gate source vssa sg13_lv_nmos w=0.5u l=0.25u
Cw0 g3p vssa 2.0e-15
Cw1 g3m vssa 1.5e-15
Cw2 g3p g3m 9.0e-15
Cw3 g2p hold 1.0e-15
Cw4 g2m hold 3.0e-15
Cw5 g2p g1p 4.0e-15
Cw6 g1p vssa 1f
Cw7 g1m vssa 1f
Cw8 hap vssa 0.5f
Cw9 hbm vssa 0.25f
.ends rubato_array
.subckt other a b
Cw0 g1p vssa 7e-15
.ends other
