# refbuf_tmr timing

current_design refbuf_tmr

# sclk from the tester at 10 MHz
create_clock -name sclk -period 100 [get_ports sclk]
set_clock_uncertainty 0.5 [get_clocks sclk]

# 5% on-chip variation on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester pins
# The tester changes sdi and sle up to 20 ns after the falling edge of sclk and strobes
# sdo at that edge with 10 ns of setup and 5 ns of hold. The cable and pad delays are
# inside these figures.
set_input_delay -clock sclk -clock_fall -max 20 [get_ports {sdi sle}]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports {sdi sle}]
set_output_delay -clock sclk -clock_fall -max 10 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min -5 [get_ports sdo]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {sclk sdi sle rst_n}]
set_load 0.05 [get_ports sdo]

# Test-bus selects
# atb_vout and atb_ibias drive the gates of the test bus, about 20 fF, and are held to
# the same half period as sdo.
set_output_delay -clock sclk -clock_fall -max 10 [get_ports {atb_vout atb_ibias}]
set_output_delay -clock sclk -clock_fall -min -5 [get_ports {atb_vout atb_ibias}]
set_load 0.05 [get_ports {atb_vout atb_ibias}]

# Trim code
# trim drives the DAC's switches and the sign inverter inside the core, about 20 fF each,
# and changes only at the load edge, like the selects.
set_output_delay -clock sclk -clock_fall -max 10 [get_ports {trim[*]}]
set_output_delay -clock sclk -clock_fall -min -5 [get_ports {trim[*]}]
set_load 0.05 [get_ports {trim[*]}]

# rst_n is asynchronous and its release passes two synchronising flip-flops
set_false_path -from [get_ports rst_n]
