# ============================================================================
# constraint.sdc  Timing of column_ctrl at 10 MHz
# ============================================================================

current_design column_ctrl

# ---------------------------------------------------------------- clock
set period           100.0
set break_earliest   0.4
set make_latest      8.0
set driver_allowance 2.0

# The uncertainty covers the skew between CLK here and CLK at nov.
create_clock -name clock -period $period [get_ports clock]
set_clock_uncertainty -setup 0.5 [get_clocks clock]
set_clock_uncertainty -hold  0.1 [get_clocks clock]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
set control_inputs  [get_ports {reset_n start gain[*]}]
set decision_inputs [get_ports {high low}]
set analog_outputs  [get_ports {enable[*] change strobe_enable}]
set readout_outputs [get_ports {code[*] valid flag}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $control_inputs $decision_inputs]
set_load 0.020 $analog_outputs
set_load 0.050 $readout_outputs

# ---------------------------------------------------------------- row sequencer inputs
# START and GAIN must settle by the falling edge, where the enables of the
# first reset clock are registered, so they get a fifth of the period. RST_N
# comes from the same sequencer, and its release is timed as recovery.
set_input_delay -clock clock -max 20.0 $control_inputs
set_input_delay -clock clock -min 0.5  $control_inputs

# ---------------------------------------------------------------- comparator decisions
# HI and LO come from the SR latches, which the comparators set within 5 ns of
# the falling edge. They reach the DAC enables of A without a register.
set_input_delay -clock clock -clock_fall -max 10.0 $decision_inputs
set_input_delay -clock clock -clock_fall -min 0.2  $decision_inputs

# ---------------------------------------------------------------- switch enables and strobe gate
# The enables leave at the falling edge and are taken by the switch drivers at
# the break strobe, at least 0.4 ns after the rising edge at the CLK port. The
# drivers hold them until the make strobe, at most 8.0 ns after that edge.
# The 2 ns allowance covers the wire along the column and the driver input.
# CHANGE gates the rising edge itself in nov, so it gets no credit for the break.
set_output_delay -clock clock -max [expr {$driver_allowance - $break_earliest}] [get_ports {enable[*]}]
set_output_delay -clock clock -max $driver_allowance [get_ports change]
set_output_delay -clock clock -min [expr {-$make_latest}] [get_ports {enable[*] change}]

# The comparator strobe runs while CLK is low.
set_output_delay -clock clock -clock_fall -max $driver_allowance [get_ports strobe_enable]
set_output_delay -clock clock -clock_fall -min 0.0 [get_ports strobe_enable]

# ---------------------------------------------------------------- readout
set_output_delay -clock clock -max 20.0 $readout_outputs
set_output_delay -clock clock -min 0.0  $readout_outputs
