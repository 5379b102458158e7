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

The figures below come from transistors, from the model, or from the logic in Icarus and Verilator, as each row says, and each names the bench and corner of the run that made it. In a row marked extracted, the summer and the slicer (the second cut, with its trim and threshold converters drawn) are simulated from their extracted layouts with the core's wiring between them, and the other blocks from their schematics; a row marked schematic has no drawn block in it. Unless a row says otherwise, the figures come from one whole sign-off run (`.ci/run` on a clean clone of commit 1cf437f, 2026-12-22), with the clock converters whose input stages have lvt pfets, the project's own deserialisers and divider, the interpolator whose idle pairs are parked, and the model's compression. A row that names an earlier commit has not been rerun on them. The lane compares 128 bits of PRBS7 in one transient, so a count of zero errors proves no error rate. A model figure at 1e-12 is an estimate that assumes the corner's measured input-referred noise (0.98, 1.20 and 0.84 mV rms at tt, ss and ff), the corner's trimmed offset from its own block run (half the largest step of its trim table: 1.57, 1.72 and 1.53 mV), 2.8 ps rms of random jitter, 0.05 UI of deterministic jitter, 12 ps of skew and the larger of half an interpolator step and the centring error.

The lane's figures with the codes that the logic trained on the model are given in the following table.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 128 | 0 of 128 | 0 of 128 | extracted | lane |
| Vertical eye at the summer output, at the sampling instant (at least 60 mVppd at ss) | 119 mVppd | 180 mVppd | 87 mVppd | extracted | lane |
| Horizontal eye at the summer output (at least 0.40 UI at ss) | 0.90 UI | 0.90 UI | 0.91 UI | extracted | lane |
| Model eye height and width against the lane's (at most 20%) | 5.7%, 1.0% | 2.8%, 1.7% | 4.7%, 0.6% | model, extracted | lane |
| Chain's compression from the half-drive pulse run: main cursor against twice the half-drive one, limit L, gain at the outer level | -2.1%, 568 mV, 0.986 | -3.2%, 649 mV, 0.980 | -1.8%, 454 mV, 0.987 | extracted blocks | lane, model |
| Supply energy per bit (9.14 pJ/bit at tt before the converters' input stages took lvt pfets, CI run of commit 669d904; the plan's 7.5 pJ/bit is listed in `signoff/pending`) | 9.91 pJ/bit | 8.85 pJ/bit | 11.16 pJ/bit | extracted | lane |
| Sampling instant of the trained code: table, lane, eye centre | 938, 941, 939 ps | 336, 341, 340 ps | 904, 903, 905 ps | extracted | lane (DR1) |
| Worst differential return loss, 50 to 800 MHz | -27.7 dB | -17.8 dB | -19.7 dB | schematic | input |

The model's figures and the training are given in the following table.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Eye width at an estimated 1e-12 (at least 0.15 UI at ss) | 0.64 UI | 0.65 UI | 0.63 UI | model | model |
| Reset to READY after 2^16 PRBS31 bits checked (at most 1 ms) | 206 us | 207 us | 206 us | model, logic | model |
| PRBS31 bits checked, errors | 65880, 0 | 66488, 0 | 65800, 0 | model, logic | model |
| Trained codes: CTLE, tap, interpolator, threshold, trims | 3, 3, 20, 21, 0 | 2, 2, 45, 27, 0 | 4, 3, 25, 16, 0 | model, logic | model |
| Data level and threshold range | 81, 253 mV | 115, 261 mV | 61, 223 mV | extracted blocks | model |
| Interpolator step, smallest and largest, and DNL | 15.9, 21.7 ps, 0.19 | 15.5, 21.1 ps, 0.21 | 12.1, 27.4 ps, 0.40 | schematic | model |
| Code table: latest settling of an edge to 1 ps a period, and of the load delay to 0.25 ps a clk_div cycle | 6.9, 13.1 ns | 7.7, 13.3 ns | 6.1, 11.7 ns | schematic | model |

The CTLE code is the host's setting, which the model picks as the lowest code whose worst-case eye is within 10% of the widest. The same trim code was trained on all four slicers, because the four slicers are one drawn cell and these runs have no mismatch.

The block benches and the logic give the figures in the following table. The logic bench, the offset bench and the drawn core's rows come from the sign-off run of section 1, except the trim check; the slicer bench's and the trim check's rows come from runs of those benches on 2026-12-21 that name their commit, and the other rows from runs of each bench made on 2026-12-20 while its block was designed, with the first-cut slicer where a slicer is in the bench. The sign-off run does not run benches that no row uses.

