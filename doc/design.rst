.. ============================================================================
.. design.rst   blocks, clocking, logic, model and layout of the receiver
.. ============================================================================

Design of the receiver slice
============================

1. Blocks
---------

The receiver uses half-rate clocking (1 UI is 625 ps, the sampling clock is 800 MHz) and same-level switching. In each summer the data pair and the first-tap pair are two source-coupled pairs on one transistor level, each with its own tail of identical unit devices, dotted into one pair of loads. The even summer's tap is driven by the odd data slicer's SR latch and the reverse. The even and odd halves are mirror images in devices and wiring, and their clocks come from two identical CML-to-CMOS converters on the interpolator output with swapped inputs, so neither half samples, resolves or feeds back first.

::

    rxp/rxn                     even half                                  d_e[3:0] e_e[3:0]
    --[rx_term]--[ctle]--+--[summer_e]--+--[slicer de]--[SR]--+--[deser4 x2]--+
                         |      ^  tap  +--[slicer ee]--[SR]  |               |
                         |      +---------- odd decision -----+               +--> rx_ctrl --> word[15:0]
                         |      v  tap                        |               |    registers, sequencer,
                         +--[summer_o]--+--[slicer do]--[SR]--+--[deser4 x2]--+    PRBS, LMS, 8:16
                                odd half+--[slicer eo]--[SR]                       pclk: APB port, watchdog
    ck I/Q --[ckbuf]--[pi]--[c2c_e, c2c_o]--[clkbuf]--> slicer and deserialiser clocks, div4 --> clk_div

The CTLE is one source-degenerated NMOS pair on two 0.75 mA tails, with 420 ohm loads and a degeneration resistor switched by the 3-bit code across a fixed 0.52 pF capacitor. Each summer is degenerated to a gain of about 0.57, so that the chain stays linear at the data level, and its 5-bit tap spans about 75 mV at ss. The StrongARM slicers trim their offset and set their threshold through an auxiliary input pair. The trim and the threshold each drive both gates of that pair in opposite directions, through an R-2R ladder of their lower bits and a separate sign resistor on each gate, all strings of equal 39 kohm units of res_high_po (a plain resistor model that keeps its temperature coefficient in ngspice), so each range is symmetric and its steps are even. A positive trim or threshold code raises the slicer's threshold. The clock buffers slow the bench clocks to a two-pole edge, and the interpolator steers sixteen weighted unit tails between four pairs. Every pair's source has a weak keeper to the supply and a switch that parks it there while its unit is away, so an idle pair is off rather than floating at its threshold, where its slow charge moved the clock phase for tens of nanoseconds after each step (failure note 56). Each converter is AC-coupled through 0.1 pF into an inverter whose gate is biased from its own output through 22 kohm of res_high_po, so no loop holds an odd number of inversions. The input stage's pfet is an lvt device, because with standard-Vt devices the two thresholds nearly fill the supply at 1.71 V and -40 C, where the starved stage turned threshold mismatch into more than 20 ps of skew (failure note 62). Its bias settles within 8.3 ns at tt, ss and ff (``make clock-idle``) and within 9.5 ns at every crossing of the range, of which ss, 1.71 V, -40 C is the slowest (``make crossed``), both on commit 20f253d. The input and second stages carry most of the area, where the slope is lowest, and their nfets are 0.2 um long, where the kit's threshold mismatch is smaller than at the minimum length. A cross-coupled pair between the two second stages, about half as strong as they are, adds hysteresis, so with the clocks stopped both outputs rest at a rail and clk_div stops. The deserialisers and the divider are the project's own clocked-inverter stages with junction areas, 122 and 50 transistors, against 288 and 90 in the kit-cell versions they replaced. A deserialiser's masters are dynamic for one clock phase, which is enough while the clock runs, and the divider's count0 flop and ld latch are static, so a stopped clock leaves clk_div at a rail. The even deserialisers load from clk_div, launched on the rising edge of clk_e, and the odd ones from a load enable that a latch launches on the falling edge, each two periods wide, so that the odd word always holds the bits that follow the even word's.

The logic rx_ctrl (``rtl/``) trains the lane and checks its data. The host reaches its registers through an APB-style port on pclk, which answers with clk_div stopped, and a request and echo heartbeat reports a stopped clk_div. On clk_div the sequencer waits in IDLE until the host writes the start bit after the CTLE code, then calibrates the four slicers with the CTLE inputs tied, picks a coarse interpolator code, centres it by a PRBS-error sweep of all 64 codes, and adapts the tap and the data level by sign-sign LMS. The interpolator lines are walked one step every two clk_div cycles. The registers and the training times are given in ``doc/logic.rst``.

