.. ============================================================================
.. failures.rst   design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each note gives what failed, its cause and its fix. A figure followed by a bench and corner in
parentheses comes from that project bench. The other figures come from scratch runs made while the
fault was being found, which are not kept.

1. Channel ladder with split losses
-----------------------------------

The first channel ladder put the skin effect only in its series R-L pairs and the dielectric loss only in
its shunt R-C branches. With the delay taken out, each section has far more loss than reactance, so its
loss grew as the square root of R times G and its impedance fell to about 85 ohm. The netlist was 1.2 to
6 dB off at 800 MHz. Each shunt branch is now the dual of its section's series pair (Z0 squared over R,
L over Z0 squared), so every section is a matched attenuator, and both branches are fitted together to
the total loss. The netlist is within 0.13 dB of the line up to 3 GHz.

2. ESD diode model
------------------

With the plain n-well diode model at the pads the centre tap settled at 0.71 V in place of 1.20 V and a
transient stopped with a time step too small. The model carries a series resistance of 600e-12 ohm, which
makes the matrix ill-conditioned. The kit's ESD variants of the same junctions (diode_pd2nw_05v5_esd and
diode_pw2nd_05v5_esd) are used instead.

3. CTLE calibration switches
----------------------------

The first series transmission gates at the CTLE inputs (W 4 and 8 um) lost 2.4 dB at 1.6 GHz. They were
widened to 8 and 24 um, which costs 0.35 dB.

4. Load enable across the half-period crossing
----------------------------------------------

The load enable, launched by clk_e and taken straight into the enable pins of the odd half's word
flip-flops, missed setup by about 40 ps at tt by the Liberty figures (625 ps less 0.38 ns clock to output
and 0.28 ns enable setup). A retiming flip-flop on each deserialiser's own clock now takes ld into a D pin,
and the divider drives ld from a dfxtp_4. The margin is 301 ps at tt (deser, tt) and 173 ps at ss.

5. Code table read while the converters settled
-----------------------------------------------

The first code table stepped the interpolator through every code in one run, two periods a code. The
AC coupling of the clock converters (29 kohm and 0.1 pF) moves the edge for several nanoseconds after a
step, so the second period still carried a quarter of a one-step change and up to 30 ps after a jump. Each
measured code now starts from its own operating point with the bench clocks at their common mode, runs
9.5 ns (the settling is slowest at ss), and the last two edges must lie one period apart to within 1 ps.
With the converters biased from their own outputs, the bias loop settles more slowly at ss, 1.71 V and
-40 C: clk_o's last period was still 2.9 ps long after 11 ns and 1.1 ps long after 15 ns (lane-cold), so
each code now runs 20 ns.

6. Interpolator edges and linearity
-----------------------------------

With a single RC pole at the clock buffer output the edges were exponential and the interpolator DNL
was -0.7 to +1.75 steps. The clock buffer now has two poles (a series poly resistor and a MIM capacitor)
and the interpolator pairs are longer (L 0.3 um). The AC-coupled converter's delay also moved by about
20 ps with the interpolator's output amplitude, which changes with the code. A 600 ohm interpolator load,
a stronger first converter stage and unit tails weighted by the order in which they move keep the DNL
within -0.40 and +0.22 steps at tt.

7. Slicer hysteresis from the SR latch
--------------------------------------

A NAND latch straight on the StrongARM outputs gave 11.5 mV of hysteresis, because the gate that is about
to switch loads its input more and favours the previous decision. Inverter buffers, whose load does not
depend on the state, now stand between the StrongARM and the latch. At ss a reset PMOS of 1 um did not
reset the StrongARM within a half period and left 17 mV of hysteresis. It is now 2 um wide, which also
brought the clock to output delay at ss from 373 ps to 328 ps.

8. Trim by switched devices
---------------------------

A minimum device switched in parallel with one side of the StrongARM input pair moved the threshold by
about 80 mV, far above the 1.3 mV step wanted, and long-channel weighting gave an offset of the opposite
sign from the channel charge of the switched devices. Trim and threshold now drive the two gates of an
auxiliary pair from R-2R ladders.

9. Lane received with a board-coupling offset
---------------------------------------------

The first transistor lane decided every bit as zero. Its far-end driver started at the level of the
first bit, so the operating point charged the board's coupling capacitors to half the swing, and with
their 10 us time constant the whole pattern arrived 200 mV below its mean. The driver now starts at zero
differential and steps to the first bit after the operating point.

10. Lane simulation cost
------------------------

The whole transistor lane cost about 1,400 CPU seconds at tt in the first release, against a budget of
about one CPU second a bit, or 400 seconds. Its word was two clk_div cycles, so it simulated 197 ns to
compare 80 ns of bits. The transient now stops half a word after the sixteenth compared clk_div edge
(104.5 ns), and it was moved to the KLU solver, which ngspice does not pick for these decks by itself. KLU
factored the equations about three times faster with the same time points, and the lane transient then
cost 754 CPU seconds at tt and 765 at the cold slow point in runs before the last circuit changes were
joined. KLU was then taken off for a while (note 22), and the transient cost 1,179, 974 and 2,073 CPU
seconds at tt, ss and ff (lane, 2026-12-20) on a shared machine. Looser abstol and vntol saved 1.4% of
the iterations, reltol 2e-3 moved clock edges by 3 ps and the summer by 5.7 mV at the sampling instants,
and gear took 43% more time points, so none of them was kept. The deck is now on KLU at every corner
again, and the compared words start at 17 ns in place of 22 ns, because the first PRBS bits fill a
deserialiser word at about 15.5 ns and the converters' bias loops have settled by 10 ns at the three
corners. The deck then cost 859, 593 and 1,351 CPU seconds (lane deck at tt, ss and ff on saved block
results, commit 914a523), with every lane figure within 0.3 mV and 0.002 UI of the earlier runs. Device
evaluation is 78% of that time. The kit-cell deserialisers and dividers hold 7,000 of the 11,151
equations, and the 669 breakpoints of the PWL bench clocks put a quarter of the time points just after
a breakpoint, where ngspice cuts its step to a tenth. The deck still misses its 400 second budget.

11. Even/odd skew with mismatch
-------------------------------

