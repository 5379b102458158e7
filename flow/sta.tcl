# ==============================================================================
# sta.tcl   one corner's slack on the routed rx_ctrl
# ==============================================================================

# One corner a session, so that no clock latency mixes the two corners.
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# With the groups lifted, every path between the clocks must end on the first
# stage of a listed synchroniser, or run from a bus synchroniser's held word
# to its copy.
unset_clock_groups -asynchronous -name crossings

foreach {launch capture} {pclk clk_div clk_div pclk} {
  set held {}
  set others {}
  foreach pin [all_registers -clock $launch -clock_pins] {
    if { [string match {u_*.hold\[*} [get_full_name $pin]] } {
      lappend held $pin
    } else {
      lappend others $pin
    }
  }
  foreach {kind starts} [list held $held crossing $others] {
    if { [llength $starts] == 0 } {
      continue
    }
    foreach path [find_timing_paths -from $starts -to [get_clocks $capture] -path_delay max \
                    -group_path_count 100000 -endpoint_path_count 1] {
      puts "$kind $launch $capture [get_full_name [$path pin]]"
    }
  }
}
