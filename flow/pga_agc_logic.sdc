current_design pga_agc_logic

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS
# Every input is asynchronous to CLK and enters through its own two-flop synchroniser.
set_false_path -from [get_ports {rst_n agc_en man[*] hi lo}]

# OUTPUTS
# CODE and CLR drive the level shifters and the detector, which do not sample on CLK.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {clr code[*]}]
set_load 0.01 [get_ports {clr code[*]}]
