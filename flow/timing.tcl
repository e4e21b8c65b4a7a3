# Worst paths of the routed block at each corner, with the SDC's derate
set results results/ihp-sg13g2/rubato_ctrl/base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(RUBATO_ROOT)/flow/rubato_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# one section a corner and check, read by scripts/flow_figures.py
set report timing.rpt
file delete $report
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "== $corner $check"
    close $file
    report_checks -scenes $corner -path_delay $delay -group_path_count 3 -digits 4 >> $report
  }
}
report_design_area