Six mismatch samples of the clock path at code 8 gave about 11.5 ps sigma of even/odd skew against a
budget of 3 ps. The first inverter of each converter was biased through 29 kohm from its own output. That
output swings rail to rail, so the resistor held the gate at the output's mean and not at its trip point,
which divided a trip-point error only by about 1 + VDD/(pi A) for a signal A on the gate and left the
second stage uncorrected. Four times the device area in the later stages gave 8.2 ps sigma, and in every
stage 10 ps, so area alone did not help. Each gate is now biased from the converter's final output (clk
for the inn gate, clkb for the inp gate), so every stage lies inside the bias loop. The bias resistor
carries about 100 mV of output ripple onto the gate, and a 0.35 um wide resistor with its 5% mismatch
gave 5 ps sigma. A 1.41 um wide one of the same value gave 2.8 ps sigma over ten seeds at code 8 in a
scratch run of the clock path without its loads. A second RC section cut the ripple but rang for over
15 ns at ss. Without mismatch the skew bench gives 0.09, 0.30 and 0.10 ps (skew, tt, ss, ff), and two
seeds gave 3.2 and 1.3 ps (skew, tt). These runs used the first release's clock buffer.

12. Error slicer threshold range
--------------------------------

The threshold moved one gate of the auxiliary pair by up to 0.45 V, so by the square law the range was
about three times larger upwards than downwards, and at ss it reached only -135 mV. A second ladder,
driven by the complement of each threshold bit and terminated to vdd, now moves the other gate the
opposite way, and each gate moves half as far. The difference of the pair's currents is then linear in the
code. The range is +242.5 and -244.5 mV at ss, and the quarter-range steps agree within 2% (slicer, ss).

13. Interpolator table reversed by the converters
-------------------------------------------------

At ss, 1.71 V and -40 C the code table ran backwards over steps 13 to 16 of every quadrant (down to
-5.3 ps). The interpolator output itself stayed monotonic, with crossing steps of 16.0 to 20.3 ps, and the
buffer edges were no sharper than at tt. The cause was the converter delay, which rose from 536 ps at
codes 0 and 16 to 631 ps at codes 10 and 11 as the interpolator's output amplitude fell from 316 to
211 mVpp. The late units have the heavy tails, so the amplitude recovers fastest over steps 13 to 16. The
clock buffer now has 3.0 k loads with a 51 fF first-pole capacitor and a 0.8 k, 9 fF second pole, so the
interpolator output is 835 mVppd at tt and the converter delay moves by 17 ps at the cold slow point. The
DNL then stayed within -0.43 and +0.42 steps at tt, ss, ff and the cold slow point in scratch runs of the
code table through the first release's converters. Slower or smaller inputs helped ff and hurt the cold
point, and near-triangular inputs left clk_e still at the cold point.

14. Odd load enable at the cold slow point
------------------------------------------

A lane run at ss, 1.71 V and -40 C left every odd word frozen. The odd deserialisers sampled ld, a
one-period pulse launched on the rising edge of clk_e, on clk_o half a period later. That path's margin
shrinks with every delay: 301 ps at tt and 151 ps at the cold point in the deserialiser bench, which
loaded ld with two deserialisers and no wire. The lane's four loads and 45 fF took it below zero. Both
load enables are now two periods wide. The even half takes clk_div, launched on the rising edge of clk_e,
and the odd half takes ld, which a latch transparent while clk_e is low launches on the falling edge.
Each deserialiser makes a one-period load from its first sample. With clkbuf_2 drivers the even setup
margin was 139 ps at the cold point, so both enables are driven by clkbuf_4. The smallest margins are
now 332 ps of even setup (deser, ss_cold) and 288 ps of odd hold (deser, ff).

15. Odd word one bit early
--------------------------

With the first crossing the odd word loaded half a period before the even word, so it held the bit
before each even bit, and the lane's compare allowed any odd offset up to seven bits. The odd word now
loads 625 ps after the even word, and the compare requires the odd stream to start exactly one bit after
the even one, which is the order that the logic reads.

16. Tap settling read with a stuck decision
-------------------------------------------

The model's tap settling run first held clk_e low, so that the even slicers would not kick back. The even
decision then stayed fixed and its tap offset the odd summer. At code 31 that tap is about 137 mV, more
than the 100 mV input, so the odd decision never flipped. The run now uses the trained tap code, or the
smallest code that moves the summer by at least 10 mV, and raises the input swing by the tap weight.

17. Slicer tables at the slow corner
------------------------------------

One 40-cycle ramp on one slicer cost about 15 CPU seconds, which made the trim and threshold tables
cost eleven minutes. The searched cases now run in parallel in one deck a pass, with eight-cycle ramps
over six narrowing passes, and the tables come from the ladder operating points and a polynomial through
three or five searched codes, about 225 CPU seconds in all. At ss the latch started between its rails at
threshold codes -64 and -32 and stayed there past the settling time, so the ramp was read as already
flipped. Each decision is now read just before the next clock edge.

18. Logic bench on Icarus
-------------------------

Icarus returned wrong counts from $countones on a variable-indexed packed element, so calibration failed
at its first code. Ones are now counted by explicit adders. The first bench also spent about 90 us of
callbacks a clk_div cycle on cocotb clocks, so the clocks are made in the harness, the decisions are
written four cycles at a time, and the PRBS function is written as plain XOR equations. When the bench
stopped the model to read status, the checker counted spurious errors, so the harness now continues the
same PRBS31 from the model's last 31 bits. The LMS also kept adapting while its state was stalled, and it
is now gated by the sequencer's progress signal.

19. Logic bench races
---------------------

When the stand-in trim took the slicer's sign, CAL ended about 0.5 us sooner and two logic cases failed,
although the logic was right. The tap case from code 31 took a trace point every 2 us, while the tap held
24 or more for only 1.35 us after its start, so its start was not seen. The tap cases now keep a trace
point at every write of the model, and the LMS needs at least four cycles a step, so every tap code is
seen. The CENTRE time-out fired 348.005 us after entry, but the bench read STATUS 32 ns after the lines
showed FAIL, while the host's copy of the status still lagged by a few cycles of each clock. Every case
that waits for FAIL now reads the status once the host's fail output is asserted, within 64 pclk cycles.

