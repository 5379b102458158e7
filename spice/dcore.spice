* ==============================================================================
* dcore.spice   decision core: both summers and data slicers
* ==============================================================================

.subckt dcore inp inn clk_e clk_o tap0 tap1 tap2 tap3 tap4
+ trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5
+ trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5
+ sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vbn vdd vss

* ------------------------------------------------------------------------------
* Summers
* ------------------------------------------------------------------------------

* even summer subtracts the odd decision, odd summer the even one
x_sum_e inp inn d_o d_ob sum_ep sum_en tap0 tap1 tap2 tap3 tap4 vbn vdd vss summer
x_sum_o inp inn d_e d_eb sum_op sum_on tap0 tap1 tap2 tap3 tap4 vbn vdd vss summer

* ------------------------------------------------------------------------------
* Data slicers, threshold at zero
* ------------------------------------------------------------------------------

x_slice_de sum_ep sum_en clk_e d_e d_eb trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5
+ vss vss vss vss vss vss vss vdd vss slicer
x_slice_do sum_op sum_on clk_o d_o d_ob trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5
+ vss vss vss vss vss vss vss vdd vss slicer

.ends dcore
