# iroscan

iroscan is a 1.6 Gb/s NRZ receiver slice for SKY130 at 1.8 V. It takes a differential signal from the pads across a 1.2 m backplane, equalises it with a CTLE and a one-tap DFE, decides even and odd bits in two mirrored half-rate paths, and deserialises them to words for a 100 MHz host.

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

The receiver uses half-rate clocking (1 UI is 625 ps, the sampling clock is 800 MHz) and same-level switching: in each summer the data pair and the first-tap pair sit on one transistor level with matched tails, the even summer's tap is driven by the odd data slicer's SR latch and the reverse, and the two halves are mirror images in devices and wiring, so neither half samples, resolves or feeds back first. The blocks, the logic, the model, the layout and the ports are described in `doc/design.rst`, and the registers and training in `doc/logic.rst`.

## 1. Results

The figures below come from transistors, from the model, or from the logic in Icarus, as each row says, and each names the bench and corner of the run that made it. In a row marked extracted, the summer and the slicer (the second cut, with its trim and threshold converters drawn) are simulated from their extracted layouts with the core's wiring between them, and the other blocks from their schematics; a row marked schematic has no drawn block in it. Unless a row says otherwise, the figures come from one whole sign-off run (`.ci/run` on a clean clone of commit 4e739ab, 2026-12-21). A row that names an earlier commit was made on the first-cut slicer and has not been rerun. The lane compares 128 bits of PRBS7 in one transient, so a count of zero errors proves no error rate. A model figure at 1e-12 is an estimate that assumes the corner's measured input-referred noise (0.98, 1.20 and 0.84 mV rms at tt, ss and ff), the corner's trimmed offset from its own block run (half the largest step of its trim table: 1.57, 1.72 and 1.53 mV), 2.8 ps rms of random jitter, 0.05 UI of deterministic jitter, 12 ps of skew and the larger of half an interpolator step and the centring error.

The lane's figures with the codes that the logic trained on the model are given in the following table.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 128 | 0 of 128 | 0 of 128 | extracted | lane |
| Vertical eye at the summer output, at the sampling instant (at least 60 mVppd at ss) | 121 mVppd | 174 mVppd | 88 mVppd | extracted | lane |
| Horizontal eye at the summer output (at least 0.40 UI at ss) | 0.89 UI | 0.90 UI | 0.90 UI | extracted | lane |
| Model eye height and width against the lane's (at most 20%; ff height missed, listed in `signoff/pending`) | 8.3%, 1.1% | 7.1%, 2.0% | 21.4%, 1.7% | model, extracted | lane |
| Supply energy per bit (9.4 pJ/bit at tt on the first-cut core; the rise is listed in `signoff/pending`) | 9.7 pJ/bit | 8.8 pJ/bit | 10.9 pJ/bit | extracted | lane |
| Sampling instant of the trained code: table, lane, eye centre | 317, 318, 320 ps | 963, 968, 956 ps | 281, 279, 291 ps | extracted | lane (DR1) |
| Worst differential return loss, 50 to 800 MHz | -27.7 dB | -17.8 dB | -19.7 dB | schematic | input |

The model's figures and the training are given in the following table.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Eye width at an estimated 1e-12 (at least 0.15 UI at ss) | 0.62 UI | 0.65 UI | 0.56 UI | model | model |
| Reset to READY after 2^16 PRBS31 bits checked (at most 1 ms) | 206 us | 206 us | 206 us | model, logic | model |
| PRBS31 bits checked, errors | 66072, 0 | 65976, 0 | 66136, 0 | model, logic | model |
| Trained codes: CTLE, tap, interpolator, threshold, trims | 3, 2, 52, 22, 0 | 2, 3, 15, 27, 0 | 4, 2, 56, 16, 0 | model, logic | model |
| Data level and threshold range | 81, 253 mV | 115, 261 mV | 61, 223 mV | extracted blocks | model |
| Interpolator step, smallest and largest, and DNL | 15.7, 21.5 ps, 0.19 | 17.1, 21.0 ps, 0.12 | 12.4, 24.9 ps, 0.37 | schematic | model |

