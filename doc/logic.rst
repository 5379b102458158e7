.. ============================================================================
.. logic.rst   rx_ctrl registers, training and bench
.. ============================================================================

Receiver control logic
======================

1. Design
---------

rx_ctrl (rtl/) trains the lane and checks its data. The host side runs on pclk (up to 100 MHz), and the
datapath runs on clk_div (200 MHz from the lane). The slicer outputs d_e, d_o, e_e and e_o are sampled on
the rising clk_div edge and read as one stream e0 o0 e1 o1 e2 o2 e3 o3, bit 0 the earliest. An 8:16
gearbox hands one 16-bit word every two clk_div cycles with word_valid. The host reaches the registers
through an APB-style port with no wait states, which answers with clk_div stopped.

presetn is asserted asynchronously and released through a two-flop synchroniser in each domain. The
crossings are listed in the following table.

================  ==================  ======================================================
Crossing          Scheme              Signals
================  ==================  ======================================================
pclk to clk_div   toggle handshake    CTLE code, PRBS mode, tap start code, start toggle
clk_div to pclk   toggle handshake    state, causes, trims, tap, threshold, interpolator
                                      code, error and bit counts
pclk to clk_div   two-flop            watchdog cause, heartbeat request
clk_div to pclk   two-flop            heartbeat echo
================  ==================  ======================================================

The start toggle travels in the same snapshot as the controls, so the start is never seen ahead of the
code written before it. The heartbeat toggles a request into the clk_div domain and waits for its echo.
An echo missing for 64 pclk cycles sets the clock cause, and the state then reads FAIL from the pclk side,
because the status copy no longer moves.

2. Registers
------------

Addresses are byte addresses on paddr[7:2]. The registers are given in the following table.

=======  ========  =======  ======  =========================================================
Address  Name      Bits     Access  Field
=======  ========  =======  ======  =========================================================
0x00     CONTROL   2:0      RW      CTLE code (reset 0)
                   4        RW      PRBS mode, 1 for PRBS31 and 0 for PRBS7 (reset 1)
                   12:8     RW      tap code that the LMS starts from (reset 0)
0x04     START     0        W       start training; taken in IDLE once CONTROL has been
                                    written since reset
0x08     STATUS    2:0      R       state: 0 IDLE, 1 CAL, 2 COARSE, 3 CENTRE, 4 ADAPT,
                                    5 READY, 6 FAIL
                   4        R       ready: READY after its first check
                   5        R       fail
                   14:8     R       causes: 0 calibration, 1 lock, 2 eye, 3 check,
                                    4 state time-out, 5 training limit, 6 clock
                   18:16    R       state in which FAIL was entered
0x0C     TRIMS     5:0      R       trim de (two's complement)
                   13:8     R       trim do
                   21:16    R       trim ee
                   29:24    R       trim eo
0x10     CODES     4:0      R       tap code
                   14:8     R       threshold code, the data level (two's complement)
                   21:16    R       interpolator code on the lines
0x14     ERRORS    31:0     R       errors since READY's first check began, saturating
0x18     BITS      31:0     R       bits checked since then, saturating
0x20     SCAN      --       --      reserved for the eye scan: interpolator and threshold
                                    codes
0x24     --        --       --      reserved: scan bit count
0x28     --        --       --      reserved: scan start and done
0x2C     --        --       --      reserved: scan error count
=======  ========  =======  ======  =========================================================

Causes stay set until reset. Reserved registers read zero. The CTLE code and the PRBS mode reach the lane
from the register while the state is IDLE, and are held from the start bit until reset.

3. Training
-----------

The sequencer waits in IDLE after reset. The start bit takes it through the states below, each with a
time-out of four times its nominal time, and the whole training is limited to 1 ms from the start bit.
IDLE, READY after its first check, and FAIL wait with no time-out. The times were measured by the logic
bench on the stand-in link at tt (tests/cases/link_tt.toml), from reset.

========  ==========================================================  =======  ========  ========
State     Action                                                      Nominal  Measured  Time-out
========  ==========================================================  =======  ========  ========
CAL       cal asserted, tap and threshold 0; the four trims swept     31 us    16.8 us   124 us
          up from -32 together, 352 samples a code, each slicer
          keeping the code nearer half ones
COARSE    codes 0, 8, .. 56, 2048 bits each, fewest errors kept,      40 us    39.7 us   160 us
          then 5600 cycles of sign-sign LMS from the tap start code
CENTRE    all 64 codes from the coarse one, 2048 bits each, then      87 us    89.0 us   348 us
          the centre of the widest clean run, which may wrap
ADAPT     4000 cycles of sign-sign LMS at the centre                  20 us    20.0 us   80 us
READY     2^16 bits checked, then errors counted while READY holds    41 us    41.5 us   164 us
========  ==========================================================  =======  ========  ========

Reset to READY after its check took 207.1 us (logic, tt stand-in). The side of half that a slicer's ones
take at the lowest trim is the side they start on, so the search holds for either sign of the trim ladder.
A slicer whose ones never cross half within the trim range fails calibration. The checker seeds itself
from the data, rejects an all-zero seed, drops lock when a 2048-bit window holds fewer than 512 ones, and
counts every bit as an error while unlocked. COARSE fails with the lock cause when no code locked, CENTRE
with the eye cause when no code was clean, and READY with the check cause when its first check saw an
error. Once READY has passed its check, a loss of lock fails with the lock cause.

The interpolator register holds a target. The walker moves one of the 16 unit and 2 sign lines at most
every second clk_div cycle, the shorter way round, and a sign line only while its pair carries no unit.
Errors are counted only once the target is reached, after 16 cycles for the checker to lock again.

Only bits decided as one drive the LMS. The data level moves with the error slicer's decision, and the tap
with that decision times the previous bit. Votes are summed until they reach 32 either way, and the code
then moves one step.

4. Bench
--------

The logic bench (`make logic`) runs the cocotb cases of tb/cases.py on Icarus and on Verilator around the
decision model (model/decisions.py), on link parameters built from a few typed figures at tt. Verilator
starts every variable at a random value from a fixed seed and is two-state, so the check for unknown
outputs after reset is made on Icarus. The failures of both simulators count toward the bench's row,
and tb/misses lists known misses by simulator. Long holds drive a plain
PRBS31 from the harness, continued from the model's last bits. A monitor in the harness counts every
clk_div edge that moves more than one interpolator line, moves lines on two edges running, or moves a sign
whose pair holds a unit, and any count fails the case. The tap cases keep a trace point at every write of
the model, so that the tap's start code is seen. A case that waits for FAIL on the lines reads the status
only once the host's copy shows FAIL, because the copy lags the lines by a few cycles of each clock.
tb/train.py runs the normal case on measured link parameters for the lane script.
