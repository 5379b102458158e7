* ==============================================================================
* lane.spice   iroscan receiver slice, pads to deserialised words
* ==============================================================================

.include dcore.spice
.include dcore_routes.spice
.include clocking.spice

.subckt iroscan rxp rxn ckip ckin ckqp ckqn iref ctle0 ctle1 ctle2 tap0 tap1 tap2 tap3 tap4 pi_unit0
+ pi_unit1 pi_unit2 pi_unit3 pi_unit4 pi_unit5 pi_unit6 pi_unit7 pi_unit8 pi_unit9 pi_unit10
+ pi_unit11 pi_unit12 pi_unit13 pi_unit14 pi_unit15 pi_sign0 pi_sign1 trim_de0 trim_de1 trim_de2
+ trim_de3 trim_de4 trim_de5 trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 trim_ee0 trim_ee1
+ trim_ee2 trim_ee3 trim_ee4 trim_ee5 trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5 thr0
+ thr1 thr2 thr3 thr4 thr5 thr6 cal d_e0 d_e1 d_e2 d_e3 d_o0 d_o1 d_o2 d_o3 e_e0 e_e1 e_e2 e_e3 e_o0
+ e_o1 e_o2 e_o3 clk_div vdd vss

* ------------------------------------------------------------------------------
* Bias and front end
* ------------------------------------------------------------------------------

xbias      iref vbn vdd vss bias
xterm      rxp rxn inp inn vcm vdd vss rx_term
xctle      inp inn vcm ctp ctn ctle0 ctle1 ctle2 cal vbn vdd vss ctle

* ------------------------------------------------------------------------------
* Decision core and error slicers
* ------------------------------------------------------------------------------

xdcore     ctp ctn clk_e clk_o tap0 tap1 tap2 tap3 tap4 trim_de0 trim_de1 trim_de2 trim_de3 trim_de4
+ trim_de5 trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 sum_ep sum_en sum_op sum_on d_e
+ d_eb d_o d_ob vbn vdd vss dcore
xroutes    ctp ctn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vss dcore_routes
xslice_ee  sum_ep sum_en clk_e e_e e_eb trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 thr0
+ thr1 thr2 thr3 thr4 thr5 thr6 vdd vss slicer
xslice_eo  sum_op sum_on clk_o e_o e_ob trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5 thr0
+ thr1 thr2 thr3 thr4 thr5 thr6 vdd vss slicer

* ------------------------------------------------------------------------------
* Clocking
* ------------------------------------------------------------------------------

xclock     ckip ckin ckqp ckqn pi_unit0 pi_unit1 pi_unit2 pi_unit3 pi_unit4 pi_unit5 pi_unit6
+ pi_unit7 pi_unit8 pi_unit9 pi_unit10 pi_unit11 pi_unit12 pi_unit13 pi_unit14 pi_unit15 pi_sign0
+ pi_sign1 clk_e clk_o vbn vdd vss clocking

* The dummy divider gives clk_o the same load as clk_e, so the divider adds no even/odd skew.
xdiv       clk_e clk_div ld vdd vss div4
xdiv_dummy clk_o div_dummy ld_dummy vdd vss div4

* ------------------------------------------------------------------------------
* Deserialisers
* ------------------------------------------------------------------------------

* The even half loads on clk_div and the odd half on ld, which the divider
* launches on the falling edge of clk_e, so each enable moves well clear of the
* edges that sample it.
xdes_de    d_e clk_e clk_div d_e0 d_e1 d_e2 d_e3 vdd vss deser4
xdes_do    d_o clk_o ld d_o0 d_o1 d_o2 d_o3 vdd vss deser4
xdes_ee    e_e clk_e clk_div e_e0 e_e1 e_e2 e_e3 vdd vss deser4
xdes_eo    e_o clk_o ld e_o0 e_o1 e_o2 e_o3 vdd vss deser4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* summer outputs to the error slicers, 60 um each
Cw1 sum_ep vss 9f
Cw2 sum_en vss 9f
Cw3 sum_op vss 9f
Cw4 sum_on vss 9f

* ld to the odd deserialisers, 200 um; clk_div to the logic and the even deserialisers, 300 um
Cw5 ld vss 30f
Cw6 ld_dummy vss 30f
Cw7 clk_div vss 45f

* error slicer outputs to their deserialisers, 40 um
Cw8 e_e vss 6f
Cw9 e_o vss 6f

.ends iroscan
