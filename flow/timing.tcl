# Timing of the routed self-test logic at one Liberty corner

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# On-chip variation, applied here whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc section {name} {
  puts "== $name =="
}

# Constraints as applied
section derate
write_sdc -no_timestamp $::env(TIMING_SDC_OUT)
set sdc [open $::env(TIMING_SDC_OUT)]
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_timing_derate *" $line]} { puts $line }
}
close $sdc

section check
check_setup -verbose

# Parasitics
# The tree builder's dummy loads drive no net, so they have nothing to annotate.
section annotation
report_parasitic_annotation -report_unannotated

section floating
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
      puts "[$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}

# Slack at every endpoint
section setup
report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
section hold
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
section worst
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Port paths for the transistor bench
section inj_max
report_checks -to [get_ports inj_o] -path_delay max -digits 4
section inj_min
report_checks -to [get_ports inj_o] -path_delay min -digits 4
section dout_max
report_checks -from [get_ports dout_i] -path_delay max -digits 4
section dout_min
report_checks -from [get_ports dout_i] -path_delay min -digits 4

section cells
report_cell_usage

section end