20. Front end limiting at the data level
----------------------------------------

With 700 ohm CTLE loads and a summer gain of 1.1, the summer output carried a data level of 314 mV at ss
with flat tops, and the full-drive main cursor was 13% below twice the half-drive one, most of it in the
summer, whose linear range of about 200 mV saw 600 mV pulses. The CTLE loads are now 420 ohm and the
summer's degeneration 2.5 kohm. The data level is then 111 mV at ss, with residual ISI of 38 mV and 3.0%
of compression, most of it now at the CTLE's input pair (scratch runs of the pulse response). Once the
signal was scaled, the full tap (150 mV at ss) exceeded the data level, and in the first-tap loop run each
half's decision held the other's, so the odd slicer never toggled. The tap DAC units are now half as wide,
the full tap is 74 mV, and the tap settles in 383 ps (dr3, ss).

21. Cost of the skew bench
--------------------------

A seed of the skew bench costs about 900 CPU seconds at tt (skew, tt) against 60. Reading the lane's
loads, about 2,000 MOSFETs, takes about 60 seconds, because with mismatch the kit gives every device its
own model card, and the read time grows with the square of the device count. Each of the eight codes then
takes about 100 seconds for 11 ns, and the converters' gate bias needs 10 ns from the operating point at
ss, so the run can't be shortened. Thirty seeds would cost seven CPU hours, so the bench is run by make
skew outside CI, and the skew row stays on the pending list.

A later profile put the read at about 12 seconds a seed and the deserialisers and dividers, kit cells,
at about 60% of the transient. They are now entered as their clock-pin capacitances from the kit's
Liberty, which gave the same skew as the full cells within 0.25 ps (tt and ss, nominal and one seed),
and the deck runs on KLU. The same profile showed the skew starting about 110 ps off and closing by about
half each period, so the 11 ns runs read it up to 0.7 ps before it settled, and the measurement now
checks that the skew moved at most 0.2 ps over its last period. At 16 ns a code two seeds at ss failed
that check, so each code runs 20 ns, and a seed costs about 500 CPU seconds (skew, ss and ff, commit
eb7df0d). Walking the codes in one transient left 3 to 16 ps of disturbance after each walk.

22. KLU at the fast corner
--------------------------

KLU factored the lane's equations about three times faster than ngspice's default solver. At ff an
operating point under KLU needed gmin stepping, which met an overflow in a poly resistor's body
expression (the squared voltage term of res_xhigh_po), and ngspice reported it as an error (model, ff).
The error was first put on the lane's front end, and the pulse runs and the lane transient went back to
the default solver. A later search found it in the pulse runs' deck alone, at the third CTLE code's
operating point after two transients, where source stepping avoids it. Under KLU the lane deck's
operating point converges by gmin stepping at tt and ff and directly at ss, so the lane deck is on KLU
again (note 10). The pulse runs stay on the default solver.

23. Model eye printed under the lane's name
-------------------------------------------

The lane bench printed the model's eye_width_ui before the transistor one, so the sign-off took the
smaller of the two as the lane's horizontal eye (lane, tt). In the lane bench the model's figures now
carry the prefix model_.

24. Planted faults against the model
------------------------------------

The first planted circuit fault for the model drew the CTLE's degeneration capacitor a hundred times too
large. With the first release's limiting chain it closed the model's eye at ss, but with the linear chain
of this release the model's eye width at ss stayed at 0.17 UI (model, ss, in the sign-off run's fault
copy), because the first tap takes the larger post-cursor. A second fault entered the summer's wire loads
as 15p. The model bench's tap settling run then found that the tap moved the summer by under a millivolt
and stopped, which the sign-off counts as a crash (model, ss, in a run of the patched copy). Both stay
in as listed misses, and a circuit fault that moves a row of the model is still open.

25. Tap settling normalised to itself
-------------------------------------

The model bench reads the tap's settling as the summer's step after a decision divided by the same step
at the end of a 1.2 ns window, so a tap of any speed reads as fully settled there, and a tap too slow to
move within the window stops the bench (summer_wire_load, model, ss). The step was then divided by
twice the tap weight from the tap's operating points. A healthy tap read 1.00 one UI after the deciding
edge and 0.96 to 0.99 at the window's end (ss, tap codes 8 and 16, a block run of the tap outside the
benches), the slow tap of the summer_wire_load fault read 0.17, and the fault was caught. At ss, 1.71 V
and -40 C the step at the window's end came to 1.63 times the tap's full step (lane-cold), so the block
run of the tap and the tap weights disagree there, and the change was withdrawn. The tap run drives the
summers from sources at 1.27 V while the weights are taken at the CTLE's output common mode, which is
one difference between them that has not been run apart. summer_wire_load stays a listed miss. A third
slip, the CTLE's load resistors drawn 24.3 um long in place of 2.43 um, closes the model's eye at ss
(-0.15 UI, model, ss, in a run of the patched copy) and is the planted fault that moves the model's row.

26. Code table runs cut too short
---------------------------------

The code table's runs were cut from 20 to 15 ns a code to save CPU time, after the last edges at tt, ss
and ff were found within 0.13 ps of those at 20 ns. At ss, 1.71 V and -40 C clk_o had then not settled
to the bench period at code 0, and the lane bench stopped in its block runs (lane-cold). The runs are
back at 20 ns a code, and lane-cold passes on commit fd14837.

27. A measurement loop without an end
--------------------------------------

The dr2 deck walks clk_div's edges with a loop of measures. If clk_div stopped inside a window, a
failed measure kept its old value and the loop never ended, so the run would have lasted until the
sign-off's time-out (found on the walked-sequence deck's copy of the loop with a clock that stops at
57 ns). Both loops now stop when a measure finds no later edge, and after a hundred periods.

28. Decks on two threads
------------------------

The decks that the lane script writes set no thread count, and ngspice's own start-up file leaves
OpenMP at two threads, so the code table's loaded run took 49 CPU seconds in 35 seconds of wall time.
Every deck that the script writes now starts its control section with one thread, as the hand-written
decks do.

29. Streams written once a session
----------------------------------

