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
       5009 ps). An RTL assertion comes with the logic.
     - 1 (RTL 2)
   * - DR3
     - Budgeted with the typical time constant and the first SR output, the first-tap loop takes
       770 ps at ss against a 625 ps UI.
     - high
     - The loop is budgeted at ss against the later SR output, with a summer time constant of at most
       50 ps at ss and settling to 95%.
     - ``dr3`` decision-core run prints ``tap_settle_ps``, at most 575 ps at ss: 296 ps (tt), 383 ps
       (ss), 226 ps (ff).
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
     - ``offset`` bench from the CTLE input, 20 seeds, pre-trim sigma and worst trimmed offset.
     - 2
   * - DR6
     - A checker that seeds itself from an all-zero stream sees a dead data path as error-free.
     - medium
     - The checker rejects an all-zero seed and needs a quarter of ones in every 2048-bit window, and
       no lock counts as errors.
     - Logic bench cases with data stuck at 0, stuck at 1 and a freshly reset generator.
     - 2
   * - DR7
     - With clk_div stopped no time-out expires and the register port does not answer.
     - medium
     - Register port, reset synchronisers and a watchdog on the host clock pclk.
     - Icarus reset test with clk_div held, and a bench case that stops clk_div during CAL.
     - 2
   * - DR8
     - A width read at 0 V leaves out the trimmed offset, the noise and the centring error.
     - medium
     - The model reads the width on the 1e-12 contour of its statistical eye and deducts the larger
       of half a step and the measured centring error.
     - Model unit tests on a triangular eye with Gaussian noise and on a code table with known INL.
     - 2
   * - R2.1
     - Training starts when reset is released, before the host has written the CTLE code or the
       neighbour sends PRBS. A channel that needs code 6 trains at the reset value 0 and fails, and a
       retry through reset fails the same way.
     - high
     - The sequencer waits in an IDLE state after reset and leaves it only when the host writes the
       start bit, after setting the CTLE code. The bench writes both straight after reset, and the
       training time still counts from reset.
     - Logic bench cases: code and start written 300 us after reset (trains), no start bit (stays in
       IDLE with no failure cause).
     - 2

2. Status
---------

The findings whose test comes in release 2 are listed in ``signoff/pending``
until that test runs.
