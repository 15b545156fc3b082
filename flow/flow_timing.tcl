# ----------------------------------------------------------------------------
# flow_timing.tcl    worst slack of the routed wakeseq at one corner
# ----------------------------------------------------------------------------

set kit_lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set rc_rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# ---------------------------------------------------------------- corner
# The platform has one set of extraction rules. Slow takes its wires 11 %
# more resistive and capacitive and fast 11 % less, the spread that the
# sign-off tool gives IHP.
set corners {
  slow {sg13g2_stdcell_slow_1p08V_125C.lib 1.11}
  fast {sg13g2_stdcell_fast_1p32V_m40C.lib 0.89}
}
lassign [dict get $corners $::env(FLOW_CORNER)] liberty rc_scale

read_liberty $kit_lib/$liberty
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# ---------------------------------------------------------------- parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rc_rules
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# ---------------------------------------------------------------- report
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
check_setup -verbose