The layout script streamed the slicer, the summer and the core from one Magic session. Magic writes
each cell's definition into the first stream only, so the core's stream held the resistors' devices
without their implant layers, and the core's LVS read them as generic poly resistors (92 of them, where
the schematic has none). The checks now read the .mag files that the script saves with every
generated device, and the script streams only the core, for its plot.

30. Slicer ladder layout
------------------------

The first drawn ladders failed LVS twice. A riser of a filter capacitor lay on the column of a ladder
drop and shorted aux2 to thr0, so both capacitor plates now go straight up to their tracks through
via2 and via3. The drops stopped 0.03 um short of the resistor heads, which begin inside the unit, so
they now land 1 um into the head. DRC then found the unused gate pads of the leg inverters under the
minimum metal1 area (met1.6) and a well tap too close to the n-well's edge (diff/tap.10), and both
were grown. In the slicer, a tall ladder cell lifted the vdd rail far enough from the pfets to break
the latch-up rule (LU.3), so a well tap is drawn over them when that happens.

31. Pulse runs at ff on the extracted core
------------------------------------------

With the summer and slicer simulated from their extracted layouts, the pulse runs at ff crashed
ngspice at the third CTLE code's operating point after two transients: gmin stepping on the default
solver reported a pivot not found, and ngspice stopped with a segmentation fault (lane, ff). It is the
operating point of note 22. A run of that code alone converged. With gmin stepping left out, source
stepping ran all eight codes but warned of a singular matrix at a ladder node of an error slicer, which
the lane script counts as a failure. With 1e12 ohm from every node to ground (rshunt) the whole deck
converged by gmin stepping with no warning in one run, but the same deck crashed at the fourth code in
the lane bench and passed again when rerun alone, so the crash does not repeat from run to run. Each
CTLE code is now a run of its own from a fresh operating point, with the shunt kept.

32. Systematic offset of the drawn slicer
-----------------------------------------

The extracted slicer flipped at -8.4 mV at tt with no mismatch, against -1.7 mV for the schematic, so
the trained trims sat at code 5. Setting each coupling capacitor equal to its mirror in a copy of the
extracted netlist gave back the schematic's flip point, so the offset was all in the wiring. The
largest part came from the trim ladders' outputs, whose high impedance holds a kick for many cycles:
aux2 crossed the latch beside b2's cross track (2.0 fF) and the clock, and lay over x2's track. The
clock's crossing also ran beside inn's track. Both ladder outputs now come over the pfets and drop to
their gates at mirrored points, the x nets take both tracks over their trim pairs with risers of
equal length, the clock is fed under the bottom row, and a ground shield separates the input tracks
from the cross tracks. The extracted flip point is now -2.6 to -3.4 mV at tt, -3.3 mV at ss and
-1.6 mV at ff (a slicer offset deck outside the benches, on the layout of commit f0797b1). The rest
comes mainly from the input tracks, where inp couples 0.35 fF to x2 because the two x nets cross the
axis one above the other.

33. Trim range short of the combined offset
-------------------------------------------

Calibration trims the CTLE, summer and slicer offsets together, about 20 mV sigma at tt referred to
the slicer input (offset, tt, twenty samples on the schematic). The trim ladder (R of 258 k) moved
aux1 by 0.09 of its drive, about 1.45 mV a code, so the 6-bit trim spanned about +-46 mV and one
sample in twenty left a slicer with no split inside the range, which CAL reports as a failure. The
trim ladder is now at 0.6 of its old resistance (R of 155 k) and the aux1 divider was rebalanced
(42 k to vdd, 420 k to vss), so aux1 keeps aux2's 23 k and equals it within 0.1 mV at zero codes,
and the threshold's slope stays at 0.24. The trim spans -64.7 to +90.6 mV at tt on the extracted
slicer, with steps of 1.75 to 3.29 mV (model, tt, in a run of that change). The range is uneven
because the auxiliary pair's gain rises with its gate voltage.

34. Core skew read across two tests
-----------------------------------

The first core bench tested two flips in each run, and the second flip depended on the first test's
delay and on how long the input had been settled (a nominal falling flip at 65.4 ps after a recent
edge and 73.2 ps after a settled input), which gave up to 7.3 ps of skew over ten seeds at tt on the
schematic. Each run now tests one delay from a settled operating point, and the worst of ten seeds
read 2.03 ps (core, tt, schematic, commit fd6b840). On the extracted core at ss the slicer's later SR
output was still near half the supply 500 ps after the clock edge, where the bench read the decision,
so every search ended at a window's edge (core, ss, no mismatch). The decision is now read 700 ps
after the edge.

35. Offset search moved by an assumed step
------------------------------------------

The offset bench moved each trim by its reading divided by 1.5 mV a code, the schematic's step, while
the drawn slicer steps 1.75 to 3.3 mV a code, so the moves overshot and twelve of twenty samples ended
outside the narrowed window (offset, tt, CI run of commit 3be4916). The bench now searches each trim
code as the logic's calibration does, from the slicer's decisions at zero input: both range ends
first, so that a slicer with no split fails, then six halvings, then the flips at the two codes either
side of the split, of which the one nearer zero is the residual. It works for any step and for either
trim polarity, and the worst of twenty samples read 1.51 mV (offset, tt, commit 590a45d).

36. First decision after an operating point
-------------------------------------------

From the balanced operating point the SR latches of the offset bench sat at about 0.73 V, and the
first decision showed only 0.35 ns or more after the edge, so a read at 300 ps saw zeros at both range
ends and found no split. A nodeset did not hold a latch whose clock was high. Each latch output is now
held at zero by an initial condition for the operating point, and the decision is read 700 ps after
the measured edge. Under the sign-off command every operating point also needed gmin stepping, about
7 CPU s a run, while a copy run without its ngspice settings converged at once, so such copies are not
a guide to cost. The runs now go straight to gmin stepping with 1 Gohm shunts to ground, which takes a
run to 4 to 6 CPU s.

37. Control vectors named like nodes
------------------------------------

A control vector of the offset bench named like a node (code_de) was replaced by that node's voltage
after each transient, so the search never moved. Every vector of a search now has a name that no node
carries. Keeping every node saved also made each lookup in the control section grow from 0.3 to 2.3 s
a run, about 25 s a seed, so only the nodes that the search reads are saved.

