# sar_engine constraints

# Conversion clock
create_clock -name clk -period 1000 [get_ports clk]

# Decision clock at the delay chain's input
# The clock starts where valid enters capture_delay_1, so the OR gate's delay
# is left out of the clock path and counts against the capture margin. The
# 40 ns period is shorter than any decision cycle, because the comparator's
# enable delay of at least 45 ns follows every rise of go. The rail is taken
# to stay high for 1 ns, which the check on go below holds to at every corner.
create_clock -name rail -period 40 -waveform {0 1} [get_pins capture_delay_1/A]
set_propagated_clock [get_clocks rail]

# Capture clock at the delay chain's output
create_generated_clock -name valid_late -source [get_pins capture_delay_1/A] -divide_by 1 [get_pins capture_delay_3/X]
set_propagated_clock [get_clocks valid_late]

# Separate the conversion and decision clocks
# They meet only through handshakes, so no path between them is timed. busy,
# cal, alive and ok_sync settle before go rises, and the next decision comes at
# least the comparator's enable delay later. ok_held releases finish and ready
# during calibration, while both stay low. acknowledge toggles when a
# conversion ends, within the 1 us period, and cal_done passes done_meta
# before request uses it.
set_clock_groups -asynchronous -group clk -group {rail valid_late}

# Launch a decision on the rail's rising edge
# A rising rail is taken to arrive together with valid at the chain's input,
# which drops the OR gate's delay and errs to the safe side.
set_input_delay 0 -rise -clock rail [get_ports {cmp_p cmp_n}]

# Capture it on the same edge
# The decided rail must reach the capture flops before that same edge has
# passed through the three delay cells, so setup is checked at edge 0, not
# one period later. The hold check of this rising data moves to the previous
# edge, where it has no meaning, and the falling rail below carries the real
# hold check.
set_multicycle_path -setup 0 -rise_from [get_ports {cmp_p cmp_n}] -to [get_clocks valid_late]

# Launch the rail's fall after the capture edge
# The comparator holds the rail until go falls, and go falls only after
# valid_late has passed the clock tree and clocked taken. The rail therefore
# falls at least 0.3 ns after valid_late leaves the delay chain, which the
# check on go below holds to, and that fall must reach the capture flops after
# their hold time.
set_input_delay 0.3 -fall -clock valid_late -add_delay [get_ports {cmp_p cmp_n}]

# Hold the rail's assumed timing at go
# go must fall at least 1 ns after the rail rises and 0.3 ns after valid_late
# leaves the delay chain, so the rail cannot fall earlier than assumed above,
# even with a comparator that clears at once.
set_output_delay -min -1 -clock rail [get_ports go]
set_output_delay -min -0.3 -clock valid_late -add_delay [get_ports go]

# Settle every output within the cycle of its clock
set_output_delay -max 0 -clock valid_late -add_delay [get_ports go]
set_output_delay 0 -clock valid_late -add_delay [get_ports {sample cal d[*] trim[*] code[*] ready cal_done}]
set_output_delay 0 -clock clk -add_delay [get_ports {go sample cal pd}]

# Bound the asynchronous inputs
# en, rst_n and ok have no timing relation to clk, so only a bound on their
# wiring is checked and hold is not. ok passes a two-flop synchroniser, and
# the release of en and rst_n reaches the engine through alive and ok_sync.
set_input_delay 0 -clock clk [get_ports {en rst_n ok}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en rst_n ok}]
set_false_path -hold -from [get_ports {en rst_n ok}]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