The CTLE code is the host's setting, which the model picks as the lowest code whose worst-case eye is within 10% of the widest. The same trim code was trained on all four slicers, because the four slicers are one drawn cell and these runs have no mismatch.

The block benches and the logic give the figures in the following table. The logic bench, the offset bench and the drawn core's rows come from the sign-off run of section 1, except the trim check; the slicer bench's and the trim check's rows come from runs of those benches on 2026-12-21 that name their commit, and the other rows from runs of each bench made on 2026-12-20 while its block was designed, with the first-cut slicer where a slicer is in the bench. The sign-off run does not run benches that no row uses.

| Figure | Value | Source | Run |
|---|---|---|---|
| Logic bench: cases passed, unknown outputs after reset, calibration failure reported | 25 of 25, 0, yes | logic | logic |
| Even/odd sampling-instant skew of the drawn core with mismatch, worst of ten seeds (at most 12 ps) | 2.73 ps (tt) | extracted | core, dcore.toml, tt (CI run of commit 4e739ab) |
| Drawn core: area (at most 0.05 mm2), extracted wiring capacitance; slicer and summer | 48,880 um2, 3,430 fF; 17,551 um2 and 1,442 fF, 1,901 um2 and 218 fF | extracted | dcore.toml (drc, lvs, pex; CI run of commit 4e739ab) |
| First-tap loop at ss, 20 mV in: clock edge until the other summer stays within 5% of the tap step or 1 mV, at tap codes 0, 2, 8 and 31 (goal at most 575 ps); later SR output; lowest tap_s | 641.6, 641.6, 625.3 ps and no flip at code 31; 452.6, 452.1, 488.2 ps; 1.22, 0.86, 0.70, 0.36 V | extracted | core, ss, no mismatch (CI run of commit 4e739ab) |
| Slicer offset before trim, one sigma, twenty seeds (even data slicer; even error, odd data and odd error slicers) | 19.8 mV (17.3, 18.3, 17.5 mV) | extracted | offset, tt |
| Slicer offset after trim, worst of four slicers in twenty seeds (at most 12 mV) | 1.50 mV | extracted | offset, tt |
| Even/odd skew with mismatch, worst of ten seeds (at most 12 ps) | 2.96 ps (tt), 3.77 ps (ss), 3.42 ps (ff) | schematic | skew, review/skew.toml: tt at 16 ns a code (commit f7dabb6), ss and ff at 20 ns a code (commit eb7df0d) |
| Even/odd skew without mismatch | 0.02 ps (ff) | schematic | skew, ff, 16 ns a code (commit f7dabb6) |
| clk_div under the walked codes 63 to 20 and 8 to 16: shortest high and low, periods | 2474 and 2525 ps, 4999.6 to 5021.5 ps (tt), 2460 and 2538 ps, 4999.5 to 5020.9 ps (ss), 2487 and 2512 ps, 4999.7 to 5025.2 ps (ff) | schematic | dr2_walk, review/walk.toml (commit ad96444) |
| Slicer threshold ends | +293 and -298 mV (tt), +238.5 and -241.5 mV (ss), +351.5 and -358.5 mV (ff) | extracted | slicer (commit 021da44) |
| Slicer trim ends on the slicer's own bench; smallest and largest trim step (each within 25% of the corner's mean) | -105.5 to +102 mV, 3.13 and 3.45 mV (tt); -87.5 to +85.5 mV, 2.51 and 2.87 mV (ss); -125.5 to +120 mV, 3.60 and 4.07 mV (ff) | extracted | slicer (commit 021da44) |
| Trim search on the core at tap code 0, other half's decisions held and toggling | code -1 on both data slicers either way | extracted | core, tt, `make core-trim` (commit 4007ba5) |
| Clock edge to 95% of the tap step, 20 mV in (at most 575 ps at ss) | 383 ps | schematic | dr3, ss |
| Load enable setup and hold margins, worst of both domains (at least 200 ps) | 365 ps (tt), 432 ps (ss), 288 ps (ff), 332 ps (ss, 1.71 V, -40 C) | schematic | deser |
| Lane at ss, 1.71 V and -40 C: errors, eye, interpolator steps and DNL, agreement | 0 of 128, 116 mVppd and 0.81 UI, 12.3 to 22.4 ps and 0.37 step, 6.9% and 13.8% | schematic, model | lane-cold (commit fd14837) |
| Channel loss at 800 MHz | 14.00 dB | model | make channel |

