# Decimator corner report

set work $::env(SUWARA_WORK)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# Load the routed layout at three corners
read_db $work/results/6_final.odb
define_corners slow fast typical
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib
read_sdc $::env(SUWARA_SDC)
read_spef $work/results/6_final.spef
set_propagated_clock [all_clocks]

set report [open $work/reports/decimator_corners.rpt w]

# Report slack at each corner
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -$side -corner $corner]
        puts $report [format "slack %s %s %.4f" $check $corner $slack]
    }
}

# Report power at typical
# The bitstream toggles about every other cycle and rst stays low in operation, so both are set apart from the default of 0.1.
set_power_activity -input -activity 0.1
set_power_activity -input_ports din -activity 0.5
set_power_activity -input_ports rst -activity 0.0
set power [sta::design_power [sta::find_scene typical]]
puts $report [format "power total typical %.6e" [lindex $power 3]]

close $report
