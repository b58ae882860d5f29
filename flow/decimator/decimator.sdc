# Decimator constraints on its own clock, the modulator clock inverted
source /opt/signoff/sdc.tcl

set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
# Every late delay is 5% longer and every early delay 5% shorter, on cells
# and nets, clock and data alike.
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set outside [at_mean_arrival clk]

# The comparator decides on the modulator clock's rising edge, which is our
# falling edge, so bitstream changes half a period after our edge plus the
# comparator's clock to bit (20 ns allowed) and holds until half a period
# after the next one.
set_input_delay {*}$outside -max [expr {$period / 2 + 20.0}] [get_ports bitstream]
set_input_delay {*}$outside -min [expr {$period / 2}] [get_ports bitstream]

# The logic that reads data and valid has half a period.
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports {data[*] valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {data[*] valid}]

# rst_n is asynchronous and reaches only the synchroniser. Its wire is held
# under 20 ns, and it has no removal check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
