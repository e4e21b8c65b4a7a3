* line hold, swap mux and folded cascode
.subckt rubato_input_stage vdda vssa linep linem hold_p str_p crs_p vbp vcas outl outr

* line hold
XHP linep hold_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the line from its reset discharge well inside a ns
XHM linem hold_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XHP

* swap mux
XSPL linep str_p xl vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pMOS, since the lines sit near 0.9 V; a few kohm on 15 fF
XSMR linem str_p xr vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSPL
XCPR linep crs_p xr vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSPL
XCML linem crs_p xl vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSPL

* folded cascode
* I_B is about 1 uA (1.6 uA at fast_hot), so the storage current stays low for noise
XBL xl vbp vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of the reference density: about 1 uA
XBR xr vbp vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XBL
XKL outl vcas xl vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ density of the replica, so the cascode node sits at xrep
XKR outr vcas xr vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XKL

* Equalize the comparator sides during the hold, so the differential charge
* that the previous decision left on the storage capacitors is cleared before
* tracking starts.
XEQ outl hold_p outr vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts the sides of the comparator through the hold

* wire loads
XCWXL xl vssa cparasitic c=1f
XCWXR xr vssa cparasitic c=1f
.ends
