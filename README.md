# iroscan

iroscan is a 1.6 Gb/s NRZ receiver slice for SKY130 at 1.8 V. It takes a differential signal from the pads across a 1.2 m backplane, equalises it with a CTLE and a one-tap DFE, decides even and odd bits in two mirrored half-rate paths, and deserialises them to words for a 100 MHz host.

## 1. Design

The receiver uses half-rate clocking (1 UI is 625 ps, the sampling clock is 800 MHz) and same-level switching. In each summer the data pair and the first-tap pair are two source-coupled pairs on one transistor level, each with its own tail of identical unit devices, dotted into one pair of loads. The even summer's tap is driven by the odd data slicer's SR latch and the reverse. The even and odd halves are mirror images in devices and wiring, and their clocks come from two identical CML-to-CMOS converters on the interpolator output with swapped inputs, so neither half samples, resolves or feeds back first.

```
 rxp/rxn                     even half                                  d_e[3:0] e_e[3:0]
 --[rx_term]--[ctle]--+--[summer_e]--+--[slicer de]--[SR]--+--[deser4 x2]--+
                      |      ^  tap  +--[slicer ee]--[SR]  |               |
                      |      +---------- odd decision -----+               +--> logic (not yet built)
                      |      v  tap                        |               |
                      +--[summer_o]--+--[slicer do]--[SR]--+--[deser4 x2]--+
                             odd half+--[slicer eo]--[SR]
 ck I/Q --[ckbuf]--[pi]--[c2c_e, c2c_o]--[clkbuf]--> slicer and deserialiser clocks, div4 --> clk_div
```

Every leaf block is an xschem schematic in `cells/`, with the reason for each size beside the device. The levels above them are hand-written SPICE in `spice/`: the decision core (`dcore`), the clock path (`clocking`) and the lane (`iroscan`). The channel is a model of the project's own (`model/channel.py`), written as an RLGC ladder with a lossless line for the delay.

## 2. Results

RESULTS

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
| trim_de, trim_do, trim_ee, trim_eo (bits 0 to 5) | in | slicer offset trims, two's complement |
| thr0 to thr6 | in | error slicer threshold, two's complement, shared by both halves |
| cal | in | calibration mode: the CTLE gates are opened and tied to the input common mode |
| d_e0 to d_e3, d_o0 to d_o3 | out | even and odd data words, bit 0 the earliest |
| e_e0 to e_e3, e_o0 to e_o3 | out | even and odd error slicer words |
| clk_div | out | 200 MHz word clock |
| vdd, vss | supply | 1.8 V |

The interpolator code map puts code c = 16q + k (quadrant q, step k) on the lines so that one unit line changes a step and a sign changes only while its pair holds no unit (`model/picode.py`).

## 4. Building and testing

A fresh machine with the tools named in section 5 needs two commands. The first sets up the Python environment, builds every netlist and runs the transistor lane at the typical corner. The second runs the tests.

```
make setup lane
make test
```

`make` alone builds the leaf netlists into `build/cells/` and the channel netlist into `build/channel/`. `make figures` reruns the lane and redraws the eye plot. `make input`, `make dr2` and `make dr3` run the return-loss bench and the review runs at the typical corner.

The Python packages are listed in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest). Every one of them is served by the package index, so none is replaced.

## 5. Sign-off

The project is signed off by the `signoff` command, which must be installed on the machine together with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/iroscan.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/iroscan.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict is SIGNOFF OPEN. Continuous integration (`.ci/run`) builds everything, runs the tests and the sign-off, and prints the pending list.

## 6. Not yet built

The following parts of the specification are not built in this release. Each has a row in `signoff/pending`.

- The logic (register block, sequencer, PRBS generator and checker, LMS, eye scan, 8:16 gearbox), its cocotb bench and its OpenROAD flow. The lane's codes come from the model's first search on block runs, not from the logic. When it is built, the sequencer must wait in an IDLE state after reset and begin calibration only when the host writes the start bit, after it has set the CTLE code, so that a late register write or a late neighbour does not train the lane at the reset code.
- The model's statistical eye at 1e-12, training on the model, and the agreement of model and transistors.
- The skew and offset benches with mismatch.
- The drawn decision core and its extraction.
- The eye scan, the datasheet and the four planted faults.
- The slow and fast corners of the lane.
