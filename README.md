# iroscan

iroscan is a 1.6 Gb/s NRZ receiver slice for SKY130 at 1.8 V. It takes a differential signal from the pads across a 1.2 m backplane, equalises it with a CTLE and a one-tap DFE, decides even and odd bits in two mirrored half-rate paths, and deserialises them to words for a 100 MHz host.

## 1. Design

The receiver uses half-rate clocking (1 UI is 625 ps, the sampling clock is 800 MHz) and same-level switching. In each summer the data pair and the first-tap pair are two source-coupled pairs on one transistor level, each with its own tail of identical unit devices, dotted into one pair of loads. The even summer's tap is driven by the odd data slicer's SR latch and the reverse. The even and odd halves are mirror images in devices and wiring, and their clocks come from two identical CML-to-CMOS converters on the interpolator output with swapped inputs, so neither half samples, resolves or feeds back first.

```
 rxp/rxn                     even half                                  d_e[3:0] e_e[3:0]
 --[rx_term]--[ctle]--+--[summer_e]--+--[slicer de]--[SR]--+--[deser4 x2]--+
                      |      ^  tap  +--[slicer ee]--[SR]  |               |
                      |      +---------- odd decision -----+               +--> rx_ctrl --> word[15:0]
                      |      v  tap                        |               |    registers, sequencer,
                      +--[summer_o]--+--[slicer do]--[SR]--+--[deser4 x2]--+    PRBS, LMS, 8:16
                             odd half+--[slicer eo]--[SR]                       pclk: APB port, watchdog
 ck I/Q --[ckbuf]--[pi]--[c2c_e, c2c_o]--[clkbuf]--> slicer and deserialiser clocks, div4 --> clk_div
```

The CTLE is one source-degenerated NMOS pair on two 0.75 mA tails, with 420 ohm loads and a degeneration resistor switched by the 3-bit code across a fixed 0.52 pF capacitor. Each summer is degenerated to a gain of about 0.57, so that the chain stays linear at the data level, and its 5-bit tap spans about 75 mV at ss. The StrongARM slicers trim their offset and set their threshold through an auxiliary input pair. The threshold drives the pair's two gates in opposite directions from two complementary R-2R ladders, so the range is symmetric and its steps are even. A positive trim or threshold code raises the slicer's threshold. The clock buffers slow the bench clocks to a two-pole edge, and the interpolator steers sixteen weighted unit tails between four pairs. Each converter is AC-coupled into an inverter chain whose gates are biased from the converter's own output, so a trip-point error in any stage is pulled back by the bias loop. The deserialisers and the divider are kit standard cells. The even deserialisers load from clk_div, launched on the rising edge of clk_e, and the odd ones from a load enable that a latch launches on the falling edge, each two periods wide, so that the odd word always holds the bits that follow the even word's.

The logic rx_ctrl (`rtl/`) trains the lane and checks its data. The host reaches its registers through an APB-style port on pclk, which answers with clk_div stopped, and a request and echo heartbeat reports a stopped clk_div. On clk_div the sequencer waits in IDLE until the host writes the start bit after the CTLE code, then calibrates the four slicers with the CTLE inputs tied, picks a coarse interpolator code, centres it by a PRBS-error sweep of all 64 codes, and adapts the tap and the data level by sign-sign LMS. The interpolator lines are walked one step every two clk_div cycles. The registers and the training times are given in `doc/logic.rst`.

The model (`model/`) takes its parameters from block runs at the corner of the run: the pulse response at the summer output for every CTLE code, the tap weights and the tap's settling, the sampling instant of each slicer for every interpolator code, the slicers' offsets, trim and threshold tables, and the input-referred noise. It gives the slicers' decisions to the logic's bench, the statistical eye at an estimated 1e-12 with the timing terms, and the eye of the same bits at the same instants as the transistor lane.

