skew even/odd sampling-edge skew of the clock path at eight interpolator codes
* ==============================================================================
* skew.sp   even/odd skew at the slicer clock pins
* ==============================================================================

.include ../spice/clocking.spice

.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
iref   vdd   iref  20u
xbias  iref  vbn  vdd 0  bias

* ------------------------------------------------------------------------------
* Bench clocks, 500 mVppd at 1.2 V through 50 ohm, 100 ps edges
* ------------------------------------------------------------------------------

* Both phases start at their common mode, so the AC-coupled converters begin at
* their mean. Q crosses a quarter period after I.
vckip  ckip_src  0  pwl(0 1.2 100p 1.325 625p 1.325 725p 1.075 1250p 1.075 1350p 1.325 r=100p)
vckin  ckin_src  0  pwl(0 1.2 100p 1.075 625p 1.075 725p 1.325 1250p 1.325 1350p 1.075 r=100p)
vckqp  ckqp_src  0  pwl(0 1.2 100p 1.075 312.5p 1.075 412.5p 1.325 937.5p 1.325 1037.5p 1.075 1562.5p 1.075 r=312.5p)
vckqn  ckqn_src  0  pwl(0 1.2 100p 1.325 312.5p 1.325 412.5p 1.075 937.5p 1.075 1037.5p 1.325 1562.5p 1.325 r=312.5p)
rckip  ckip_src  ckip  50
rckin  ckin_src  ckin  50
rckqp  ckqp_src  ckqp  50
rckqn  ckqn_src  ckqn  50

* ------------------------------------------------------------------------------
* Interpolator lines
* ------------------------------------------------------------------------------

* At the eight codes run here, unit lines 0 to 7 always agree, and so do 8 to 15.
vulo   ulo    0  0
vuhi   uhi    0  0
vs0    sign0  0  0
vs1    sign1  0  0

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------

xclock  ckip ckin ckqp ckqn
+       ulo ulo ulo ulo ulo ulo ulo ulo
+       uhi uhi uhi uhi uhi uhi uhi uhi
+       sign0 sign1 clk_e clk_o vbn vdd 0 clocking

* ------------------------------------------------------------------------------
* Loads of the lane on both clocks
* ------------------------------------------------------------------------------

* The slicers see a small steady input, so each decides the same way every cycle.
vslp  slice_p  0  1.31
vsln  slice_n  0  1.29

xslice_de  slice_p slice_n clk_e q_de qb_de  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer
xslice_ee  slice_p slice_n clk_e q_ee qb_ee  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer
xslice_do  slice_p slice_n clk_o q_do qb_do  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer
xslice_eo  slice_p slice_n clk_o q_eo qb_eo  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer

xdes_de  q_de  clk_e  ld  w_de0 w_de1 w_de2 w_de3  vdd 0  deser4
xdes_ee  q_ee  clk_e  ld  w_ee0 w_ee1 w_ee2 w_ee3  vdd 0  deser4
xdes_do  q_do  clk_o  ld  w_do0 w_do1 w_do2 w_do3  vdd 0  deser4
xdes_eo  q_eo  clk_o  ld  w_eo0 w_eo1 w_eo2 w_eo3  vdd 0  deser4

* The dummy divider gives clk_o the load of the divider on clk_e.
xdiv        clk_e  clk_div    ld        vdd 0  div4
xdiv_dummy  clk_o  div_dummy  ld_dummy  vdd 0  div4

* wire loads of the lane: ld to four deserialisers, clk_div to the logic,
* error slicer outputs to their deserialisers
Cw1  ld        0  45f
Cw2  ld_dummy  0  45f
Cw3  clk_div   0  30f
Cw4  q_ee      0  6f
Cw5  q_eo      0  6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set high = "$&supply"

* Each code starts from its own operating point, with the bench clocks at their
* common mode. The converters' gate bias settles to 0.1 ps within 10 ns at ss,
* so each code runs 11 ns and its last 4 ns go to the measurement
* script, which also takes the converter delay from the interpolator output.

* code 0
alter vulo = $high
alter vuhi = $high
alter vs0 = 0
alter vs1 = 0
tran 2p 11n 7n 20p
wrdata skew_c0.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 8
alter vulo = 0
alter vuhi = $high
alter vs0 = 0
alter vs1 = 0
tran 2p 11n 7n 20p
wrdata skew_c8.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 16
alter vulo = 0
alter vuhi = 0
alter vs0 = $high
alter vs1 = 0
tran 2p 11n 7n 20p
wrdata skew_c16.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 24
alter vulo = $high
alter vuhi = 0
alter vs0 = $high
alter vs1 = 0
tran 2p 11n 7n 20p
wrdata skew_c24.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 32
alter vulo = $high
alter vuhi = $high
alter vs0 = $high
alter vs1 = $high
tran 2p 11n 7n 20p
wrdata skew_c32.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 40
alter vulo = 0
alter vuhi = $high
alter vs0 = $high
alter vs1 = $high
tran 2p 11n 7n 20p
wrdata skew_c40.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 48
alter vulo = 0
alter vuhi = 0
alter vs0 = 0
alter vs1 = $high
tran 2p 11n 7n 20p
wrdata skew_c48.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 56
alter vulo = $high
alter vuhi = 0
alter vs0 = 0
alter vs1 = $high
tran 2p 11n 7n 20p
wrdata skew_c56.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all
.endc

.end
