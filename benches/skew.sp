skew even/odd sampling-edge skew of the clock path, eight interpolator codes in one transient
* ==============================================================================
* skew.sp   even/odd skew at the slicer clock pins
* ==============================================================================

.include ../spice/clocking.spice

* ------------------------------------------------------------------------------
* Code schedule
* ------------------------------------------------------------------------------

* Code 0 holds from the operating point until j1, and each later code for six
* periods and an eighth, so every jump falls at the same phase of the clocks.
* All eight lines of a jump move together, and the sign line flips a step later
* while its pair holds no unit. Each jump falls about 295 degrees after a rising
* crossing of the interpolator at tt, where the old and the new phase have the
* same sign, so the jump leaves no runt edge. The first clk_e edge after a jump
* still comes early, and with mismatch at ss the skew moves under 0.2 ps a period
* only from the fifth edge on. Code 0 starts the converters' bias as well, which
* takes 10 ns at ss.
.param j1=10.166n dwell=7.65625n flip=156.25p ramp=50p
.param j2={j1+dwell} j3={j2+dwell} j4={j3+dwell}
.param j5={j4+dwell} j6={j5+dwell} j7={j6+dwell} stop={j7+dwell}
.csparam stop={stop}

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
* their mean. Q crosses a quarter period after I. Behavioural sources drawing
* the same trapezoids without breakpoints saved a fifth of the time points but
* moved the edges by 0.3 to 0.8 ps from one period to the next at ss.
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

* The codes run 0, 8, ..., 56. Units 0 to 7 move at the odd jumps and units 8
* to 15 at the even ones.
vu0   unit0   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu1   unit1   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu2   unit2   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu3   unit3   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu4   unit4   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu5   unit5   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu6   unit6   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu7   unit7   0  pwl(0 {vdd} {j1} {vdd} {j1+ramp} 0 {j3} 0 {j3+ramp} {vdd} {j5} {vdd} {j5+ramp} 0 {j7} 0 {j7+ramp} {vdd})
vu8   unit8   0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vu9   unit9   0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vu10  unit10  0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vu11  unit11  0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vu12  unit12  0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vu13  unit13  0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vu14  unit14  0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vu15  unit15  0  pwl(0 {vdd} {j2} {vdd} {j2+ramp} 0 {j4} 0 {j4+ramp} {vdd} {j6} {vdd} {j6+ramp} 0)
vs0   sign0   0  pwl(0 0 {j2+flip} 0 {j2+flip+ramp} {vdd} {j6+flip} {vdd} {j6+flip+ramp} 0)
vs1   sign1   0  pwl(0 0 {j4+flip} 0 {j4+flip+ramp} {vdd})

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------

xclock  ckip ckin ckqp ckqn
+       unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+       unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15
+       sign0 sign1 clk_e clk_o vbn vdd 0 clocking

* ------------------------------------------------------------------------------
* Loads of the lane on both clocks
* ------------------------------------------------------------------------------

* The slicers see a small steady input, so each decides the same way every
* cycle. The four extracted slicers are about half of the deck's CPU time, and
* holding their inputs 200 mV apart in place of 20 mV saved only 3%.
vslp  slice_p  0  1.31
vsln  slice_n  0  1.29

xslice_de  slice_p slice_n clk_e q_de qb_de  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer
xslice_ee  slice_p slice_n clk_e q_ee qb_ee  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer
xslice_do  slice_p slice_n clk_o q_do qb_do  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer
xslice_eo  slice_p slice_n clk_o q_eo qb_eo  0 0 0 0 0 0  0 0 0 0 0 0 0  vdd 0 slicer

* The deserialisers and dividers are entered as the charge that each cell's
* clock pin draws on a rising edge, with its clock spines, taken from a scratch
* run of one deser4 and one div4 on an 800 MHz clock at tt: 25.7 to 26.6 fF a
* deserialiser, following its state, and 3.8 fF a divider. The kit-cell
* versions as full cells gave the same skew at every code within 0.25 ps of
* their lumped loads (tt and ss, nominal and one mismatch seed).

* two deserialisers on each clock
Cde_e  clk_e  0  52f
Cde_o  clk_o  0  52f

* The dummy divider gives clk_o the load of the divider on clk_e.
Cdiv        clk_e  0  3.8f
Cdiv_dummy  clk_o  0  3.8f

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

tran 2p $&stop 0 20p
wrdata skew.txt v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)
+ v(unit0) v(unit1) v(unit2) v(unit3) v(unit4) v(unit5) v(unit6) v(unit7)
+ v(unit8) v(unit9) v(unit10) v(unit11) v(unit12) v(unit13) v(unit14) v(unit15)
+ v(sign0) v(sign1)

* ngspice prints no CPU time of its own, so the counters of its process are
* copied from /proc. The shell's parent is ngspice, and ngspice would expand a
* dollar sign and braces, so the pid is found through xargs.
shell 'cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat | xargs -I% cut -d" " -f2,14,15 /proc/%/stat >cpu.txt'
.endc

.end
