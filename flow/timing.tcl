# INPUTS
foreach name {CORNER LIBERTY ODB SPEF SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing.tcl: $name is not set" }
}
foreach name {LIBERTY ODB SPEF SDC} {
  if {![file readable $::env($name)]} { error "timing.tcl: cannot read $::env($name)" }
}

# DESIGN
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# The SDC holds the same derates. They are set again so that the figures never rest on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
# flow/report.py expects these sections in this order.
puts "corner $::env(CORNER)"

puts "== check_setup"
check_setup -verbose

puts "== annotation"
report_parasitic_annotation -report_unannotated

# CTS dummy loads drive no net, so the SPEF has nothing for them.
puts "== dangling"
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] ne "SIGNAL" || ![$iterm isOutputSignal]} continue
    if {[$iterm getNet] eq "NULL"} { puts "[$inst getName]/[[$iterm getMTerm] getName]" }
  }
}

puts "== max"
report_checks -path_delay max -group_path_count 1 -digits 4

puts "== min"
report_checks -path_delay min -group_path_count 1 -digits 4

puts "== end"
