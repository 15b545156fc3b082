# ----------------------------------------------------------------------------
# flow_drc.tcl    routing violations left in the routed wakeseq
# ----------------------------------------------------------------------------

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# ---------------------------------------------------------------- rule check
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
set markers 0
foreach category [$block getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
puts "drc_markers $markers"

# ---------------------------------------------------------------- open nets
# A signal net with two or more pins and no wire is an open, which the rule
# check cannot see.
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"