The skew bench puts the slicers on both clocks as transistors and the deserialisers and dividers as their clock-pin capacitances from the kit's Liberty, which gave the same skew as the full cells within 0.25 ps (tt and ss, nominal and one seed). At tt the ten seeds ran 16 ns a code and were read by the bench's script on the kept waveforms, and two seeds at ss still moving after 16 ns led to 20 ns a code. A period that holds a walked unit step of the interpolator is longer than 5 ns by that step, and no clk_div period slipped. The lane's eye at tt is drawn in `doc/figures/eye_tt.png` (lane, tt), the training on the model in `doc/figures/training_trace.png` (model, tt) and the model's bathtub in `doc/figures/bathtub_ss.png` (model, ss), each drawn by the commands of `make figures` from the runs of the sign-off run of section 1; the channel's loss is in `doc/figures/channel_loss.png` (model, `make channel`) and the drawn core in `doc/figures/dcore_layout.png` (`make layout-figure`, commit 4e739ab).

## 2. Building and testing

A fresh machine with the tools named in section 3 needs two commands. The first sets up the Python environment, builds every netlist and runs the transistor lane at the typical corner. The second runs the tests.

```
make setup lane
make test
```

`make` alone builds the leaf netlists into `build/cells/`, the channel netlist into `build/channel/` and the decision core's layout into `build/mag/` (Magic, from `layout/dcore.tcl`), and `make layout-figure` redraws `doc/figures/dcore_layout.png` with KLayout's Python module (`$PYTHON_EXE` on this machine). `make figures` reruns the lane at tt and the model bench at tt and ss, and redraws the eye, the training trace and the bathtub. `make logic` runs the logic bench, and `make input`, `make dr2` and `make dr3` run the return-loss bench and the review runs at the typical corner. `make lane-cold` runs the lane at ss, 1.71 V and -40 C from `review/cold.toml`, `make skew` runs the skew bench with ten mismatch seeds at tt from `review/skew.toml`, and `make dr2-walk` runs the walked interpolator sequences at tt, ss and ff from `review/walk.toml`. `make core-trim` runs the trim search on the core at tap code 0, tt, with the other half's decisions held and then toggling, and passes only if both data slicers find the same code either way. `make` also builds the walker that the dr2_walk deck runs beside ngspice, so Icarus Verilog is needed.

The CPU time of each bench in the sign-off run of section 1 (commit 4e739ab) is given in the following table, as each bench's script or `.ci/run` printed it. Those runs shared the machine's eight cores, with the two configurations side by side. The whole of `.ci/run` took 16,591 CPU seconds (277 CPU minutes) and 64 minutes on eight cores (build and 336 tests in about 4 minutes, sign-off 3,603 s), against the plan's 180 CPU minutes and 40 minutes, which is listed in `signoff/pending`; on a two-core machine it would take at least 2.3 hours, the CPU seconds over two cores. The run before the second cut (commit 3be4916) took 30,377 CPU seconds and two hours.

| Bench | tt | ss | ff | Note |
|---|---|---|---|---|
| lane | 1,753 s | 1,668 s | 2,343 s | of which the transistor deck 732, 662 and 1,223 s and the block runs 1,010, 993 and 1,108 s (the code table 465 to 511 s and its loaded run 104 to 114 s) |
| model | 996 s | 959 s | 1,102 s | almost all block runs, training 8 to 9 s |
| core (dcore.toml) | about 300 s a seed | | | 3,417 CPU s for the whole of dcore.toml: ten seeds at tt, one loop run at ss, DRC, LVS, extraction and one fault |
| offset | 48 s a seed | | | twenty seeds at tt; one seed timed alone (commit 4007ba5) |
| slicer | about 1,100 s | about 1,100 s | about 1,100 s | outside CI, wall time with the three corners at once (commit 021da44) |
| logic | 255 s | | | once, no corner |
| input | under 10 s | under 10 s | under 10 s | |
| faults | | about 2,650 s | | ctle_load 801 s, ctle_capacitor 826 s and summer_wire_load 821 s rerun the model at ss, lms_sign the logic bench (200 s), termination_leg the input bench, tap_route_crossed the core's LVS (dcore.toml) |
| skew | about 500 s a seed | | | outside CI (`make skew`), 20 ns a code |
| core-trim | 245 s | | | outside CI (`make core-trim`, commit 4007ba5) |
| dr2_walk | 672 s | 567 s | 555 s | outside CI (`make dr2-walk`, commit ad96444) |

