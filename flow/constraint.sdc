# Lane logic constraints, in ps and fF

set period 1000

create_clock -name clk_word -period $period [get_ports clk_word]
create_clock -name rclk_word -period $period [get_ports rclk_word]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Sign-off times the logic with 5 % derates, so the flow repairs against the same.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Between the halves the flags cross through two-flop synchronisers, the error count through a
# four-phase handshake, and ck_en as a level that resets the RX half. The slip and the trims are
# read once a synchronised flag says they hold still, and during offset calibration the trims
# also pass straight to the samplers, where a code caught mid-change lasts one cycle inside the
# search's settling time. No path between the two clocks is timed, either way.
set_false_path -from [get_clocks clk_word] -to [get_clocks rclk_word]
set_false_path -from [get_clocks rclk_word] -to [get_clocks clk_word]

# rxd from deser16
# deser16 launches rxd after the falling edge of rclk_word: 49.67 ps at ss and 22.12 ps at ff
# (figure launch_ps of bench deser16, clean-clone CI run of .ci/run at commit 51fbb05).
set_input_delay -clock rclk_word -clock_fall -max 49.67 [get_ports {rxd[*]}]
set_input_delay -clock rclk_word -clock_fall -min 22.12 [get_ports {rxd[*]}]

# txd to ser16
# ser16 needs txd 13.44 ps before clk_word rises (setup at ss) and lets it change 8.75 ps
# before the edge (hold at ff), from signoff sim of bench ser16_setup at ss and ff on commit f1246d3.
set_output_delay -clock clk_word -max 13.44 [get_ports {txd[*]}]
set_output_delay -clock clk_word -min 8.75 [get_ports {txd[*]}]

# register bus, user data, status and word enables
# The user's logic and the bundle's control sit on the same die and clock tree, so their budgets
# count from the mean clock arrival at our registers, and they keep 40 % of the cycle.
source /opt/signoff/sdc.tcl
set tx_side [at_mean_arrival clk_word]
set rx_side [at_mean_arrival rclk_word]
set io_delay [expr {0.4 * $period}]
set tx_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*] reg_read tx_data[*] zcal_start}]
set tx_outputs [get_ports {reg_rdata[*] cal_done link_up tx_word_en}]
set rx_outputs [get_ports {rx_data[*] rx_valid rx_word_en}]
set_input_delay {*}$tx_side -max $io_delay $tx_inputs
set_input_delay {*}$tx_side -min 0 $tx_inputs
set_output_delay {*}$tx_side -max $io_delay $tx_outputs
set_output_delay {*}$tx_side -min 0 $tx_outputs
set_output_delay {*}$rx_side -max $io_delay $rx_outputs
set_output_delay {*}$rx_side -min 0 $rx_outputs

# asynchronous and quasi-static ports
# rst_n is asynchronous, and the TX half and the engine each release it through a synchroniser.
set_false_path -from [get_ports rst_n]
# The engine reads zcal_comp's decision 4 ns after it raises zcal_clk, as it lowers it again.
set_false_path -from [get_ports zcal_out]
# Driver, termination, de-emphasis and trim controls go to analog blocks that sample them with
# no clock, and each changes at most once in a bring-up phase or a register write.
set_false_path -to [get_ports {zpu_en[*] zpd_en[*] dm_en czpu_en[*] czpd_en[*] cdm_en}]
set_false_path -to [get_ports {deemph[*] term_en trim0[*] trim1[*]}]
# ck_en starts the receive clock path, and the RX half leaves reset through its own synchroniser.
set_false_path -to [get_ports ck_en]
# The replica's codes settle for 16 engine steps (32 ns) before each strobe, and zcal_clk
# strobes the comparator, whose decision the engine reads 4 ns later.
set_false_path -to [get_ports {pu_code[*] pu_half pd_code[*] pd_half zcal_sel zcal_swap zcal_clk}]
