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

* The deserialisers and dividers are kit cells, and each clock pin is the gate
* of one input inverter, so they are entered as their clock pin capacitances
* from the kit's typical Liberty. The full cells gave the same skew at every
* code within 0.25 ps (tt and ss, nominal and one mismatch seed) and cost more
* than twice as much.

* deserialisers: six dfxtp and four edfxtp each, and 12 fF of clock wire
Cde_e  clk_e  0  35.6f
Cwd_e  clk_e  0  24f
Cde_o  clk_o  0  35.6f
Cwd_o  clk_o  0  24f

* The dummy divider gives clk_o the load of the divider on clk_e: a dfxtp, a
* dfxbp and a dlxtn.
Cdiv        clk_e  0  5.3f
Cdiv_dummy  clk_o  0  5.3f

* deserialiser data inputs, and the error slicer outputs' wires
Cd1  q_de  0  1f
Cd2  q_ee  0  1f
Cd3  q_do  0  1f
Cd4  q_eo  0  1f
Cw4  q_ee  0  6f
Cw5  q_eo  0  6f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set high = "$&supply"

* Each code starts from its own operating point, with the bench clocks at their
* common mode. The skew starts about 110 ps off and closes by about half each
* period, but two seeds at ss still moved 0.2 ps a period after 16 ns, so each
* code runs 20 ns. The measurement script checks that the last two periods
* agree within 0.2 ps.

* code 0
alter vulo = $high
alter vuhi = $high
alter vs0 = 0
alter vs1 = 0
tran 2p 20n 16n 20p
wrdata skew_c0.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 8
alter vulo = 0
alter vuhi = $high
alter vs0 = 0
alter vs1 = 0
tran 2p 20n 16n 20p
wrdata skew_c8.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 16
alter vulo = 0
alter vuhi = 0
alter vs0 = $high
alter vs1 = 0
tran 2p 20n 16n 20p
wrdata skew_c16.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 24
alter vulo = $high
alter vuhi = 0
alter vs0 = $high
alter vs1 = 0
tran 2p 20n 16n 20p
wrdata skew_c24.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 32
alter vulo = $high
alter vuhi = $high
alter vs0 = $high
alter vs1 = $high
tran 2p 20n 16n 20p
wrdata skew_c32.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 40
alter vulo = 0
alter vuhi = $high
alter vs0 = $high
alter vs1 = $high
tran 2p 20n 16n 20p
wrdata skew_c40.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 48
alter vulo = 0
alter vuhi = 0
alter vs0 = 0
alter vs1 = $high
tran 2p 20n 16n 20p
wrdata skew_c48.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all

* code 56
alter vulo = $high
alter vuhi = 0
alter vs0 = 0
alter vs1 = $high
tran 2p 20n 16n 20p
wrdata skew_c56.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
destroy all
.endc

.end
