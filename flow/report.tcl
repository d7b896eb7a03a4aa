# ------------------------------------------------------------------
# report.tcl
# Final timing and violations of the routed sequencer
# ------------------------------------------------------------------

# Routed design at both corners
read_db $::env(SEQ_RESULTS)/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

# The derate comes with the SDC, the same file that the flow read
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Slack
foreach corner {slow fast} {
    puts [format "report setup_%s %.4f" $corner [worst_slack -max -corner $corner]]
    puts [format "report hold_%s %.4f" $corner [worst_slack -min -corner $corner]]
}

# Electrical checks
# The counters below crash OpenROAD until report_check_types has run once.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "report max_slew [sta::max_slew_violation_count]"
puts "report max_capacitance [sta::max_capacitance_violation_count]"
puts "report max_fanout [sta::max_fanout_violation_count]"

# Antennas
puts "report antenna_nets [check_antennas]"
puts "report done"