The model (``model/``) takes its parameters from block runs at the corner of the run: the pulse response at the summer output for every CTLE code and a second one at half drive for the first CTLE code, which gives the chain's static compression, the tap weights and the tap's settling, the sampling instant of each slicer for every interpolator code, the slicers' offsets, trim and threshold tables, and the input-referred noise. It superposes the pulses of the linear chain, passes the sum through a curve L tanh(u / L) whose limit L the two main cursors give, and adds the tap after it, because the tap current joins at the summer's loads. It gives the slicers' decisions to the logic's bench, the statistical eye at an estimated 1e-12 with the timing terms, and the eye of the same bits at the same instants as the transistor lane. Its decision levels hold the residual offsets that the trained trim codes leave on the nominal slicers, and the eye takes half the largest step of the corner's trim tables on top of them, of either sign, as the offset that a trim of mismatched slicers can leave.

Every leaf block is an xschem schematic in ``cells/``, edited by hand, with the reason for each size beside the device. The levels above them are hand-written SPICE in ``spice/``: the decision core (``dcore``), the clock path (``clocking``) and the lane (``iroscan``). The channel is a model of the project's own (``model/channel.py``), written as an RLGC ladder with a lossless line for the delay.

The decision core (both summers with their first-tap pairs, both data slicers and the tap routes between them) is drawn in Magic by one Tcl script, ``layout/dcore.tcl``, which places the kit's generated devices and wires them. The summer and the slicer are each drawn once and placed twice, the odd half as the mirror image of the even half about the core's vertical axis. In each half the summer sits above its slicer, and the tap routes cross in the gap between the halves on metal3 and metal4 with equal lengths on each layer. The two clock entries come up from below the core at mirrored places. The data pair of each summer is common-centroid, its two tails are one interleaved array of unit fingers, and the slicer's input pair is drawn ABBA, all with dummies at the ends. The slicer's four R-2R ladders stand in one row of equal res_high_po units with a dummy at each end of each ladder, under two MIM capacitors that hold the aux gates, above a channel of metal2 tracks from the leg inverters; the series strings to the aux gates stand above the slicer's vdd rail beside the summer. The core measures 48,880 um2 (0.049 mm2), with 3,430 fF of extracted wiring capacitance, of which 218 fF is inside each summer and 1,442 fF inside each slicer (drc, lvs and pex of ``signoff/dcore.toml`` in the CI run of commit 4e739ab). Its rendering is ``doc/figures/dcore_layout.png``. The lane, model and offset benches simulate the summer and the slicer from their own extracted layouts, and the core's wiring between them, taken from the core's extraction, is in ``spice/dcore_routes.spice``.

2. Ports
--------

The top subcircuit ``iroscan`` in ``spice/lane.spice`` has the ports in the following table. Code inputs are static CMOS levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rxp, rxn
     - in
     - pads, 100 ohm differential termination; AC-coupled on the board, since the receiver sets its own
       input common mode at the termination's centre tap and the CTLE's equalisation depends on it
   * - ckip, ckin, ckqp, ckqn
     - in
     - 800 MHz quadrature bench clocks, 500 mVppd, 1.2 V common mode, Q a quarter period after I
   * - iref
     - in
     - 20 uA reference current from the host
   * - ctle0 to ctle2
     - in
     - CTLE peaking code, 0 the least
   * - tap0 to tap4
     - in
     - first-tap weight, shared by both halves
   * - pi_unit0 to pi_unit15, pi_sign0, pi_sign1
     - in
     - interpolator lines: a unit line high steers that unit to I, sign0 negates I, sign1 negates Q
   * - trim_de, trim_do, trim_ee, trim_eo (bits 0 to 5)
     - in
     - slicer offset trims, two's complement, a positive code raising the threshold
   * - thr0 to thr6
     - in
     - error slicer threshold, two's complement, shared by both halves
   * - cal
     - in
     - calibration mode: the CTLE gates are opened and tied to the input common mode
   * - d_e0 to d_e3, d_o0 to d_o3
     - out
     - even and odd data words, bit 0 the earliest, the odd bit k following the even bit k
   * - e_e0 to e_e3, e_o0 to e_o3
     - out
     - even and odd error slicer words
   * - clk_div
     - out
     - 200 MHz word clock
   * - vdd, vss
     - supply
     - 1.8 V

The interpolator code map puts code c = 16q + k (quadrant q, step k) on the lines so that one unit line changes a step and a sign changes only while its pair holds no unit (``model/picode.py``).

The logic ``rx_ctrl`` has the ports in the following table. Its register map is given in ``doc/logic.rst``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pclk, presetn
     - in
     - host clock (up to 100 MHz) and reset, asserted asynchronously
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB-style register port
   * - prdata[31:0], pready
     - out
     - register read data, ready with no wait state
   * - ready, fail
     - out
     - trained and checked, and failed with a cause held in STATUS
   * - clk_div
     - in
     - 200 MHz word clock from the lane
   * - d_e, d_o, e_e, e_o [3:0]
     - in
     - deserialiser words, read as the stream e0 o0 e1 o1 e2 o2 e3 o3
   * - ctle, tap, pi_unit, pi_sign, trim_de, trim_do, trim_ee, trim_eo, thr, cal
     - out
     - the lane's code inputs
   * - word[15:0], word_valid
     - out
     - received words at 100 MHz, bit 0 the earliest
   * - state[2:0]
     - out
     - sequencer state
