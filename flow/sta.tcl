# Worst setup and hold slack of the routed sequencer at one corner
foreach name {STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
    puts stderr "sta.tcl: $name names no file"
    exit 1
  }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)

# The SDC sets loads, and a load set after the SPEF is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# checks
report_parasitic_annotation -report_unannotated
check_setup -verbose

# paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4

# worst slack
puts "worst setup slack [format %.4f [worst_slack -max]] ns"
puts "worst hold slack [format %.4f [worst_slack -min]] ns"
