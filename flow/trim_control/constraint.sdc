# Trim control constraints

current_design trim_control

# SCK at 50 MHz
create_clock -name SCK -period 20 [get_ports SCK]
set_clock_uncertainty -setup 0.2 [get_clocks SCK]
set_clock_uncertainty -hold 0.05 [get_clocks SCK]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The master drives SDI and LD on the SCK falling edge, 2 ns after it at the
# latest; the earliest change is taken as 1 ns after the rising edge, so a
# master that drives on the rising edge still works
set_input_delay -clock SCK -max 12.0 [get_ports {SDI LD}]
set_input_delay -clock SCK -min 1.0 [get_ports {SDI LD}]

# RST_N asserts at any time; its release is held to the same window as SDI,
# so the flow times recovery and removal at the registers
set_input_delay -clock SCK -max 12.0 [get_ports RST_N]
set_input_delay -clock SCK -min 1.0 [get_ports RST_N]

# The master samples SDO on the next rising edge with 8 ns of setup; SDO
# holds 1 ns after the edge so that a chained block meets its own input hold
set_output_delay -clock SCK -max 8.0 [get_ports SDO]
set_output_delay -clock SCK -min -1.0 [get_ports SDO]

# TRIM feeds the DAC, which takes no clock: settle within the same budget as SDO
set_output_delay -clock SCK -max 8.0 [get_ports {TRIM[*]}]
set_output_delay -clock SCK -min 0.0 [get_ports {TRIM[*]}]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