38. Set pfets on the slicer's outputs
-------------------------------------

To advance the rising tap gate, the SR latch's set pfets and stack nfets were first moved onto the
StrongARM's outputs at their old widths (W=8 and W=6). That added about 15 fF to o1 and o2, and at ss
the later SR output went from 448 to 488 ps at 20 mV although a whole buffer stage had gone (core,
loop run, ss, extracted, scratch). The set pfets are now W=4, the stack nfets W=2 and the remaining
buffer W=1.5/1, which brought the later SR output to 420 ps at codes 0 and 2 (core, ss, commit
1052f3c). The latch was later withdrawn (note 45).

39. Tap lines over the summer output
------------------------------------

Inside the drawn summer the tap input lines ran over the line that joins the M6 drain to sumn, with
0.46 and 0.34 fF to sumn against almost nothing to sump, so each pair of tap edges kicked the output by
about 10 mV. Two grounded metal2 lines between the tap inputs and the drain lines brought the coupling
to 0.06 and 0.12 fF (summer, extracted, commit 1511fe1). The change was withdrawn with the latch of
note 38 (note 45).

40. Loop run's trial cursor under the full tap
----------------------------------------------

The loop run's trial set a 50 mV cursor, while at tap codes 8 and 31 the tap at the summer output (18
and 66 mV) exceeded the cursor's 30 mV there, so the decisions followed the taps, and the trial read a
tap of 0.86 mV at code 31. The trial cursor is now 0.3 V. The later-output measure also took the first
crossing after the edge with no bound, and printed 1,736 ps for a flip one bit late, so a decision
must now flip within 600 ps of its edge or the code fails.

41. Skew read with the other half's latch at its balanced point
---------------------------------------------------------------

A nodeset on the SR outputs of the core bench did not hold the latch whose clock was high, so the
operating point left it balanced (d_e at 0.54 V, tt, extracted, seed 1) and it resolved by accident
during a run. The tested half's tap pair then took a random state. A reworked search that set the
other half's decision from the data read a worst of 9.28 ps over ten seeds at tt where the old search
read 2.89 ps, and one seed moved from 9.01 to 3.50 ps when the tap pair was left unswitched in both
searches (core, tt, extracted, scratch runs on a branch that was not merged). The tap pair's state at
code 0 therefore moves the sampling instant by several ps under mismatch, through its gates' kick on
the summer output. The reworked search was not taken, and the core bench keeps its searches of one
delay a run until the kick is cancelled.

42. Second cut of the slicer's converters, not drawn
----------------------------------------------------

