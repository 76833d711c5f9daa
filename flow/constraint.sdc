# Lane logic constraints, in ps and fF

set period 1000

create_clock -name clk_word -period $period [get_ports clk_word]
create_clock -name rclk_word -period $period [get_ports rclk_word]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Every path between the halves is a two-flop synchroniser, a four-phase handshake or a value
# that is read only after a synchronised flag says it is stable, so the two clocks are false
# paths both ways.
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

# register bus and user data
# The user's logic sits on the same die and clock, so it keeps 40 % of the cycle.
set io_delay [expr {0.4 * $period}]
set tx_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*] reg_read tx_data[*]}]
set tx_outputs [get_ports {reg_rdata[*] cal_done link_up}]
set rx_outputs [get_ports {rx_data[*] rx_valid}]
set_input_delay -clock clk_word -max $io_delay $tx_inputs
set_input_delay -clock clk_word -min 0 $tx_inputs
set_output_delay -clock clk_word -max $io_delay $tx_outputs
set_output_delay -clock clk_word -min 0 $tx_outputs
set_output_delay -clock rclk_word -max $io_delay $rx_outputs
set_output_delay -clock rclk_word -min 0 $rx_outputs

# 500 MHz clocks for the user's logic
set_output_delay -clock clk_word -max $io_delay [get_ports tx_clk500]
set_output_delay -clock clk_word -min 0 [get_ports tx_clk500]
set_output_delay -clock rclk_word -max $io_delay [get_ports rx_clk500]
set_output_delay -clock rclk_word -min 0 [get_ports rx_clk500]

# asynchronous and quasi-static ports
# rst_n is asynchronous, and lane_ctrl releases its flip-flops through reset synchronisers.
set_false_path -from [get_ports rst_n]
# A calibration restart from the bundle, a pulse that the engine takes whenever it comes.
set_false_path -from [get_ports zcal_start]
# zcal_comp's decision settles while zcal_clk is high, and the engine reads it a cycle later.
set_false_path -from [get_ports zcal_out]
# Driver, termination, de-emphasis and trim controls set static analog states, and each one
# changes only while its block is off or while a calibration waits for it to settle.
set_false_path -to [get_ports {zpu_en[*] zpd_en[*] dm_en czpu_en[*] czpd_en[*] cdm_en}]
set_false_path -to [get_ports {deemph[*] term_en trim0[*] trim1[*]}]
# ck_en starts the receive clock path, and the RX half leaves reset through its own synchroniser.
set_false_path -to [get_ports ck_en]
# The replica's codes settle for 16 engine cycles before each strobe, and zcal_clk is the
# comparator's strobe, which the engine holds for two cycles on each level.
set_false_path -to [get_ports {pu_code[*] pu_half pd_code[*] pd_half zcal_sel zcal_swap zcal_clk}]