| Figure | Value | Source | Run |
|---|---|---|---|
| Logic bench: cases passed, unknown outputs after reset, calibration failure reported | 25 of 25 on Icarus and 25 of 25 on Verilator, 0 (Icarus), yes | logic | logic |
| Logic through the stock OpenROAD flow (sky130hd, ss_100C_1v60 and ff_n40C_1v95, 5% derate): cells, area, route violations, worst setup and hold slack | 5,497 cells and 59,015 um2 without well taps, 0 violations, -10.128 ns (slow; +0.274 ns fast), +0.115 ns | logic | flow, commit e500ea0 |
| Even/odd sampling-instant skew of the drawn core with mismatch, worst of ten seeds (at most 12 ps) | 2.76 ps (tt) | extracted | core, dcore.toml, tt |
| Drawn core: area (at most 0.05 mm2), extracted wiring capacitance; slicer and summer | 48,880 um2, 3,430 fF; 17,551 um2 and 1,442 fF, 1,901 um2 and 218 fF | extracted | dcore.toml (drc, lvs, pex; CI run of commit 4e739ab) |
| First-tap loop at ss, 20 mV in: clock edge until the other summer stays within 5% of the tap step or 1 mV, at tap codes 0, 2, 8 and 31 (goal at most 575 ps); later SR output; lowest tap_s | 641.6, 641.6, 625.3 ps and no flip at code 31; 452.6, 452.1, 488.2 ps; 1.22, 0.86, 0.70, 0.36 V | extracted | core, ss, no mismatch |
| Slicer offset before trim, one sigma, twenty seeds (even data slicer; even error, odd data and odd error slicers) | 19.8 mV (17.3, 18.3, 17.5 mV) | extracted | offset, tt |
| Slicer offset after trim, worst of four slicers in twenty seeds (at most 12 mV) | 1.50 mV | extracted | offset, tt |
| Even/odd skew with mismatch, worst of ten seeds (at most 12 ps) | 5.42 ps (tt), 6.44 ps (ss), 6.50 ps (ff) | extracted | skew |
| Even/odd skew without mismatch, worst of eight codes | 0.004 ps (tt), 0.014 ps (ss), 0.001 ps (ff) | schematic | skew, runs without mismatch on commit 20f253d |
| clk_div under the walked codes 63 to 20 and 8 to 16: shortest high and low, periods | 2575 and 2425 ps, 4999.9 to 5021.7 ps (tt), 2606 and 2394 ps, 4999.9 to 5021.2 ps (ss), 2563 and 2437 ps, 5000.0 to 5027.6 ps (ff) | schematic | dr2_walk, review/walk.toml (commit 20f253d) |
| Slicer threshold ends on the slicer's own bench, input common mode 1.3 V | +293 and -298 mV (tt), +238.5 and -241.5 mV (ss), +351.5 and -358.5 mV (ff) | extracted | slicer (commit 021da44) |
| Slicer trim ends on the slicer's own bench, input common mode 1.3 V; smallest and largest trim step (each within 25% of the corner's mean) | -105.5 to +102 mV, 3.13 and 3.45 mV (tt); -87.5 to +85.5 mV, 2.51 and 2.87 mV (ss); -125.5 to +120 mV, 3.60 and 4.07 mV (ff) | extracted | slicer (commit 021da44) |
| Trim search on the core at tap code 0, other half's decisions held and toggling | code -1 on both data slicers either way | extracted | core, tt, `make core-trim` (commit 4007ba5) |
| Clock edge to 95% of the tap step, 20 mV in (at most 575 ps at ss) | 383 ps | schematic | dr3, ss |
| Load enable setup and hold margins, worst of both domains (at least 200 ps) | 365 ps (tt), 432 ps (ss), 288 ps (ff), 332 ps (ss, 1.71 V, -40 C) | schematic | deser |
| Lane at ss, 1.71 V and -40 C: errors, eye, interpolator steps and DNL, agreement | 0 of 128, 116 mVppd and 0.81 UI, 12.3 to 22.4 ps and 0.37 step, 6.9% and 13.8% | schematic, model | lane-cold (commit fd14837) |
| Channel loss at 800 MHz | 14.00 dB | model | make channel |

The slicer bench holds the slicer's input common mode at 1.3 V at every corner. In the lane the slicers sit at the summer's output common mode, which differs from corner to corner, and there the threshold and trim ends differ from the two slicer rows above, so those rows do not scale a code in the lane. The model's slicer tables, from which the logic's codes are trained, are measured at the summer's output common mode of each corner.

