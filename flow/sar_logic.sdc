current_design sar_logic

set period [expr {1.0e6 / 1.1}]

# clock at 1.1 kHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator evaluates after the falling edge, so comp arrives half a period after
# the rising edge that launched the trial and is read at the next one.
set_input_delay [expr {$period / 2}] -clock clk [get_ports comp]

# dac, drive and compen must reach the array by the falling edge, where the comparator
# evaluates, and code and valid get the same budget. core_fsr and core_trim set the
# sample's levels, so they too must settle before the falling edge that ends it, and range
# and pol are read with code. sample falls on the falling edge and must settle a quarter
# period ahead of the drive swap at the next rising edge.
set_output_delay -max [expr {$period / 2}] -clock clk \
    [get_ports {dac[*] code[*] range[*] pol valid drive compen core_fsr[*] core_trim[*]}]
set_output_delay -max [expr {$period / 4}] -clock clk [get_ports sample]
set_output_delay -min 0 -clock clk [all_outputs]

# rst_n comes from the host at any phase. Its release is harmless at a rising edge, where
# every register holds its reset value until sample_done is set, and sample_done has half a
# period to settle after a falling edge. Bound it instead to the 1 us in which the testbench
# expects the reset state, and drop its removal check.
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The host writes fsr, trim and cds at any phase, and they are read only at the rising edge
# that starts a sample, cds by the drive and plate registers as well as the mode registers.
# They get the same 1 us bound as rst_n, so a write made 1 us ahead of that edge is taken
# there. A write inside that window or on the edge itself may be taken bit by bit at this
# sample or the next, which no constraint can rule out.
set_max_delay 1000 -ignore_clock_latency -from [get_ports {fsr[*] trim[*] cds}]
set_false_path -hold -from [get_ports {fsr[*] trim[*] cds}]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