The Python packages are listed in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb). Every one of them is served by the package index, so none is replaced. The logic bench needs Icarus Verilog 13 on the PATH.

## 3. Sign-off

The project is signed off by the `signoff` command, which must be installed on the machine together with ngspice, xschem, Magic, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. It has two configurations. `signoff run signoff/iroscan.toml` runs every bench of the receiver at the typical, slow and fast corners, with the summer and slicer extracted from their layouts, and holds each figure to the specification's limits, which are copied unchanged into `signoff/iroscan.limits.toml`. `signoff run signoff/dcore.toml` checks the drawn decision core (DRC, LVS and extraction of the summer, the slicer and the core) and runs the `core` bench on its extraction against `signoff/dcore.limits.toml`. Each plants the faults of `tests/faults/` that it lists. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict is SIGNOFF OPEN. Continuous integration (`.ci/run`) builds everything, runs the tests and both sign-off runs, prints the pending list, and fails on any verdict other than PASS or OPEN.

Continuous integration runs the two configurations side by side and prints each one's CPU seconds and the whole run's wall time. The whole `.ci/run` of commit 4e739ab, on a clean clone with an empty HOME, passed its build and its tests (335 passed and one listed miss), `signoff/dcore.toml` ended SIGNOFF OPEN on the first-tap loop's goal alone, and `signoff/iroscan.toml` ended SIGNOFF OPEN on the rows and the fault of `signoff/pending` alone (height_agreement at ff, the skew row outside CI, the flow rows, and the ctle_capacitor fault). The run of commit 5d9e957 before it stopped the lane at tt on a singular matrix that gmin stepping had got past (failure note 49), and it showed that the ctle_load fault is caught again, so its pending row went.

The planted faults are given in the following table. A fault that is not caught stays in as a listed miss in `signoff/pending`.

| Fault | Slip | Caught by |
|---|---|---|
| termination_leg | one termination leg drawn ten times too long | return_loss (input) |
| summer_wire_load | the drawn core's route loads on the summer outputs entered in pF in place of fF | model_eye_width (model, ss): -0.148 UI (fault run of the CI run of commit 4e739ab) |
| tap_route_crossed | the odd slicer's two tap routes landed on the even summer's tap pins the wrong way round | LVS of the core (dcore.toml) |
| ctle_load | the CTLE's load resistors drawn 24.3 um long in place of 2.43 um | model_eye_width (model, ss): 0.143 UI (fault run of the CI run of commit 4e739ab) |
| lms_sign | the first-tap LMS update takes the inverted previous bit | logic_bench (logic) |
| ctle_capacitor | the CTLE's degeneration capacitor drawn 160 um square in place of 16 um | not caught: the model's eye width at ss stays at 0.300 UI, above the 0.15 UI row (fault run of the CI run of commit 4e739ab), so it is a listed miss |

## 4. Not yet built

The following parts of the specification are not built in this release. Each has a row in `signoff/pending`.

- The skew row in CI: the skew bench costs about 500 CPU seconds a seed, so its thirty seeds would take about 250 CPU minutes, and they are run outside CI from `review/skew.toml`.
- The first-tap loop within 575 ps at ss with a make-before-break tap drive: three attempts on the latch and the summer did not meet it, and none of them is in the landed circuits; the second-cut core reads 641.6 ps at tap codes 0 and 2 and does not flip at code 31 (core, ss).
- Clock converters whose bias closes no loop around an odd number of inversions and that idle at a rail when the clocks stop, with resistors that keep their temperature coefficient in ngspice (R4.2, R4.6 and R5.5 of the design review).
- The eye scan, the logic's OpenROAD flow, the Verilator runs of the logic bench and the datasheet.