The skew bench puts the extracted slicers on both clocks and the deserialisers and dividers as the charge that their clock pins draw on an edge (26 fF a deserialiser and 3.8 fF a divider at tt, from a scratch run on commit 14c2cf5). It moves the eight unit lines of each code step together, the sign line a step later, and holds code 0 for 10.2 ns from the operating point and each later code for six periods and an eighth. Each code's skew is read from its last edges once the edges move under 0.3 ps a period and the skew under 0.2 ps, and the bench prints when each code's edges settled and the seed's CPU seconds. The lane's eye at tt is drawn in `doc/figures/eye_tt.png` (lane, tt), the training on the model in `doc/figures/training_trace.png` (model, tt) and the model's bathtub in `doc/figures/bathtub_ss.png` (model, ss), each drawn by `make figures` on commit 9dd9f9d, whose lane and model runs give the same figures as the sign-off run of section 1; the channel's loss is in `doc/figures/channel_loss.png` (model, `make channel`) and the drawn core in `doc/figures/dcore_layout.png` (`make layout-figure`, commit 4e739ab).

The crossings of the specification's range were each run once outside CI by `make crossed`, with the summer and slicer extracted as in the sign-off (`review/crossed.toml` and `review/crossed_core.toml`; c2c_idle and dr2 on commit 20f253d, the rest on commit 09d2f5c, whose cells and decks for those benches are unchanged in commit 20f253d), and the skew bench at the cold points by `make skew-cold` (`review/skew_cold.toml`, commit 20f253d). The results are given in the following table, failures too. The corners are ss, 1.71 V, -40 C (ss cold); ff, 1.71 V, 125 C (ff hot); tt, 1.71 V, -40 C (tt cold); ss, 1.71 V, 125 C with resistors and capacitors low; and ff, 1.89 V, -40 C with resistors and capacitors high. The locked corners are unchanged.

| Bench | Figure (limit) | ss cold | ff hot | tt cold | ss, passives low | ff, passives high |
|---|---|---|---|---|---|---|
| input | return loss (at most -10 dB) | -24.5 dB | -27.1 dB | -26.2 dB | -27.1 dB | -24.4 dB |
| ctle_ac | peaking over codes 0 to 7 | 2.27 to 11.12 dB | 2.94 to 9.43 dB | 1.99 to 10.54 dB | 2.76 to 8.90 dB | 2.93 to 12.74 dB |
| dr3 | clock edge to 95% of the tap step (at most 575 ps) | 602.5 ps, missed | 446.9 ps | no flip, missed | no flip, missed | 358.3 ps |
| deser | smallest load-enable margin (at least 200 ps), word timing | 369 ps, met | 359 ps, met | 525 ps, met | 416 ps, met | 357 ps, met |
| slicer | later SR output, 20 mV (at most 420 ps) | 441.9 ps, missed | 329.0 ps | 377.5 ps | 434.4 ps, missed | 267.3 ps |
| offset | trimmed offset without mismatch (at most 12 mV) | 0.76 mV | 0.25 mV | 0.75 mV | 1.49 mV | 0.87 mV |
| c2c_idle | converters' bias settling; rest within 10% of a rail | 9.44 ns, rest | 5.59 ns, rest | 8.10 ns, rest | 5.66 ns, rest | 9.32 ns, rest |
| dr2 | clk_div periods under the walked codes | 4979.6 to 5005.9 ps | 4978.0 to 5007.9 ps | 4976.7 to 5002.4 ps | 4977.7 to 5000.7 ps | 4978.7 to 5005.9 ps |
| skew | even/odd skew with mismatch, worst of ten seeds (at most 12 ps) | 9.31 ps, met | | 6.99 ps, met | | |
| core | first-tap loop at tap codes 0, 2, 8 and 31 (goal 575 ps) | 615.8, 618.9, 609.3 ps, no flip at 31 | | | | |

Three things missed there. The dr3 bench prints no flip at tt, 1.71 V, -40 C and at ss with the passives low, as it does at the locked tt and ss corners on the extracted core, because it cancels the tap with a gain read where the summer compresses and puts 11 mV rather than 20 mV into the slicer. The slicer's later SR output misses 420 ps at the two slow crossings, as it does at ss (434.1 ps), from the SR latch's slow rising output. The core's loop at the cold slow crossing misses as it does at ss. Each is listed in `signoff/pending`. The converters' bias settles in 9.44 ns at ss cold and 9.32 ns at ff with the passives high, above the 8.3 ns of the locked corners, so `review/skew_cold.toml` holds each code two periods longer than the sign-off, and every deserialiser and offset figure holds. The skew at ff, 1.71 V, -40 C reads 5.51 ps. Before the converters' input pfets were lvt devices (commit 9feb8a9), the same runs read -22.55 ps at ss cold, with three seeds that never settled, 15.29 ps at tt cold and 14.05 ps at ff, 1.71 V, -40 C (failure note 62).

