* tap precharge for runs from rest
* A run from rest (uic) starts every capacitor empty, and an initial condition
* on a tap is lost behind the 55 mohm inside cap_cmim. We therefore hold each tap
* at its level through 1 ohm for the first 200 ps and then let go, which
* charges the capacitor whatever its instance is called in the netlist (the
* schematic's or the extraction's). The levels are those of a 1.0 V and 0.4 V
* pair of references.
.subckt tap_precharge t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
Von on 0 PWL(0 1 200p 1 220p 0)
.model precharge_switch sw vt=0.5 vh=0 ron=1 roff=1e15
V1 l1 0 0.4375
V2 l2 0 0.4750
V3 l3 0 0.5125
V4 l4 0 0.5500
V5 l5 0 0.5875
V6 l6 0 0.6250
V7 l7 0 0.6625
V8 l8 0 0.7000
V9 l9 0 0.7375
V10 l10 0 0.7750
V11 l11 0 0.8125
V12 l12 0 0.8500
V13 l13 0 0.8875
V14 l14 0 0.9250
V15 l15 0 0.9625
S1 l1 t1 on 0 precharge_switch
S2 l2 t2 on 0 precharge_switch
S3 l3 t3 on 0 precharge_switch
S4 l4 t4 on 0 precharge_switch
S5 l5 t5 on 0 precharge_switch
S6 l6 t6 on 0 precharge_switch
S7 l7 t7 on 0 precharge_switch
S8 l8 t8 on 0 precharge_switch
S9 l9 t9 on 0 precharge_switch
S10 l10 t10 on 0 precharge_switch
S11 l11 t11 on 0 precharge_switch
S12 l12 t12 on 0 precharge_switch
S13 l13 t13 on 0 precharge_switch
S14 l14 t14 on 0 precharge_switch
S15 l15 t15 on 0 precharge_switch
.ends
