# Routed engine timing and power

# Load the routed design at one corner
# flow.py runs this once per corner, so no session mixes the libraries.
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

if {$::env(STA_CORNER) eq "typical"} {
  # Set the activity of one conversion each microsecond
  # clk toggles from its own period. Each rail is taken to toggle 11 times per
  # microsecond and to be high 2% of the time, so valid pulses about 11 times
  # per microsecond: ten decisions and some margin. en, rst_n and ok are
  # static while the engine converts.
  set_power_activity -input_ports {cmp_p cmp_n} -density [expr {11.0 / 1000}] -duty 0.02
  set_power_activity -input_ports {en rst_n ok} -density 1e-6
  puts "== power"
  report_power
  puts "== end"
  exit
}

# List the supply nets of the delay cells
puts "== supplies"
foreach name {capture_delay_1 capture_delay_2 capture_delay_3} {
  set instance [[ord::get_db_block] findInst $name]
  foreach pin {VDD VSS} {
    set net [[$instance findITerm $pin] getNet]
    puts "$name $pin [expr {$net eq "NULL" ? "open" : [$net getName]}]"
  }
}

# Look for untimed parts
puts "== check setup"
check_setup -verbose

# Report the worst slacks
puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Report the capture of a decision
puts "== capture setup"
report_checks -path_delay max -from [get_clocks rail] -to [get_clocks valid_late] \
  -format full_clock_expanded -digits 4

puts "== capture hold"
report_checks -path_delay min -from [get_ports {cmp_p cmp_n}] -to [get_clocks valid_late] \
  -format full_clock_expanded -digits 4

puts "== go after capture"
report_checks -path_delay min -to [get_ports go] -group_path_count 2 -format full_clock_expanded -digits 4

# Report the worst paths for the record
puts "== worst setup path"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "== worst hold path"
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "== end"
