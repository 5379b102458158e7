# ==============================================================================
# rx_ctrl.sdc   clocks, ports and derates of the logic
# ==============================================================================

current_design rx_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set pclk_period    10.0
set clk_div_period  5.0

create_clock -name pclk    -period $pclk_period    [get_ports pclk]
create_clock -name clk_div -period $clk_div_period [get_ports clk_div]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# pclk is the host's own clock and clk_div comes from the lane, so they have no
# phase relation. Every crossing passes a two-flop synchroniser (rx_sync in
# u_stopped, u_watchdog and both rx_bus_sync) or is a held rx_bus_sync word
# copied only after its request has passed one.
set_clock_groups -asynchronous -name crossings \
    -group [get_clocks pclk] \
    -group [get_clocks clk_div]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set pclk_inputs    [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set pclk_outputs   [get_ports {prdata[*] pready ready fail}]
set clk_div_inputs [get_ports {d_e[*] d_o[*] e_e[*] e_o[*]}]
set clk_div_outputs [get_ports {ctle[*] tap[*] pi_unit[*] pi_sign[*] trim_de[*] trim_do[*] \
                                trim_ee[*] trim_eo[*] thr[*] cal word[*] word_valid state[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Each side of a port keeps 30% of its clock's period.
set_input_delay  -clock pclk    -max [expr 0.3 * $pclk_period]    $pclk_inputs
set_input_delay  -clock pclk    -min 0.0                          $pclk_inputs
set_output_delay -clock pclk    -max [expr 0.3 * $pclk_period]    $pclk_outputs
set_output_delay -clock pclk    -min 0.0                          $pclk_outputs

set_input_delay  -clock clk_div -max [expr 0.3 * $clk_div_period] $clk_div_inputs
set_input_delay  -clock clk_div -min 0.0                          $clk_div_inputs
set_output_delay -clock clk_div -max [expr 0.3 * $clk_div_period] $clk_div_outputs
set_output_delay -clock clk_div -min 0.0                          $clk_div_outputs

# presetn is asserted at any time and released through rx_reset_sync in each
# domain, whose first stage may go metastable by design.
set_false_path -from [get_ports presetn]
