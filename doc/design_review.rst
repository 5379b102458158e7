.. ============================================================================
.. design_review.rst   review findings and the runs that cover them
.. ============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below came with a failing case that was worked step by step at
the worst corner. The table gives the failing case, its severity, the fix, the
test or run that covers it and the release that brings that test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Release
   * - DR1
     - The code trained on a model of channel, CTLE and summer alone samples the transistor lane up to
       0.5 UI from its eye centre at ss, because the clock path delay moves by 0.3 ns from tt to ss.
     - high
     - The lane script measures, at each corner, the sampling instant of each slicer against the bench
       clock for every interpolator code and the latency from the pads to the summer output, and the
       model picks the code on that table.
     - ``lane`` prints ``instant_table_ps``, ``instant_lane_ps`` and ``instant_eye_ps`` for the chosen
       code at every corner. At tt they are 342, 345 and 356 ps after the I clock (lane, tt).
     - 1
   * - DR2
     - A binary interpolator bus passes through codes half a period away while its bits settle, so
       clk_div gets a short cycle under the sequencer.
     - high
     - Sixteen unit lines and two sign lines, in a code map where one line changes per step and a sign
       flips only while its pair carries no current.
     - ``tests/test_codes.py`` on the code map, and the ``dr2`` transistor run through 7 to 8, 15 to 16,
       31 to 32 and 63 to 0 both ways at eight clock phases (tt, ss, ff: no runt, periods 4975 to
       5009 ps). A line monitor in every ``logic`` case fails the case when more than one of the
       18 lines changes at a clk_div edge, or a sign changes while its pair holds a unit.
     - 1 (logic 2)
   * - DR3
     - Budgeted with the typical time constant and the first SR output, the first-tap loop takes
       770 ps at ss against a 625 ps UI.
     - high
     - The loop is budgeted at ss against the later SR output, with a summer time constant of at most
       50 ps at ss and settling to 95%.
     - ``dr3`` decision-core run prints ``tap_settle_ps``, at most 575 ps at ss: 296 ps (tt), 383 ps
       (ss), 226 ps (ff). The ``core`` bench's loop run at the trained tap code 3 took 374, 884 and
       284 ps at tt, ss and ff (schematic, no mismatch, commit cebdd5a), which ``signoff/pending``
       lists with its cause not yet settled.
     - 1
   * - DR4
     - Two DC-coupled clock converters give about 19 ps sigma of even/odd skew, and one divider on
       clk_e alone adds a systematic skew.
     - high
     - The converters are AC-coupled into self-biased inverters, and clk_o carries a second divider as
       an equal dummy load.
     - ``skew`` bench, ten seeds at tt, ss and ff, eight codes.
     - 2
   * - DR5
     - With the CTLE output zeroed in cal mode its own offset, 6 to 20 mV sigma, escapes the trims.
     - medium
     - Cal mode opens series switches at the CTLE gates and ties both gates to the input common mode,
       and the trim range covers the combined sigma.
     - ``offset`` bench from the CTLE input, 20 seeds, pre-trim sigma and worst trimmed offset. On the
       schematic the worst trimmed offset was 4.00 mV with 20.1 mV sigma before trim (offset, tt,
       commit e3ca617), and one seed left a slicer beyond the trim range, which was then widened. On
       the extracted core every slicer of twenty seeds found its split, and the worst trimmed offset
       was 1.51 mV with 12.7 mV sigma before trim (offset, tt, commit 590a45d).
     - 2 (bench 3)
   * - DR6
     - A checker that seeds itself from an all-zero stream sees a dead data path as error-free.
     - medium
     - The checker rejects an all-zero seed and needs a quarter of ones in every 2048-bit window, and
       no lock counts as errors.
     - ``logic`` cases ``dr6_stuck_zero``, ``dr6_stuck_one`` and ``dr6_reset_generator``, each ending in
       FAIL with the lock cause.
     - 2
   * - DR7
     - With clk_div stopped no time-out expires and the register port does not answer.
     - medium
     - Register port, reset synchronisers and a watchdog on the host clock pclk.
     - ``logic`` case ``reset`` (no unknown output with clk_div held still), and
       ``dr7_clock_stopped`` at 100 and 12.5 MHz pclk (cause read within 69 and 72 pclk cycles).
     - 2
   * - DR8
     - A width read at 0 V leaves out the trimmed offset, the noise and the centring error.
     - medium
     - The model reads the width on the 1e-12 contour of its statistical eye and deducts the larger
       of half a step and the measured centring error.
     - ``tests/test_stateye.py`` on a triangular eye with Gaussian noise and on a code table with known
       INL.
     - 2
   * - R2.1
     - Training starts when reset is released, before the host has written the CTLE code or the
       neighbour sends PRBS. A channel that needs code 6 trains at the reset value 0 and fails, and a
       retry through reset fails the same way.
     - high
     - The sequencer waits in an IDLE state after reset and leaves it only when the host writes the
       start bit, after setting the CTLE code. The bench writes both straight after reset, and the
       training time still counts from reset.
     - ``logic`` cases ``r21_late_start`` (code and start written 300 us after reset, READY 507 us after
       reset) and ``idle_hold`` (a start before the code is ignored, and IDLE holds 2 ms with no cause).
     - 2

