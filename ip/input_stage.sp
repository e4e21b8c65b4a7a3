* line hold, folded cascode and swap mux on the small nodes
.subckt rubato_input_stage vdda vssa linep linem hold_p detach str_p crs_p vbp vcas outl outr

* line hold
XHP linep hold_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the line from its reset discharge well inside a ns
XHM linem hold_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XHP

* Series switches. Each line stays on its own cascode node, and is opened from
* it while it is reset or held, so neither the reset discharge nor the hold
* current reaches the comparator.
XJP linep detach xp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pMOS, since the lines sit near 0.95 V; a few kohm on 15 fF
XJM linem detach xm vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XJP

* folded cascode
* I_B is about 1 uA (1.6 uA at fast_hot), so the storage current stays low for noise
XBL sl vbp vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of the reference density: about 1 uA
XBR sr vbp vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XBL
XKP dp vcas xp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ density of the replica, so the cascode node sits at xrep
XKM dm vcas xm vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XKP

* Swap mux. Side L always takes its current from source XBL and side R from
* XBR, so the source mismatch cancels in the crossed-minus-straight difference,
* and each line keeps its cascode, so the lines do not move at the crossing.
* Only the source drains sl and sr step by the difference of the cascode nodes.
XSSL sl str_p xp vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, to keep the stepping source drain small; drops about 10 mV
XSSR sr str_p xm vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSSL
XCSL sl crs_p xm vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSSL
XCSR sr crs_p xp vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSSL
XSDL dp str_p outl vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pMOS passes the storage level of 0.5 to 0.7 V; wide, so the cascode keeps its drain headroom at slow_cold
XSDR dm str_p outr vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSDL
XCDL dm crs_p outl vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSDL
XCDR dp crs_p outr vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSDL

* Equalize the comparator sides during the hold, so the differential charge
* that the previous decision left on the storage capacitors is cleared before
* tracking starts.
XEQ outl hold_p outr vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts the sides of the comparator through the hold

* wire loads
XCWXP xp vssa cparasitic c=1f
XCWXM xm vssa cparasitic c=1f
XCWSL sl vssa cparasitic c=0.5f
XCWSR sr vssa cparasitic c=0.5f
XCWDP dp vssa cparasitic c=0.5f
XCWDM dm vssa cparasitic c=0.5f
.ends
