# Repair after the clock tree

# The register that launches inj_o takes its clock straight from clk_i. The tree's two buffer
# levels cost about 0.4 ns at the slow corner, more than the 0.7 ns clock-to-inj budget at the
# pin leaves beside the register and its output buffer. Paths into that register lose the same
# 0.4 ns, and the repair below times them with the new clock.
proc inj_register {} {
  set block [ord::get_db_block]
  set net [[$block findBTerm inj_o] getNet]
  for {set depth 0} {$depth < 4} {incr depth} {
    set driver ""
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} { set driver $iterm }
    }
    if {$driver eq ""} { error "inj_o has no driving cell" }
    set inst [$driver getInst]
    if {[$inst findITerm CLK] ne "NULL"} { return $inst }
    set input [$inst findITerm A]
    if {$input eq "NULL"} { error "inj_o is driven through [[$inst getMaster] getName], not a buffer" }
    set net [$input getNet]
  }
  error "no register within four buffers of inj_o"
}

set inj_clock [[inj_register] findITerm CLK]
set old_clock_net [$inj_clock getNet]
$inj_clock disconnect
$inj_clock connect [[[ord::get_db_block] findBTerm clk_i] getNet]
puts "inj_o register [[$inj_clock getInst] getName] moved from [$old_clock_net getName] to clk_i"

# The SDC reads ::clock_tree_built and then times the ports with the tree's real latency.
set ::clock_tree_built 1
source $::env(SELF_TEST_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
