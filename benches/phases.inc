* control block in d_cosim and the phase drivers, for block benches
* The deck sets tclk and reset_release, includes ../ip/drivers.sp and ties or
* drives the decisions g3, g2, g1, ha and hb.

.include ctrl.inc
XDRV vdda 0 ph_track ph_rst ph_hold ph_sel ph_trk ph_intg ph_lat
+ trk_n trk_p rst tap_n tap_p in_n in_p hold_p str_p crs_p dio dio_b lat lat_b detach
+ rubato_drivers