2. Findings on release 1
------------------------

The first release was read as netlists, benches and waveforms, and the plan for
the later releases was read again, hunting failures at limits, errors and mode
changes. Its findings are given in the following table in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Release
   * - R3.1
     - The summer output carries a data level near 220 mV at tt and 370 mV at ss with flat tops, while
       the error slicer's threshold reaches only -135 mV at ss. The threshold saturates under the LMS,
       the error slicer always agrees with the data and the tap wanders.
     - high
     - The data level lies inside the threshold range with 25% to spare at every corner, with the CTLE
       and summer linear there.
     - ``model`` prints ``data_level_mv`` and ``threshold_range_mv`` at each corner (79 and 252 mV at tt,
       110 and 298 mV at ss, 59 and 224 mV at ff), ``slicer`` prints both ends of the threshold (+242.5
       and -244.5 mV at ss), and the ``logic`` cases ``r31_tap_from_zero`` and ``r31_tap_from_top``
       converge the tap from both ends with the data level at 80% of the range.
     - 2
   * - R3.2
     - Six mismatch samples of the clock path gave about 11.5 ps sigma of even/odd skew, so the worst
       of ten seeds at three corners is near 25 ps.
     - high
     - Converter device area where the slope is lowest, for 3 ps sigma.
     - ``skew`` gives a worst of 2.96, 3.77 and 3.42 ps over ten mismatch seeds at tt, ss and ff
       (review/skew.toml, commits f7dabb6 and eb7df0d). A seed costs about 500 CPU seconds, so the
       thirty seeds run outside CI (``make skew``) and the row is on the pending list.
     - 2
   * - R3.3
     - The lane simulated two clk_div cycles a word, 197 ns to compare 80 ns of bits, at 1,400 CPU
       seconds against 400.
     - medium
     - One word a clk_div cycle, and the transient stops once the compared words are out.
     - ``lane`` prints the CPU seconds of each stage at each corner (transistor deck 844, 703 and
       1,377 s at tt, ss and ff on KLU, CI run of fd14837), against 400, so the miss is on the
       pending list.
     - 2
   * - R3.4
     - The leaf schematics were grids of labels written by a program.
     - medium
     - The schematics are hand-edited sources, and the generator's checks are tests on the netlists.
     - ``tests/test_netlists.py``.
     - 2
   * - R3.5
     - A jump of several interpolator codes, or a unit and a sign line moving together, passes through a
       phase half a period away, so the divider slips.
     - high
     - The register holds a target, and the logic walks the lines one step every two clk_div cycles,
       the shorter way, with the unit line first and the sign a step later.
     - A monitor in every ``logic`` case, with no violation in 25 cases, and ``dr2_walk``
       (``make dr2-walk``), in which rx_walker under Icarus moves the lines on the simulated clk_div
       through 63 to 20 and 8 to 16. Of its 66 periods, the 29 that hold a unit step are longer than 5 ns
       by that step (15.6 to 21.5 ps at tt, 16.7 to 20.9 ps at ss, 13.3 to 25.2 ps at ff), and the others
       lie within 0.5 ps of 5 ns, so no period shows a runt or a slip. The shortest high and low times
       are 2474 and 2525 ps (tt), 2460 and 2538 ps (ss) and 2487 and 2512 ps (ff) (dr2_walk, commit
       ad96444). The run costs 555 to 672 CPU seconds a corner, so it is kept out of CI.
     - 2
   * - R3.6
     - A time-out in READY fails a healthy link after training, and one in IDLE contradicts R2.1.
     - high
     - Time-outs on CAL to ADAPT and on READY's first check only, and 1 ms on training from the start
       bit.
     - ``logic`` cases ``r36_ready_hold`` and ``idle_hold``, which hold READY and IDLE for 2 ms with no
       cause.
     - 2
   * - R3.7
     - The eye scan moves the data slicers, so the checker loses lock and fails the link.
     - high
     - In scan mode the checker's generator runs free from its last good state with its count frozen.
     - A ``logic`` case that scans from READY and returns to READY.
     - 4
   * - R3.8
     - The core's skew bench reads a slicer's offset as skew.
     - medium
     - Each half's instant is the mean of a rising-edge and a falling-edge sweep.
     - ``core`` with 20 mV planted on one data slicer (``tests/test_core.py``, a patched copy of the
       core's schematic, tt, no mismatch, commit fd6b840): 0.31 ps against 0.00 ps unpatched, within the 1 ps that the
       test allows.
     - 3
   * - R3.9
     - A pclk sampler of clk_div aliases whenever pclk divides 200 MHz.
     - medium
     - A request and echo heartbeat between the domains.
     - ``logic`` cases ``r39_pclk_50``, ``r39_pclk_25``, ``r39_pclk_12m5``, ``r39_pclk_100_ppm`` and
       ``r36_ready_hold`` (100 MHz) hold READY with no cause, and ``dr7_clock_stopped`` still trips.
     - 2
   * - R3.10
     - At ss, 1.71 V and -40 C the load enable's edges fall on clk_o's sampling edges, so the odd
       deserialisers never load.
     - high
     - The load enable crosses into the clk_o domain with margin at every delay.
     - ``deser`` prints the load enable's setup and hold margins in both domains, at least 288 ps at tt,
       ss, ff and the cold slow point, and ``make lane-cold`` runs the lane at that point (0 errors in
       128 bits, both streams in order).
     - 2
   * - R3.11
     - At ss, 1.71 V and -40 C the code table runs backwards near the quadrant edges.
     - high
     - The interpolator's input edges are kept slow against the 312 ps phase spacing.
     - The code table printed by ``model`` and ``lane`` at each corner (DNL 0.20, 0.13 and 0.37 steps at
       tt, ss and ff, smallest step 12.4 ps at ff), and ``make lane-cold`` (12.3 to 22.4 ps, DNL 0.37
       step). The cause found was the
       converters' delay following the interpolator's amplitude, and the clock buffer was changed.
     - 2
   * - R4.1
     - The SR latch clears its falling output before the other rises, so both tap gates of the other
       half's summer are low for about 60 ps, tap_s collapses, and the tap overshoots after a changed
       bit and lags after a small one at ss.
     - high
     - Not fixed yet. Setting q and qb straight from the StrongARM's outputs, shielded tap lines, a
       slimmer tap_s, devices that cancel the tap gates' feedthrough and a smaller tap pair were tried,
       and none met the loop, while the latch set from o added hysteresis to the slicer, so none of them
       is in the circuits. No bleed holds tap_s.
     - ``core`` loop run on the extracted second-cut core at ss, 20 mV in, tap codes 0, 2, 8 and 31,
       under a goal of 575 ps in ``signoff/dcore.toml``: 641.6, 641.6 and 625.3 ps at codes 0,
       2 and 8, no flip at code 31, later SR output 452.6, 452.1 and 488.2 ps, lowest tap_s 1.22,
       0.86, 0.70 and 0.36 V (core, ss, CI run of commit 4e739ab). It is not met, and the three
       attempts are listed in ``signoff/pending``.
     - 3
   * - R4.2
     - Each converter's gates were biased from its own output around an odd number of inversions, so
       with the bench clocks held both converters ran rail to rail by themselves and clk_div kept
       running.
     - medium
     - Each input stage is biased around its own inversion (22 kohm of res_high_po from its output to
       its gate, 0.1 pF coupling), so no loop holds an odd number of inversions, and the bias settles
       within 8.3 ns at every corner. A cross-coupled pair between the two halves' second stages holds
       the last state when the clocks stop (R5.5).
     - ``make clock-idle`` (``review/idle.toml``) holds the bench clocks high and low and stops them on
       both plateaus: clk_e and clk_o rest at a rail after 20 ns at tt, ss, ff and ss, 1.71 V, -40 C,
       and settle to 0.3 ps in 6.84, 8.22, 5.47 and 8.29 ns (c2c_idle, commit 2a8cfe5, about 55 CPU s
       a corner). The logic cases ``dr7_clock_stopped`` and ``dr7_clock_stopped_slow_host`` stop
       clk_div and end with the clock cause alone.
     - 3
   * - R4.3
     - The offset bench moved each trim by an assumed 1.5 mV a code while the drawn slicer steps 1.75 to
       3.3 mV, so twelve of twenty samples ended outside the narrowed window.
     - medium
     - The bench searches each trim code from the slicer's decisions at zero input, as the logic's
       calibration does, and reads the residual at the found code. The second-cut converters (failure
       notes 42 and 46) drive both aux gates through R-2R ladders of res_high_po, so the trim steps
       evenly over the whole range.
     - ``offset``, twenty seeds on the extracted second-cut core: every slicer found its split, worst
       residual 1.50 mV, offset sigma 19.8 mV (offset, tt, commit 4007ba5). The slicer bench on the
       extracted slicer prints the smallest and largest trim step, 3.13 and 3.45 mV at tt, 2.51 and
       2.87 mV at ss and 3.60 and 4.07 mV at ff, each within 10% of the corner's mean, and the
       threshold ends, +293 and -298 mV, +238.5 and -241.5 mV and +351.5 and -358.5 mV (slicer, tt,
       ss and ff, commit 021da44).
     - 3
   * - R4.4
     - The model superposed pulses taken at one amplitude while the CTLE and summer compress, so its
       eye read 19.4% below the lane's at ff (CI run of commit 335b03e).
     - medium
     - A half-drive pulse run at the first CTLE code gives the limit of a static curve L tanh(u / L),
       which the model applies after superposing and before adding the tap, in its waves and its
       statistical eye. The summer pulses start one UI before the pads' pulse arrives (failure note
       58).
     - ``lane`` at tt, ss and ff: height errors 5.9, 3.3 and 4.8%, width errors 0.9, 1.2 and 1.0%.
       The main cursor is 2.1, 3.2 and 1.8% below twice the half-drive one, with limits 568, 649 and
       454 mV, printed beside the codes (CI run of commit 669d904).
     - 3
   * - R4.5
     - Sign-off reached its time limit, and most of a slicer run was spent in the trim and threshold
       ladders of res_xhigh_po, whose kit model is a behavioural expression.
     - high
     - The slicer's ladders are res_high_po, and the lane script merges the extracted cells' identical
       parallel fingers when no mismatch is drawn (failure note 47). The converters settle in 8.3 ns,
       so the code table runs 12 ns a code (failure note 52). The deserialisers and the divider are
       the project's own clocked-inverter cells (122 and 50 transistors against 288 and 90). The core
       bench interpolates each flip from the latch's differential output (failure note 50). Within one
       sign-off run the model and lane benches make each block run once, and the skew bench jumps its
       codes once the interpolator's idle pairs no longer drift (failure notes 56 and 57).
     - ``.ci/run`` prints each configuration's CPU and the whole run's wall time: 5,040 CPU s and
       16 minutes on eight cores with the skew row in it (CI run of commit 1cf437f), within the
       budget; the skew row's thirty seeds took about 2,070 CPU s. Earlier runs of the same benches
       read 12,338 CPU s (commit 669d904) and 30,377 CPU s (commit 3be4916). The skew seed's budget
       is missed and listed in ``signoff/pending``.
     - 3
   * - R4.6
     - ngspice drops the temperature coefficients of the kit's 2 kohm/sq poly, so its resistors don't
       move with temperature at ss and ff.
     - medium
     - The slicer's ladders and the converters' bias resistors are res_high_po, whose model keeps its
       coefficients. The converters' resistors carry no DC current, so their drift moves no edge.
     - The slicer bench at ss and ff on the extracted slicer (R4.3 above), and ``make clock-idle`` at
       ss, ff and ss, 1.71 V, -40 C (R4.2 above).
     - 3
   * - R5.2
     - A slow duty-cycle loop could not settle inside a skew seed's run at every code.
     - high
     - No duty-cycle loop. The converters' bias settles in 8.3 ns and their device area sets the skew.
     - ``skew`` in the sign-off prints each code's settling time and the seed's CPU: every code's
       edges settle within its six periods and an eighth, and a seed costs 60 to 77 CPU s (CI run of
       commit 1cf437f), against 60 s in the plan, listed in ``signoff/pending``.
     - 3
   * - R5.3
     - The per-bench caps left nothing spare in the CI budget.
     - high
     - Every bench prints its CPU, and the README's cost table names its run. No existing bench with a
       row of its own is shorter than the model at ss and still holds the summer's route loads, so
       summer_wire_load stays on the model, beside ctle_load (the fault that must move a model row)
       and the listed miss ctle_capacitor.
     - ``.ci/run`` of commit 1cf437f: 5,040 CPU s and 16 minutes with the skew row, within the
       budget.
     - 3
   * - R5.4
     - A bleed on tap_s steers like tap current at code 0, so every data-slicer trim would land one
       weight off.
     - medium
     - No bleed on tap_s.
     - ``make core-trim``: the trim search on the extracted core at tap code 0, tt, found code -1 on
       both data slicers with the other half's decisions held and with them toggling (trim_moved=0,
       core, tt, commit 4007ba5, 245 CPU s).
     - 3
   * - R5.5
     - A self-biased converter idles at its trip point when the clocks stop, where noise in silicon
       would toggle it while a silent deck shows no edge.
     - medium
     - The cross-coupled pair between the second stages flips only with 125 to 250 mV at each
       second-stage input (ff and ss, 1.71 V, -40 C), against a stage-to-stage trip difference of
       about 6 mV sigma and a swing of 1.6 V at that node (scratch runs on commit 2a8cfe5).
     - ``make clock-idle`` reads each rest level as a distance from the nearer rail, where a mid-rail
       clock reads 50% (known-answer tests in ``tests/test_c2c_idle.py``): 0.014% at worst on commit
       20f253d.
     - 3
   * - R6.1
     - At 1.71 V and -40 C the converters' standard-Vt first stages are starved, and the skew reads
       -22.6 ps at ss.
     - high
     - lvt first-stage pfets and larger nfets (failure note 62).
     - ``make skew-cold``: ten seeds at ss, tt and ff, 1.71 V, -40 C.
     - 3

3. Status
---------

A finding whose test has not run yet is listed in ``signoff/pending``.
