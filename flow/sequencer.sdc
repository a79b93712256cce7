current_design sequencer

set period 20.0
create_clock -name CLK -period $period [get_ports CLK]

# ports
# SLEEP, RST_N, CE and WE come from kit flops on CLK. READY, ISO and PWR_B
# must settle within 80% of the cycle.
set inputs [list [get_ports SLEEP] [get_ports RST_N] [get_ports CE] [get_ports WE]]
set outputs [list [get_ports READY] [get_ports ISO] [get_ports PWR_B]]
set_input_delay -clock CLK -max [expr {0.2 * $period}] $inputs
set_input_delay -clock CLK -min [expr {0.05 * $period}] $inputs
set_output_delay -clock CLK -max [expr {0.2 * $period}] $outputs
set_output_delay -clock CLK -min 0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# RST_N is asserted asynchronously and released through the two-flop
# synchroniser, so its removal check at the first stage is dropped.
set_false_path -hold -from [get_ports RST_N]

# CLKP, CLKW and their inverses CLKP_B and CLKW_B are the periphery clock
# lines and get no output delay. Their insertion delay against the input
# latches, and that of CE and WE against the clock gates, is judged on
# transistors by the hold bench.

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
