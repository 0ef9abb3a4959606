# Timing constraints of pll_top for the stock OpenROAD flow and for the slack report.
# fref is the 50 MHz reference from the reference buffer, and fs is fref through the TDC's window delay, so the
# two are related clocks of one period. The register block runs on fref, and the sequencer and the datapath on
# fs. The TDC bench reads the window delay as 2.78 to 4.99 ns over the corners and crossings, but the crossings
# between the two clocks are timed at 4.0 ns with 0.3 ns of uncertainty either way, which is narrower.
create_clock -name fref -period 20.0 [get_ports fref]
create_clock -name fs -period 20.0 -waveform {4.0 14.0} [get_ports fs]

# the crossings' uncertainty, 0.3 ns each side of 4.0 ns
set_clock_uncertainty -setup 0.3 -from [get_clocks fref] -to [get_clocks fs]
set_clock_uncertainty -setup 0.3 -from [get_clocks fs] -to [get_clocks fref]
set_clock_uncertainty -hold 0.3 -from [get_clocks fref] -to [get_clocks fs]
set_clock_uncertainty -hold 0.3 -from [get_clocks fs] -to [get_clocks fref]

# the specification's 5 % derate on every delay
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The TDC samples change 96.6 ps after fs at the earliest (the TDC bench's q_earliest_ps, ff), so hold is timed
# from 0.09 ns. Setup keeps 1 ns, which the bench does not measure. The count leaves the retiming flops on ckr
# 1.5 to 2.5 ckv periods after fs, so its 1 ns is early, which is safe for its hold check but not for setup.
set_input_delay -max 1.0 -clock fs [get_ports {q[*] count[*]}]
set_input_delay -min 0.09 -clock fs [get_ports {q[*]}]
set_input_delay -min 1.0 -clock fs [get_ports {count[*]}]
# The register port and reset are synchronous to fref, driven by the SoC's flops: 2 ns into the cycle.
set_input_delay 2.0 -clock fref [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]

# Codes into the DCO banks and the dither into the TDC's fs delay must settle 2 ns before the next fs edge,
# the bank switches' and the dither loads' settling before that edge's sample.
set_output_delay 2.0 -clock fs [get_ports {band[*] therm[*] sub[*] dither[*]}]
# Status and read data leave fref flops, and the sequencer's bias and enable outputs fs flops, with 2 ns to spare.
set_output_delay 2.0 -clock fref [get_ports {reg_rdata[*] lock cal_fail}]
set_output_delay 2.0 -clock fs [get_ports {clk_en bias_fast dco_en}]

# the drive of a kit buf_2 on every input, and the load of four cell inputs on every output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