A resistive network that holds an aux gate at 1.35 V with 23 k at the gate draws at least
Vg(1.8 - Vg)/(1.8 Z), 14.7 uA a gate, and the first cut already sat on that floor (29.2 uA a slicer
at codes 0 with the SR latch set by a nodeset; an operating point with the clock low leaves the latch
at q = qb = 0.84 V, which adds 32.7 uA that no running lane draws). A ladder of 56 k units fed to each
gate through a series string drew 57 uA, because the ladder's output node carries current from vdd to
vss that never reaches the gate. The second cut splits each code's sign bit into its own resistor to
the gate and drives both aux gates in opposite directions through a ladder of the lower bits, so at
codes 0 every other leg sits on one rail and the network is a plain divider (29.1 uA). Its 158 equal
units of res_high_po (39 k, 38.5 um) gave trim steps within 10 to 15% of their mean at tt, ss and ff,
trim ends beyond +-85 mV and threshold ends beyond +-240 mV (slicer, schematic, scratch runs of the
bench's trim walk). Two faults were met on the way: ngspice ignores mult and m on res_high_po, so
parallel units must be separate instances, and leg inverters of 0.42 um skewed the step at the sign
transition to 0.21 of the mean, so the inverters are scaled 1, 2, 4 and 8 by bit weight. The array
needs about 6,300 um2 a slicer against about 1,340 um2 of res_xhigh_po units today, which would take
the core to about 0.057 mm2 in today's floorplan, and its ladders draw up to 75 uA at mixed codes
against 46 uA today, so it was not drawn, and the first cut stays in the lane.

43. Cancelled kick that did not move the loop time
--------------------------------------------------

A W=1 device from each tap input to the opposite summer output took the differential kick of the tap
edges at code 0 from about 10 mV to 0.4 mV at ss, yet codes 0 to 8 still read 621 to 632 ps against
575 ps (core, ss, commit c3ee9ec), and removing every femtofarad of tap_s wiring from the netlist left
code 8 at 627 ps. The error left near 600 ps lies outside the summer: the even slicer's next clock
edge moves the even summer by 1.4 to 2.4 mV before 600 ps, the loop run's reference value at 1200 ps
falls inside the next odd clock edge, and the SR latch's rising output takes about 290 ps from 10 to
90% at ss against 95 ps for the falling one, so at codes 8 and 31 the tap step is still moving at
600 ps. Less tap_s capacitance made the dip at code 31 deeper (0.458 to 0.423 V), because its depth is
set by the level where the tap gates cross. Only a smaller tap pair (W=1) made code 31 flip (scratch
runs on a branch that did not land).

44. Integer widths and via2 in the layout script
------------------------------------------------

The summer's device helper halves the width to place gate pads, and Tcl's integer division gave 0
for w=1, so the pads were drawn across the channel and DRC failed on metal1 area and holes while LVS
still passed. Widths must be passed as reals (1.0), and the summer's w=1 dummies of the tap DAC
still pass an integer. A via2 drawn at its 0.2 um cut connected in Magic's
own extraction but carried no cut in the GDS, so LVS saw tap_s in pieces. Magic needs the 0.28 um
contact area and cuts the via from it.

45. Latch set from the StrongARM's outputs, withdrawn
-----------------------------------------------------

With the SR latch's set pfets and stack nfets gated from o1 and o2 (note 38) and the summer's
cancelling devices (note 43), the whole sign-off run of commit c3ee9ec stopped in the lane and model
benches at ss, where the slicer search did not converge for threshold code 63 searched upward, and the
drawn core's worst skew over ten seeds rose from 2.89 to 7.19 ps at tt (core, tt). The set pfets hang on
o with a drain at the held decision, so each decision loads the next one's regeneration nodes
unequally, which acts as hysteresis: a slicer with hysteresis h flips h/S late on both a rising and a
falling sweep, so unlike an offset it is not cancelled in the mean of the two. The latch, the summer and
the core's layout are back to the circuits of commit fc5d868, and the loop's three attempts are kept in
the pending list. A make-before-break drive must leave o free of the held decision, for example by
a separate small set stage from o that drives only the tap gate's rising edge.

46. Second-cut converters drawn into the slicer
-----------------------------------------------

The converters of note 42 were drawn as four R-2R ladders of res_high_po units (38.5 um each) under
two MIM capacitors, with their leg inverters copied in parallel for the larger bits, a split channel
of metal2 tracks below the slicer and the strings above its vdd rail beside the summer, which kept the
core at 48,880 um2 against 50,000 (dcore.toml, pex). Three faults were met on the way. The upper
channel's tracks were drawn before the script had set their base height, so they landed on the lower
tracks and LVS joined the ladders' nets. A via that drops from the gap between two strings sat 0.13 um
from its neighbour's drop, below the metal1 spacing, and DRC failed until the drop moved by half the
extra gap (column + 0.515 um). The copied inverters' gate pads missed the local interconnect's minimum
area where no via pad lands on them, so each copy carries its own pad. With the ladders in res_high_po
the drawn trim steps lie within 25% of their mean at tt, ss and ff (slicer, tt, ss and ff, runs of the bench on commit 4007ba5 with note 48's start).

47. Every extracted finger simulated as a device of its own
-----------------------------------------------------------

Magic extracts each finger of a drawn transistor as its own instance, so the extracted slicer holds
124 transistors, 70 of them copies of the converters' leg inverters, where the schematic holds one
instance a device with its multiplier. ngspice evaluates every instance at every time point, and one
slicer search pass on the extracted core took 72 CPU s at tt (scratch run of the model bench's search
on commit bbdf8f8) against 100 s with the first-cut converters. Fingers with the same four nets and
the same parameters carry the same current, so the lane script now merges them into one instance with
m equal to their count (benches/parallel.py, 171 fingers in the extracted cells) whenever the header
draws no mismatch, which took the same pass to 29.6 CPU s with flip times within 1 to 4 ps of the
unmerged run. Removing the extracted capacitances instead saved only 13%. A mismatch run draws a value
for each finger, and the offset and core benches, which sign-off runs with mismatch, simulate the
netlist whole.

48. Slicer search that began from the held decision
---------------------------------------------------

At ff the slicer bench stopped with no flip found in four of its eight fine trim searches, each 4 mV
wide about the point that its coarse search had found (slicer, ff, commit 4007ba5). The slicer holds
about 3.6 mV of hysteresis at ff (2.97 mV at tt), and each run starts from an operating point with the
SR latch balanced, so when the fine ramp began 2.5 mV below the rising flip the first decision could
resolve high and hold there, and q never rose. Every search now shows its first clock edge an input
20 mV beyond the ramp's start, so it begins from the decision that it moves away from. The figures at
tt and ss did not move, and at ff every search found its flip (slicer, tt, ss and ff).

49. Singular matrix on the way to the lane's operating point
------------------------------------------------------------

The whole sign-off run of commit 5d9e957 stopped the lane at tt after its transient had run to the
end, because the lane script read a singular-matrix warning in the log as a failure. At the operating
point the converters idle with clk_e and clk_o both at about 1.64 V (the self-biased state of R4.2 in
the design review), so all four slicers evaluate a balanced input there, a metastable point whose
Jacobian can be singular. That run's operating point needed gmin stepping, met a singular matrix at
the even data slicer's buffer (b1) and was then found by true gmin stepping; runs of the same deck
here (two operating points, a short transient and the whole transient, 534 s) found it with no stepping
at all, one of them leaving the odd data slicer metastable and the other three decided. A nodeset on the slicers' regeneration nodes did not help: once released, gmin stepping took
all four to the balanced point. The script now counts a singular matrix as a failure only when no gmin
or source stepping completed after it, and every error line still fails (known-answer tests in
test_blocks). The CI run of commit 4e739ab met the same singular matrix at the lane's operating point at tt and
ran on (0 errors in 128 bits). Converters that idle at a rail remove the metastable operating point.

50. Core flip search paid for runs that decided nothing new
-----------------------------------------------------------

Each of the core bench's 44 runs a seed solved its own operating point and ran 1.025 ns. At tt a run
took about 2.5 CPU s for the operating point and 3.7 s for 74 time points, 52 of them before the clock
edge or after the decision, and at ff every operating point needed gmin stepping after a failed direct
attempt (4.2 of 7.3 s). A seed took about 300, 236 and 479 CPU s at tt, ss and ff. The search now reads
the StrongARM's differential output every 10 ps, stops each run once the decision is made, and
interpolates the flip between an early and a late run at most 4 ps apart, in 11 to 14 runs a seed:
47 to 65, 51.5 and 114 CPU s a seed at tt, ss and ff (scratch copies of the sample decks, commit
db93807), with every flip within 0.14 ps of the halving search at tt and ff. Four traps were met on
the way. A shorter stop time moves ngspice's time grid by about 2 ps, so a run is cut by a stop
condition instead. KLU settled the other half's latch in another state at the operating point. One
slicer's slope does not carry over to the other slicer. `delete all` drops the saves with the stops,
so they are given again after each run. At ss the halving search counted a slowly rising SR output at
1.0 ns as not taken, so its rising flips sat about 0.65 ps early and its falling flips as much late;
the instants, and so the skew, agree within 0.04 ps. Skipping the direct operating-point attempt
(`option noopiter`) gave the same flips at ff in 69 s but moved the operating point at tt and ss.

51. Converter bias resistor that loaded the interpolator
--------------------------------------------------------

The first converters biased around each input stage's own inversion (0.2 pF coupling, 11 kohm bias,
commit 29bd627) settled within 8.4 ns and rested at a rail, but the bias resistor appears at the gate
divided by the stage's gain, about 2 kohm, and through the coupling capacitor it loaded each
interpolator output. The swing at code 0 fell from 814 to 679 mVpp, the converters' mismatch gave
3.4 ps sigma at tt (scratch, code 0, ten seeds) and skew seed 1 read 8.16 ps. Halving the capacitor and
doubling the resistor (0.1 pF, 22 kohm, commit 2a8cfe5) kept the same time constant and gave 811 mVpp,
2.5 ps sigma and 5.37 ps. Longer input-stage channels (L=0.3, or 0.25 on the pfet) doubled the drive
mismatch's effect on the edge and added about 100 ps of delay, and a second stage twice as wide gained
4% for 0.17 mA, so neither was taken.

52. Block-run shortcuts that moved the trained codes
----------------------------------------------------

With converters that settle in 8.3 ns the code table runs 12 ns a code and its loaded run 7 ns, which
saved 144, 168 and 200 CPU s at tt, ss and ff with the same trained codes and table edges within
0.18 ps. Four further shortcuts moved a figure and were not taken (scratch runs on commit 4d5da87).
Five slicer search passes in place of six moved the tap code by one at ss and ff and the threshold
code at ss. A 40 ps largest step in the pulse runs saved 40 s but moved the trained tap and threshold
codes at tt and ss and the contour height by 2 to 4 mV. The interpolator codes stepped in one transient
left edges 1.2 to 2.0 ps off the runs from each code's own operating point, and codes 24, 40 and 56 had
not settled within 4 ns. A 20 ps largest step in the code table moved edges by 0.9 to 2.65 ps.

53. Divider nodes left floating by a stopped clock
--------------------------------------------------

The clocked-inverter divider of commit 3a18711 held every stage dynamically in one clock phase, so
clk_div came from a slave that floats while clk is low and ld from a latch that floats while clk is
high. A floating clk_div that leaks through its buffer's trip point would give the logic edges with no
clock behind them. Commit d2bd401 makes the count0 flop and the ld latch static, each with an inverter
and feedback that conducts only while its stage is shut (14 devices). The same commit kept every
dynamic node of the deserialisers too (44 devices each, ten of them on clkb), which took a deck of four
deserialisers and two dividers from 50 to 77 to 94 CPU s for 20 ns at tt (scratch). A stopped clock
sets the logic's clock cause and the words are then ignored, so the deserialisers' keepers were left
out. A scratch deck that stops the clock for 20 ns at either level in each divider phase held clk_div,
ld and the words within 10 mV with the keepers at ss (125 C) and ff (-40 C), and without any keeper
at ss, so that deck does not show the leak within 20 ns.

54. Skew bench that could not reach 60 CPU seconds a seed
---------------------------------------------------------

Eight codes of 20 ns, each from its own operating point, cost about 525 CPU s a seed even on converters
that settle in 8.3 ns. The codes are now walked in one transient from one operating point, one unit
line every eighth of a period, with code 0 held 10.5 ns and every later code 10.16 ns, which left each
code's skew within 0.12 ps of the 20 ns bench at tt (nominal and seed 1) for about 250 CPU s a seed.
The deck runs at about 3.2 CPU s a simulated ns, half of it in the four extracted slicers, and needs
about 50 ns at the least, so 60 s a seed is out of reach with this deck. Device bypass saved 21% but
moved seed 1 by up to 0.36 ps, behavioural bench clocks without breakpoints saved as much but left
the edges moving 0.3 to 0.85 ps a period at ss, and a 40 ps largest step moved the skew by 0.8 ps, so
none of them was kept. At ff three of ten seeds still moved 0.33 to 0.48 ps a period at codes 24, 40 and
56 after 10.16 ns (skew, ff, commit 475cd49), so the bench fails there until those codes are held
longer or the converters settle faster with mismatch.

55. Load delay that followed the divider's state
------------------------------------------------

With the project's own deserialisers and divider the lane at tt stopped in its code table: the load
delay moved 0.34 ps in the last period of the 7 ns loaded run (lane, tt, scratch run on commit
14c2cf5). A 20 ns run showed why: once settled, the delay repeats every four periods (16.46, 16.30,
16.53 and 16.61 ps at tt), because a clocked-inverter stage loads the clock through gates whose
Miller charge follows the stored bits, so the last two periods never agree. The delay is now the mean
over one clk_div cycle, and each of the last two delays must lie within 0.25 ps of the one a cycle
before, which the 20 ns run met from 10.6 ns, so the loaded run lasts 15 ns. The first run of that
change stopped again because the bare code 0 ran 12 ns and had fewer edges than the loaded run to pair
with, so the bare code 0 now runs as long as the loaded one (CI run of commit 2935677: load delay
16.52 ps at tt, settled from 10.6 ns).

56. Interpolator pairs that floated at their threshold
------------------------------------------------------

After a code step the clock phase kept moving for tens of nanoseconds, which left three skew seeds at
ff unsettled after 10 ns a code. In each interpolator unit the common source of a pair that its unit
line or sign line had left was floating. The pair's own devices charged it from the outputs at each
clock peak until they sat at their threshold, about 1.2 V, and the last of that charge comes through
subthreshold current, so the node rose like the logarithm of time (0.95 to 1.03 V over the 10 ns
after a step at ff). The edges moved with it, about 0.3 ps a period 10 ns after the step, and the
step that a code added depended on how long it had been held (46.8 against 45.7 degrees for code 8
at ff, seed 2, with and without the fix). Each pair source now has a keeper to the supply (W=0.42,
L=8, about 1.5 uA, which the unit's tail supplies while the pair is in use) and a minimum PMOS that
parks it at the supply while its unit is away, so an idle pair is off. A code's edges then moved
under 0.03 ps a period from the second period after a step (scratch runs at ff, seed 2, and at tt
without mismatch, with the slicers as capacitors).

57. Skew bench with jumps that unsettled the converters
-------------------------------------------------------

The skew bench now moves the eight unit lines of each code step together, which leaves a period free
of walking steps. The jump still upsets the converters: the newly used pair sources discharge from
the supply, the interpolator's common mode rises for about 100 ps, C1 takes the step into the
converters' inputs, and their bias loops need several periods to recover. At ss with mismatch the
skew moved under 0.2 ps a period only from the fifth edge after a jump. A converter bias resistor of
7.5 k, in place of 22 k, settled within three periods, but its feedback current flattens the input's
slope at the trip point, and seed 1 at ss read 22.5 ps (16.2 ps at 11 k) against 11.8 ps at 22 k
(skew, ss, scratch runs), so the resistor stays at 22 k. Each code is held six periods and an eighth
after code 0's 10.2 ns, 63.8 ns a seed, about 180 to 195 CPU s at ss on a loaded machine.

58. Model eye below the lane's
------------------------------

The model superposed pulses taken at full drive. A lone bit there swings the chain from rest to twice
its main cursor, so each pulse carried the compression of its own excursion, and the model's eye read
9.4, 8.2 and 19.4% below the lane's at tt, ss and ff (CI run of commit 335b03e). A DC sweep of the
chain stays within 0.4% of its small-signal line up to 220 mV at tt, because the CTLE's degeneration
is not bypassed at DC, so it can't show the compression. A pulse run at half drive at the first CTLE
code now gives the limit L of a curve L tanh(u / L) through both main cursors, and the model
superposes the pulses of the linear chain, passes the sum through the curve and adds the tap after
it. That left 16.3% at ff, where the core's latches resolve after the pulse run's launch and kick the
summer by 13.6 mV before the pulse reaches the pads, which the model read as a pre-cursor. Each
summer pulse now starts one UI before the pads' pulse arrives. The errors are then 6.0, 3.2 and 3.8%
in height and 0.9, 1.3 and 0.9% in width (lane, tt, ss and ff, commit 9f3b6a4).

59. Logic bench on Verilator
----------------------------

Verilator rejected the harness: the line monitor's counters were driven from two blocks, and the
PRBS7 bits of rx_prbs_gen fed their own vector, which Verilator takes for a combinational loop. The
counters now have one block with an asynchronous clear, and the first six PRBS7 bits have their own
net. Yosys proves the generator equivalent to the old one, and the Icarus records are unchanged. The
six time-out cases then failed because Verilator refuses a forced write through VPI to a net not
marked forceable, and cocotb logged nothing. tb/forceable.vlt marks the two sequencer nets (logic,
commit 9fcfc78).

60. clk_div logic too deep for 200 MHz
--------------------------------------

The stock flow routed rx_ctrl with no violation, but the slow corner reads -10.13 ns of setup slack
(flow, commit e500ea0). Every clk_div module checks, votes and decides on a whole byte within one
cycle, with popcounts, adders and wide compares in series, so the worst path, from the PRBS31
generator through the checker's expected bits and popcount to the sequencer's first-check compare,
takes about 15 ns at ss_100C_1v60 and 4.7 ns even at ff_n40C_1v95. The fix is a pipeline register
between the checker and the sequencer, the votes and counts computed in the input-register stage,
split counters and time-outs, and registered outputs, after which the logic bench and the model's
training have to be rerun. It is not made yet.

61. Tap loop bench that cancelled with a compressed gain
--------------------------------------------------------

On the extracted core the dr3 bench prints no flip at tt and ss, and at tt, 1.71 V, -40 C and ss,
1.71 V, 125 C with resistors and capacitors low (dr3, commit 085b625). The bench cancels the tap with
the summer's gain read at 0.18 V, where the summer compresses, so the cancel comes out 14 mV too
large and the slicers see +3 and -19 mV where 11 mV either way is meant (scratch run at tt), and even
then it puts 11 mV rather than the budget's 20 mV into the slicer, so the odd decision is wrong and
the measured edge never flips. The fix is a gain read at the bench's own level and 20 mV into the
slicer. It is not made yet, because it changes the bench's figures at tt and ss, and the bench is
listed in signoff/pending (dr3_bench).

62. Converters starved at low supply and cold
---------------------------------------------

The sign-off held the skew row at its three corners only. At 1.71 V and -40 C the converters' first
stages have standard-Vt devices whose thresholds nearly fill the supply, so an input stage at rest
drew 49 uA at ss against 485 uA at tt, and its weak pull-up turned Vt mismatch straight into delay.
The skew bench read -22.55 ps at ss, 15.29 ps at tt and 14.05 ps at ff there, and three ss seeds never
settled (skew_cold, commit 9feb8a9). Linear sensitivities of the skew to each device's threshold, with
the kit's mismatch (whose nfet_01v8 term grows by about 1.4 at L=0.15), put 7.1 ps of even/odd sigma
on the converters at ss, 1.71 V, -40 C, most of it on MP1b. A delayed copy of each interpolator
output showed that a converter takes 70% of its edge from its b side, so single-ended phase errors of
the interpolator and ckbuf reach the skew too, and they made the spread over codes.

An lvt pfet of 12/0.35 in the first stages took the cold figures to 6.4 to 8.7 ps (scratch runs with
the slicers as capacitors, ten seeds, eight codes), but left 9.1 ps at ff and made MN2b the largest
term at ss. A cross-coupled pair as strong as the second stage balanced the two sides' weights (0.46
and 0.57 at ff) but its own mismatch gave 13.2 ps at ss. The landed converter has the lvt pfet, a
first-stage nfet of 4/0.2, second stages of 5.3/0.2 and 10/0.15 and a pair of 2/4.8. Its bias
settles in 9.4 ns at ss, 1.71 V, -40 C against 8.3 ns (c2c_idle, scratch), because the larger gates
load C1. A 16.5 kohm bias resistor settled in 8.2 ns but raised ff from 7.6 to 9.7 ps (scratch), so the
resistor stays at 22 kohm and the cold review holds each code two periods longer. The converters
alone now give 1.33, 1.77 and 1.10 ps of even/odd rms at tt, ss and ff and 1.98 ps at ss, 1.71 V,
-40 C (ten seeds, code 0, scratch), against 2.37, 2.80, 1.90 and 5.88 ps before, and they draw about
0.33 mA more each at tt. The slower settling also shows in the model's code table, whose loaded run
now settles its load delay in 13.1, 13.3 and 11.7 ns of its 15 ns at tt, ss and ff, against 10.6, 7.0
and 9.2 ns (model, CI runs of commits 1cf437f and 669d904).
