#------------------------------------------------------------------------------
# slack.tcl  -  worst slack of the routed decimator at one corner
#------------------------------------------------------------------------------
# openroad -no_init -exit flow/slack.tcl, with CORNER, RESULTS and WORK set
set corner   $::env(CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set library  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# The flow carries one nominal set of extraction rules, so wire resistance and
# capacitance are scaled up 11% at the slow corner and down 11% at the fast one.
set corners {
    slow {sg13g2_stdcell_slow_1p08V_125C.lib 1.11}
    fast {sg13g2_stdcell_fast_1p32V_m40C.lib 0.89}
}
lassign [dict get $corners $corner] liberty scale

#---- design and constraints ----------------------------------------------------
read_liberty $library/$liberty
read_db      $::env(RESULTS)/6_final.odb
read_sdc     [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]

#---- parasitics ----------------------------------------------------------------
set spef $::env(WORK)/6_final_$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $spef
read_spef  $spef

#---- reports -------------------------------------------------------------------
sta::redirect_file_begin $::env(WORK)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

#---- figures -------------------------------------------------------------------
# An unconstrained design reports an infinite slack, which must not pass.
foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "error: no $check slack at the $corner corner ($slack)"
        exit 1
    }
    puts [format "%s_%s_ns = %.3f" $check $corner $slack]
}
