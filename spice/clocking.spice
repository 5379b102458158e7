* ==============================================================================
* clocking.spice   interpolated clock path, even and odd halves
* ==============================================================================

.subckt clocking ckip ckin ckqp ckqn
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15
+ sign0 sign1 clk_e clk_o vbn vdd vss

* ------------------------------------------------------------------------------
* Buffers and interpolator
* ------------------------------------------------------------------------------

xckbuf  ckip ckin ckqp ckqn iip iin iqp iqn vbn vdd vss ckbuf

xpi     iip iin iqp iqn outp outn
+       unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+       unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15
+       sign0 sign1 vbn vdd vss pi

* ------------------------------------------------------------------------------
* Converters and drivers
* ------------------------------------------------------------------------------

* c2c_o takes the pair swapped, so clk_o rises at the falling crossing.
xc2c_e     outp outn ck_e vdd vss c2c
xc2c_o     outn outp ck_o vdd vss c2c
xclkbuf_e  ck_e clk_e vdd vss clkbuf
xclkbuf_o  ck_o clk_o vdd vss clkbuf

* ------------------------------------------------------------------------------
* Wire loads, 0.15 fF/um
* ------------------------------------------------------------------------------

* ckbuf to pi, 50 um each
Cw1   iip    vss  7.5f
Cw2   iin    vss  7.5f
Cw3   iqp    vss  7.5f
Cw4   iqn    vss  7.5f

* pi to both converters, 2 x 50 um on each output
Cw5   outp   vss  15f
Cw6   outn   vss  15f

* converter to driver, 20 um
Cw7   ck_e   vss  3f
Cw8   ck_o   vss  3f

* driver to slicers, deserialisers and divider, 200 um
Cw9   clk_e  vss  30f
Cw10  clk_o  vss  30f

.ends clocking
