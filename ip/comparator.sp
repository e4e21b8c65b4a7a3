* integrating sense-amplifying comparator, current-domain double sampling
.subckt rubato_comparator vdda vssa outl outr dio dio_b

* storage devices
* W/L 0.1 keeps gm near 6 uS at 0.7 uA, short L keeps the common-mode settling fast
XML outl gl vssa vssa sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR outr gr vssa vssa sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* diode switches
XSLN gl dio outl vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ settles the storage gate at slow_cold, where 0.15 um left it 12 mV behind its side; 0.5 um read code 4 as 5 at tt
XSLP gl dio_b outl vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSLN, the pMOS half of the CMOS switch
XSRN gr dio outr vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSLN
XSRP gr dio_b outr vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSLP

* cross-coupled storage capacitors
* The caps load only the differential mode (about 4C a side), which sets the
* sampled noise. Common-mode steps such as the hold release do not see them.
XCL gl outr cap_cmim w=2.5u l=2.5u $ about 10 fF, three times the storage gate, for loop gain above one
XCR gr outl cap_cmim w=2.5u l=2.5u $ as XCL

* wire loads
XCWGL gl vssa cparasitic c=0.5f
XCWGR gr vssa cparasitic c=0.5f
XCWOL outl vssa cparasitic c=1f
XCWOR outr vssa cparasitic c=1f
.ends