Every leaf block is an xschem schematic in `cells/`, edited by hand, with the reason for each size beside the device. The levels above them are hand-written SPICE in `spice/`: the decision core (`dcore`), the clock path (`clocking`) and the lane (`iroscan`). The channel is a model of the project's own (`model/channel.py`), written as an RLGC ladder with a lossless line for the delay.

## 2. Results

The figures below come from transistor schematics (no layout is drawn yet) or from the channel model, as each row says. Each names the bench and corner of the run that made it. Every run was made on 2026-12-19 from the sources of this release. The lane compares 128 bits of PRBS7 in one transient, so a count of zero errors proves no error rate.

| Figure | Value | Source | Run |
|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 128 | schematic | lane, tt |
| PRBS7 errors, bits compared | 0 of 128 | schematic | lane, ss |
| PRBS7 errors, bits compared | 0 of 128 | schematic | lane, ff |
| Vertical eye at the summer output, at the sampling instant (worse half) | 337 mVppd | schematic | lane, tt |
| Horizontal eye at the summer output (worse half) | 0.90 UI | schematic | lane, tt |
| Vertical and horizontal eye (rows at the slow corner: at least 60 mVppd and 0.40 UI) | 553 mVppd, 0.88 UI | schematic | lane, ss |
| Vertical and horizontal eye | 239 mVppd, 0.88 UI | schematic | lane, ff |
| Supply energy per bit | 8.5 pJ/bit (tt), 7.7 (ss), 9.4 (ff) | schematic | lane |
| Codes from the model's first search (CTLE, tap, interpolator) | 4, 0, 50 (tt), 3, 4, 43 (ss), 4, 5, 24 (ff) | schematic blocks, model | lane |
| Sampling instant of the chosen code: table, lane, eye centre | 342, 345, 356 ps after the I clock | schematic | lane, tt (DR1) |
| Interpolator step, smallest and largest | 14.4, 23.5 ps | schematic | lane, tt |
| Worst differential return loss, 50 to 800 MHz | -27.5 dB (tt), -17.8 dB (ss), -19.7 dB (ff) | schematic | input |
| clk_div period through the code steps of DR2 | 4979 to 5009 ps (tt), 4978 to 5003 ps (ss), 4975 to 5002 ps (ff) | schematic | dr2 |
| Shortest clk_div high and low time in DR2 | 2433 and 2531 ps (tt), 2452 and 2526 ps (ss), 2460 and 2515 ps (ff) | schematic | dr2 |
| Clock edge to 95% of the tap step, 20 mV in (at most 575 ps at ss) | 296 ps (tt), 383 ps (ss), 226 ps (ff) | schematic | dr3 |
| Slicer clock to later SR output, 20 mV in | 258 ps | schematic | slicer, tt |
| Slicer trim step and range | 1.76 mV, +51 to -60 mV | schematic | slicer, tt |
| Deserialiser word margins around the clk_div edge | 2521 ps before, 1788 ps after | schematic | deser, tt |
| Channel loss at 800 MHz | 14.00 dB | model | make channel |

The largest clk_div period error in DR2 is 25 ps at ff, where the largest interpolator step is 27 ps (lane, ff), so every period stays within one step of 5 ns. The lane's eye at the typical corner is drawn in `doc/figures/eye_tt.png` (lane, tt), and the channel's loss in `doc/figures/channel_loss.png` (model). The lane costs about 1,400 CPU seconds at tt (lane, tt), against a budget of 400, and that miss is listed in `signoff/pending`.

## 3. Ports

The top subcircuit `iroscan` in `spice/lane.spice` has the ports in the following table. Code inputs are static CMOS levels.