## 2. Building and testing

A fresh machine with the tools named in section 3 needs two commands. The first sets up the Python environment, builds every netlist and runs the transistor lane at the typical corner. The second runs the tests.

```
make setup lane
make test
```

`make` alone builds the leaf netlists into `build/cells/`, the channel netlist into `build/channel/` and the decision core's layout into `build/mag/` (Magic, from `layout/dcore.tcl`), and `make layout-figure` redraws `doc/figures/dcore_layout.png` with KLayout's Python module (`$PYTHON_EXE` on this machine). `make figures` reruns the lane at tt and the model bench at tt and ss, and redraws the eye, the training trace and the bathtub. `make logic` runs the logic bench, and `make input`, `make dr2` and `make dr3` run the return-loss bench and the review runs at the typical corner. `make flow` takes the logic through the stock OpenROAD flow from `review/flow.toml`, `make lane-cold` runs the lane at ss, 1.71 V and -40 C from `review/cold.toml`, `make skew` runs the skew bench with its ten mismatch seeds at tt, ss and ff as the sign-off does, `make skew-cold` runs it at ss, tt and ff at 1.71 V and -40 C from `review/skew_cold.toml`, with each code held two periods longer, `make crossed` runs the block benches once at the five crossings of the range from `review/crossed.toml` and the core's loop at ss, 1.71 V, -40 C from `review/crossed_core.toml`, `make clock-idle` holds and stops the bench clocks at tt, ss, ff and ss, 1.71 V, -40 C from `review/idle.toml`, and `make dr2-walk` runs the walked interpolator sequences at tt, ss and ff from `review/walk.toml`. `make core-trim` runs the trim search on the core at tap code 0, tt, with the other half's decisions held and then toggling, and passes only if both data slicers find the same code either way. `make` also builds the walker that the dr2_walk deck runs beside ngspice, so Icarus Verilog is needed.

The CPU time of each bench in the sign-off run of section 1 (commit 1cf437f) is given in the following table, as each bench's script or `.ci/run` printed it. Those runs shared the machine's eight cores, with the two configurations side by side and almost nothing else running. The whole of `.ci/run` took 5,040 CPU seconds (84 CPU minutes) and 936 s (16 minutes) on eight cores (build and tests in about 1.5 minutes, sign-off 847 s: dcore.toml 263 CPU s and iroscan.toml 4,672 CPU s), within the plan's 180 CPU minutes and 40 minutes; the skew row's thirty seeds took about 2,070 CPU s of it. On a two-core machine it would take at least 42 minutes, the CPU seconds over two cores. The same benches read two to three times as many CPU seconds in the earlier CI runs, such as 12,288 CPU seconds and 36 minutes for commit c3de3d0, so a bench's CPU time depends on the machine as much as on its deck.

Within one sign-off run the model and lane benches of a corner make each block run once: the first bench to reach a run makes it and keeps its files, and the other waits for it and copies them. A run is known by its deck and the lines of every file it includes, so a fault's patched copy, another corner or another seed never shares one. In the run of section 1 the lane made them.

| Bench | tt | ss | ff | Note |
|---|---|---|---|---|
| lane | 419 s | 417 s | 501 s | of which the block runs 258, 229 and 282 s (the code table 123 to 138 s, the pulse runs and the half-drive run 38 to 44 s) and the transistor deck 155, 184 and 215 s |
| model | 7 s | 7 s | 7 s | block runs copied from the lane's, training 3 s; the model alone makes them in 218 to 230 s at ss (the fault runs) |
| skew | 64 to 76 s a seed | 60 to 76 s a seed | 63 to 77 s a seed | ten seeds a corner, 63.8 ns simulated a seed |
| skew-cold | 102 s a seed | 93 s a seed | 88 s a seed | outside CI (`make skew-cold`, commit 20f253d), the mean of ten seeds at tt, ss and ff at 1.71 V, -40 C, 83.8 ns simulated a seed; 2,807 CPU s in all |
| core (dcore.toml) | 47 to 65 s a seed | 51.5 s a seed | 114 s a seed | 263 CPU s for the whole of dcore.toml in the run of section 1 (659 CPU s in the run of commit 669d904): ten seeds at tt, one loop run at ss, DRC, LVS, extraction and one fault; a seed at ss and ff timed on commit db93807 |
| offset | 48 s a seed | | | twenty seeds at tt; one seed timed alone (commit 4007ba5) |
| slicer | about 1,100 s | about 1,100 s | about 1,100 s | outside CI, wall time with the three corners at once (commit 021da44) |
| logic | 114 s | | | once, no corner: Icarus 83 s, Verilator 31 s of which its build 15 s |
| flow | 2,305 s | | | outside CI (`make flow`), once, no corner; 1,295 s wall with two router threads (flow, commit e500ea0) |
| input | under 10 s | under 10 s | under 10 s | |
| faults | | about 800 s | | ctle_load, ctle_capacitor and summer_wire_load rerun the model at ss (218 to 230 s each), lms_sign the logic bench, termination_leg the input bench, tap_route_crossed the core's LVS (dcore.toml) |
| clock-idle | 54 s | 54 s | 59 s | outside CI (`make clock-idle`, commit 2a8cfe5, before the lvt input stages), and 55 s at ss, 1.71 V, -40 C |
| crossed | | | | outside CI (`make crossed`), about 5,530 CPU s for 41 runs (slicer 377 to 536 s, dr2 about 220 s, deser 156 to 195 s) |
| core-trim | 291 s | | | outside CI (`make core-trim`, commit 5b6554b) |
| dr2_walk | 672 s | 567 s | 555 s | outside CI (`make dr2-walk`, commit ad96444) |

