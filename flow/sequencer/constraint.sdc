# Sequencer constraints

current_design sequencer

# Define the clock
set period 10.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Time the half cycles at both duty cycle limits
# The datasheet accepts 45% to 55% duty, so either phase may be 0.5 ns short of the 5 ns that
# the waveform gives. Setup and hold between opposite edges carry those 0.5 ns on top of the
# clock's own uncertainty, which times a short high phase and a short low phase alike.
set_clock_uncertainty -rise_from [get_clocks CLK] -fall_to [get_clocks CLK] -setup 0.7
set_clock_uncertainty -fall_from [get_clocks CLK] -rise_to [get_clocks CLK] -setup 0.7
set_clock_uncertainty -rise_from [get_clocks CLK] -fall_to [get_clocks CLK] -hold 0.55
set_clock_uncertainty -fall_from [get_clocks CLK] -rise_to [get_clocks CLK] -hold 0.55

# Constrain the inputs
# SLEEP and RST_N come from flops on CLK, so each changes soon after a rising edge. SLEEP's
# minimum delay is the hold time that the datasheet guarantees at the pin, which may be negative.
# Its maximum delay is the latest fall that the falling-edge gate and flop are timed to take
# within a 4.5 ns high phase, and the datasheet gives that window.
set inputs [get_ports {SLEEP RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs
set_input_delay -clock CLK -max 2.0 $inputs
set_input_delay -clock CLK -max 3.5 [get_ports SLEEP]
set_input_delay -clock CLK -min 0.2 [get_ports RST_N]
set_input_delay -clock CLK -min -0.90 [get_ports SLEEP]

# Constrain the outputs
set_load 0.02 [all_outputs]
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Drop ISO within the ready edge's read
# ISO must be low at the output drivers before the output latches of the slowest running read
# reach them. In the read bench at ss_cold, -40 C, the latch output (XB) crosses mid-supply
# 1.55 ns after CLK, and ISO takes 0.55 ns from the sequencer's pin to 10% of the supply at the
# drivers, so ISO must leave the pin by 1.00 ns there. The slow Liberty corner gives ISO's fall
# 1.57 to 1.71 times the bench's delay, so it is allowed 1.55 ns here. ISO rises at the sleep
# edge, which launches no access, and keeps the common budget.
set_output_delay -clock CLK -max -fall [expr {$period - 1.55}] [get_ports ISO]

# Check the clock gates
# Each kit clock gate carries its own enable setup and hold in Liberty, timed against CLK
# rising for the rising gate and CLK falling for the other, so no set_clock_gating_check is
# added. SLEEP reaches the falling gate in half a cycle, because the falling edge after SLEEP
# falls must turn segment 1 on.

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