| Port | Direction | Function |
|---|---|---|
| rxp, rxn | in | pads, 100 ohm differential termination |
| ckip, ckin, ckqp, ckqn | in | 800 MHz quadrature bench clocks, 500 mVppd, 1.2 V common mode, Q a quarter period after I |
| iref | in | 20 uA reference current from the host |
| ctle0 to ctle2 | in | CTLE peaking code, 0 the least |
| tap0 to tap4 | in | first-tap weight, shared by both halves |
| pi_unit0 to pi_unit15, pi_sign0, pi_sign1 | in | interpolator lines: a unit line high steers that unit to I, sign0 negates I, sign1 negates Q |
| trim_de, trim_do, trim_ee, trim_eo (bits 0 to 5) | in | slicer offset trims, two's complement, a positive code raising the threshold |
| thr0 to thr6 | in | error slicer threshold, two's complement, shared by both halves |
| cal | in | calibration mode: the CTLE gates are opened and tied to the input common mode |
| d_e0 to d_e3, d_o0 to d_o3 | out | even and odd data words, bit 0 the earliest, the odd bit k following the even bit k |
| e_e0 to e_e3, e_o0 to e_o3 | out | even and odd error slicer words |
| clk_div | out | 200 MHz word clock |
| vdd, vss | supply | 1.8 V |

The interpolator code map puts code c = 16q + k (quadrant q, step k) on the lines so that one unit line changes a step and a sign changes only while its pair holds no unit (`model/picode.py`).

The logic `rx_ctrl` has the ports in the following table. Its register map is given in `doc/logic.rst`.

| Port | Direction | Function |
|---|---|---|
| pclk, presetn | in | host clock (up to 100 MHz) and reset, asserted asynchronously |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB-style register port |
| prdata[31:0], pready | out | register read data, ready with no wait state |
| ready, fail | out | trained and checked, and failed with a cause held in STATUS |
| clk_div | in | 200 MHz word clock from the lane |
| d_e, d_o, e_e, e_o [3:0] | in | deserialiser words, read as the stream e0 o0 e1 o1 e2 o2 e3 o3 |
| ctle, tap, pi_unit, pi_sign, trim_de, trim_do, trim_ee, trim_eo, thr, cal | out | the lane's code inputs |
| word[15:0], word_valid | out | received words at 100 MHz, bit 0 the earliest |
| state[2:0] | out | sequencer state |

## 4. Building and testing

A fresh machine with the tools named in section 5 needs two commands. The first sets up the Python environment, builds every netlist and runs the transistor lane at the typical corner. The second runs the tests.

```
make setup lane
make test
```

`make` alone builds the leaf netlists into `build/cells/` and the channel netlist into `build/channel/`. `make figures` reruns the lane at tt and the model bench at tt and ss, and redraws the eye, the training trace and the bathtub. `make logic` runs the logic bench, and `make input`, `make dr2` and `make dr3` run the return-loss bench and the review runs at the typical corner. `make lane-cold` runs the lane at ss, 1.71 V and -40 C from `review/cold.toml`, and `make skew` runs the skew bench with ten mismatch seeds at tt from `review/skew.toml`.

BENCH_COSTS

The Python packages are listed in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb). Every one of them is served by the package index, so none is replaced. The logic bench needs Icarus Verilog 13 on the PATH.

## 5. Sign-off

The project is signed off by the `signoff` command, which must be installed on the machine together with ngspice, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/iroscan.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/iroscan.limits.toml`, and plants the three faults of `tests/faults/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict is SIGNOFF OPEN. Continuous integration (`.ci/run`) builds everything, runs the tests and the sign-off, and prints the pending list.

The three planted faults are given in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| termination_leg | one termination leg drawn ten times too long | return_loss (input) |
| ctle_capacitor | the CTLE's degeneration capacitor drawn 160 um square in place of 16 um | model_eye_width (model, ss) |
| lms_sign | the first-tap LMS update takes the inverted previous bit | logic_bench (logic) |

## 6. Not yet built

The following parts of the specification are not built in this release. Each has a row in `signoff/pending`.

- The skew row at every corner in CI: the skew bench costs about 900 CPU seconds a seed, so its ten seeds a corner are run by `make skew` outside CI.
- The offset bench with mismatch, the drawn decision core and its extraction, and the layout fault.
- The eye scan, the logic's OpenROAD flow, the Verilator runs of the logic bench and the datasheet.