The Python packages are listed in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb). Every one of them is served by the package index, so none is replaced. The logic bench needs Icarus Verilog 13 and Verilator 5.046 on the PATH.

## 3. Sign-off

The project is signed off by the `signoff` command, which must be installed on the machine together with ngspice, xschem, Magic, Icarus Verilog, Verilator and the SKY130 PDK under `$PDK_ROOT`. It has two configurations. `signoff run signoff/iroscan.toml` runs every bench of the receiver at the typical, slow and fast corners, with the summer and slicer extracted from their layouts, and holds each figure to the specification's limits, which are copied unchanged into `signoff/iroscan.limits.toml`. `signoff run signoff/dcore.toml` checks the drawn decision core (DRC, LVS and extraction of the summer, the slicer and the core) and runs the `core` bench on its extraction against `signoff/dcore.limits.toml`. Each plants the faults of `tests/faults/` that it lists. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict is SIGNOFF OPEN. Continuous integration (`.ci/run`) builds everything, runs the tests and both sign-off runs, prints the pending list, and fails on any verdict other than PASS or OPEN.

Continuous integration runs the two configurations side by side and prints each one's CPU seconds and the whole run's wall time. The whole `.ci/run` of commit 1cf437f, on a clean clone with an empty HOME, passed its build and its tests (471 tests and one listed miss), and both configurations ended SIGNOFF OPEN on their pending items alone: `signoff/dcore.toml` on the first-tap loop's goal, and `signoff/iroscan.toml` on the flow rows and the ctle_capacitor fault. Every row of the specification that runs in CI was met at every corner, the skew at worst 6.50 ps (ff), with the model's eye height within 5.7% of the lane's.

The planted faults are given in the following table. A fault that is not caught stays in as a listed miss in `signoff/pending`.

| Fault | Slip | Caught by |
|---|---|---|
| termination_leg | one termination leg drawn ten times too long | return_loss (input) |
| summer_wire_load | the drawn core's route loads on the summer outputs entered in pF in place of fF | model_eye_width (model, ss): -0.148 UI |
| tap_route_crossed | the odd slicer's two tap routes landed on the even summer's tap pins the wrong way round | LVS of the core (dcore.toml) |
| ctle_load | the CTLE's load resistors drawn 24.3 um long in place of 2.43 um | model_eye_width (model, ss): -0.148 UI |
| lms_sign | the first-tap LMS update takes the inverted previous bit | logic_bench (logic) |
| ctle_capacitor | the CTLE's degeneration capacitor drawn 160 um square in place of 16 um | not caught: the model's eye width at ss is 0.504 UI, and the transistor lane with the fault reads 298 mVppd and 0.712 UI with no errors (lane, ss, scratch run on commit 9f3b6a4), so the row can't see it; a listed miss |

## 4. Not yet built

The following parts of the specification are not built in this release. Each has a row in `signoff/pending`.

- The first-tap loop within 575 ps at ss with a make-before-break tap drive: three attempts on the latch and the summer did not meet it, and none of them is in the landed circuits; the second-cut core reads 641.6 ps at tap codes 0 and 2 and does not flip at code 31 (core, ss).
- The logic's setup time at 200 MHz: the stock OpenROAD flow (`make flow`, outside CI for its cost) routes it with no violation and +0.115 ns of hold slack, but reads -10.128 ns of setup slack at the slow corner (flow, commit e500ea0), because each clk_div module does a byte's work in one cycle.
- The eye scan and the datasheet.
