* RUBATO channel top

.subckt rubato_channel vdda vssa vrefh vrefl vin ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat
+ g3 g2 g1 ha hb

* phase drivers
XD vdda vssa ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat trk_n trk_p rst tap_n tap_p in_n in_p
+ hold_p str_p crs_p dio dio_b lat lat_b detach rubato_drivers

* reference ladder, track-and-hold, sigma array
XL vrefh vrefl vssa t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rubato_ladder
XT vdda vssa vin hold trk_n trk_p rubato_track
XA vdda vssa vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vrefh hold rst tap_n tap_p in_n in_p
+ g3p g3m g2p g2m g1p g1m hap ham hbp hbm rubato_array

* shared bias
XB vdda vssa vbp vcas rubato_bias

* one input stage, comparator and latch for each folding circuit
XI3 vdda vssa g3p g3m hold_p detach str_p crs_p vbp vcas l3 r3 rubato_input_stage
XC3 vdda vssa l3 r3 dio dio_b rubato_comparator
XQ3 vdda vssa l3 r3 lat lat_b g3 rubato_latch

XI2 vdda vssa g2p g2m hold_p detach str_p crs_p vbp vcas l2 r2 rubato_input_stage
XC2 vdda vssa l2 r2 dio dio_b rubato_comparator
XQ2 vdda vssa l2 r2 lat lat_b g2 rubato_latch

XI1 vdda vssa g1p g1m hold_p detach str_p crs_p vbp vcas l1 r1 rubato_input_stage
XC1 vdda vssa l1 r1 dio dio_b rubato_comparator
XQ1 vdda vssa l1 r1 lat lat_b g1 rubato_latch

XIA vdda vssa hap ham hold_p detach str_p crs_p vbp vcas la ra rubato_input_stage
XCA vdda vssa la ra dio dio_b rubato_comparator
XQA vdda vssa la ra lat lat_b ha rubato_latch

XIB vdda vssa hbp hbm hold_p detach str_p crs_p vbp vcas lb rb rubato_input_stage
XCB vdda vssa lb rb dio dio_b rubato_comparator
XQB vdda vssa lb rb lat lat_b hb rubato_latch

* wire loads of the nets that cross the channel
XWV vin vssa cparasitic c=10f
XWB vbp vssa cparasitic c=15f
XWC vcas vssa cparasitic c=15f
.ends rubato_channel
