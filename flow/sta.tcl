# ----------------------------------------------------------------------------
# sta.tcl   worst slack of the routed design at one corner
# ----------------------------------------------------------------------------

# One corner a session, so that every clock latency comes from that corner
# alone. Both corners read the flow's SPEF from OpenRCX.
foreach liberty $::env(WTV_LIBERTY) {
    read_liberty $liberty
}
read_db      $::env(WTV_ODB)
read_spef    $::env(WTV_SPEF)

set ::clock_tree_built 1
source $::env(WTV_SDC_FILE)

# Paths left unchecked
if {![check_setup -verbose]} {
    error "the constraints leave paths unchecked"
}

# Worst slack, setup and recovery then hold and removal
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
