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

The whole transistor lane costs about 1,400 CPU seconds at tt (lane, tt), against a budget of about one
CPU second a bit, or 400 seconds. The deck holds about 1,800 transistors and 10,000 circuit equations,
and model evaluation takes three quarters of the time. The standard-cell deserialisers and dividers are
1,200 of those transistors. A maximum time step of 40 ps in the lane transient (the error control sets
the step at the edges) halved the cost from the first run. The miss is listed in signoff/pending. Leaner
deserialisers in custom dynamic flip-flops, with their own review, are the next step. The fast corner is
the slowest to simulate, about 1,800 CPU seconds (lane, ff), and it overran the bench's first time-out of
30 minutes in a whole sign-off run, so the lane bench now has 90 minutes.

11. Even/odd skew with mismatch
-------------------------------

Six mismatch samples of the clock path at code 8, run outside the project benches, gave skews of +10.4,
-23.8, -1.7, +8.3, 0.0 and +4.9 ps, about 11.5 ps sigma against a budget of 3 ps. The interpolator's
own duty error does not reach the skew, because the AC coupling removes it. The converter's second stage,
a plain inverter whose trip point sets the duty, gives most of it (-19 ps of -22 ps in one sample).
AC coupling and self-biasing that stage as well, and removing the cross-coupled pair, did not help. The
fix is still open: larger converter devices or the clk_o trim of the plan, set during CENTRE. The skew
bench that will judge it is not built yet.

12. Error slicer threshold range
--------------------------------

The threshold moves one gate of the auxiliary pair by up to 0.45 V, so by the square law the range is
about three times larger upwards than downwards, and at ss it reaches only -135 mV (slicer, ss). A
complementary ladder on the other gate, so that each gate moves half as far, is the planned fix.
