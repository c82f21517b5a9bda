# ============================================================================
# timing.tcl   routed sequencer at the slow and fast corners
# ============================================================================

set corners {slow fast}

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $::env(TIMING_ODB)

proc read_parasitics {corners} {
  foreach corner $corners {
    read_spef -corner $corner $::env(TIMING_SPEF)
  }
}

read_parasitics $corners

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# The SDC sets port loads after the parasitics are in, and OpenSTA times such
# a load wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_parasitics $corners

write_sdc -no_timestamp $::env(TIMING_SDC_USED)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

check_setup -verbose > $::env(TIMING_CHECKS)

foreach corner $corners {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded \
    -fields {slew capacitance} -digits 4 >> $::env(TIMING_PATHS)
  report_checks -scenes $corner -path_delay min -format full_clock_expanded \
    -fields {slew capacitance} -digits 4 >> $::env(TIMING_PATHS)
}

set report [open $::env(TIMING_SLACKS) w]
foreach corner $corners {
  puts $report [format "slack %s setup %.4f" $corner [sta::worst_slack -scene $corner -max]]
  puts $report [format "slack %s hold %.4f"  $corner [sta::worst_slack -scene $corner -min]]
}
close $report
