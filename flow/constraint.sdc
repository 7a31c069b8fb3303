# CLOCK
set period 10.0
set restore_time 1.45  ;# ns, restore_ns of the restore bench at ss_cold (1.425 ns), rounded up

create_clock -name clk -period $period [get_ports clk]

# DRIVERS AND LOADS
set_input_transition 0.15 [get_ports clk]
set_input_transition 0.30 [get_ports {decision[*] pgood}]
set_load 0.010 [all_outputs]

# CAL_HALF reaches a minimum inverter in each of the 16 columns and the 12 fF line along them.
set_load 0.045 [get_ports cal_half]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISION INPUTS
# The decision latches are set and reset only while SAE is high, which starts after the rising
# edge, so each decision is taken as valid from 2.0 ns after one rising edge until the next.
set_input_delay -clock clk -max 2.0 [get_ports {decision[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {decision[*]}]

# OUTPUTS
# The registers launch at the falling edge. In calibration the sense nodes are restored only
# while CLK is low, so every output must settle the restore time ahead of the rising edge.
set outputs [get_ports {trim[*] cal cal_half settled ready}]
set_output_delay -clock clk -max $restore_time $outputs
set_output_delay -clock clk -min 0.0 $outputs

# RESET
# PGOOD clears every register asynchronously. After its release only the synchroniser's first stage
# moves until run rises two falling edges later, so recovery and removal are waived. The release is
# bounded to one period so that it reaches every register before run rises.
set_input_delay -clock clk 0.0 [get_ports pgood]
set_max_delay -ignore_clock_latency -from [get_ports pgood] $period
set_false_path -hold -from [get_ports pgood]
