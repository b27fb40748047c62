current_design dwa

# CLOCK
create_clock -name p1e -period 325.52 [get_ports clk]    ;# p1e at 3.072 MHz
set_clock_uncertainty 0.2 [get_clocks p1e]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {therm[*] rst_n}]
set_load 0.005 [get_ports {sel[*]}]    ;# one dacdrv input inverter and its wire
set_load 0.010 [get_ports {dout[*]}]

# INPUTS
# Latest therm: bench clock falling 141.3 ns after p1e, 1 ns to lat, 4 ns of comparator at slow.
set_input_delay -clock p1e -max 146.0 [get_ports {therm[*]}]
# Earliest therm: lat with no comparator delay and p1e's own delay doubled at the slow corner.
set_input_delay -clock p1e -min 120.0 [get_ports {therm[*]}]

# rst_n is asynchronous from the bench and rises once at start-up, so recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# sel is due at the DAC drivers 152 ns after p1e rising, 6 ns after therm.
set_output_delay -clock p1e -max 173.52 [get_ports {sel[*]}]
# The DAC drivers only need sel to change after p1e rising.
set_output_delay -clock p1e -min 0.0 [get_ports {sel[*]}]
# dout goes to the off-block digital filter, which is given half a period.
set_output_delay -clock p1e -max 162.76 [get_ports {dout[*]}]
set_output_delay -clock p1e -min 0.0 [get_ports {dout[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
