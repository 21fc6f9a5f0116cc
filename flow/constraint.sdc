# CLOCK
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pok opens the por flag's latch, and a latch gate must have a clock. The clock is set on the
# latch's pin, so that pok stays an asynchronous input elsewhere and CTS leaves its net alone, and
# nothing is timed between it and clk.
create_clock -name por_gate -period $period [get_pins u_por_flag/GATE_N]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks por_gate]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each input comes from a kit buf_1 on VIN next to the block. Each output drives a buf_1 and an
# inv_1 of the analog side (about 5 fF) over a short route.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SYNCHRONOUS PORTS
# dec is the latch decision, valid within 25 ns of the lat_clk edge one period before it is
# sampled. byp is a static test pin. The analog loads settle over whole clock periods, so a tenth
# of the period is left outside on each side.
set synchronous [get_ports {dec byp}]
set outside [expr {0.1 * $period}]

set_input_delay -clock clk -max $outside $synchronous
set_input_delay -clock clk -min 0.0 $synchronous
set_output_delay -clock clk -max $outside [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# pok, en and bok clear the reset synchroniser through arst_n, and vok enters a two-flop
# synchroniser, so none of them is related to clk. Their paths keep a 10 ns bound to keep the nets
# short, and their hold and removal checks are removed.
set asynchronous [get_ports {pok en bok vok}]

set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 10.0
set_false_path -hold -from $asynchronous

# en reaches bo through one gate, so that EN low clears BO at once. A max delay to a port counts
# the port's output delay, which is added back here to keep the bound at 10 ns.
set_max_delay -ignore_clock_latency -from [get_ports en] -to [get_ports bo] [expr {10.0 + $outside}]
