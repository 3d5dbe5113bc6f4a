current_design dubcol_logic

# 10 MHz read clock, the faster rate (5 MHz has twice every margin)
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Comparator decisions (5.4 ns at worst) and the retrim request settle within 20 ns of clk
# rising; the logic takes them at the falling edge.
set_input_delay -max 20.0 -clock clk [get_ports {d[*] retrim}]
set_input_delay -min 0.0 -clock clk [get_ports {d[*] retrim}]

# Outputs are read 20 ns before the next rising edge.
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# pg is asynchronous: the search synchronises its release, and the read path holds its reset
# value until done.
set_input_delay 0.0 -clock clk [get_ports pg]
set_false_path -from [get_ports pg]

# rate is static and asynchronous: a two-flop synchroniser takes it. No clock bears on it, but
# a false path alone leaves the synchroniser's first flop unconstrained: its wire is held to one
# 10 MHz period instead, with no hold check.
set_input_delay 0.0 -clock clk [get_ports rate]
set_max_delay 100.0 -ignore_clock_latency -from [get_ports rate]
set_false_path -hold -from [get_ports rate]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
