offset slicer trim search from the decisions at zero input, and offsets before and after trim
* ==============================================================================
* offset.sp   slicer trim search and offsets before and after trim
* ==============================================================================

.include ../spice/dcore.spice
.include ../spice/dcore_routes.spice

.param first_edge=50p

* The operating point never converges by plain Newton iterations here, so
* each run goes straight to gmin stepping (noopiter below), which 1 Gohm from
* every node to ground shortens. The shunts move a trim ladder's output by
* about 1e-5 of its range.
.option rshunt=1e9

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vsupply  vdd   0     {vdd}
iref     vdd   iref  20u
xbias    iref  vbn   vdd 0  bias

* ------------------------------------------------------------------------------
* Front end in cal mode
* ------------------------------------------------------------------------------

* rx_term makes the common mode that cal mode ties the CTLE gates to. The pads
* are AC-coupled on the board, so nothing else holds them at DC.
vcal     cal   0     {vdd}
xterm    rxp rxn inp inn vcm vdd 0 rx_term
xctle    inp inn vcm ctp ctn 0 0 0 cal vbn vdd 0 ctle

* ------------------------------------------------------------------------------
* Clock drivers, one rising edge a run
* ------------------------------------------------------------------------------

* Every run asks each slicer for one decision, so both halves take their first
* edge together and the run ends before the next one. The latches start from a
* held zero, because from the balanced operating point that they would
* otherwise find the first decision takes over a nanosecond to show.
.subckt clkinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

vclk_e   ck_e_in  0  pulse({vdd} 0 {first_edge-25p} 50p 50p 1n 2n)
vclk_o   ck_o_in  0  pulse({vdd} 0 {first_edge-25p} 50p 50p 1n 2n)
xdrv_e   ck_e_in  clk_e  vdd 0  clkinv
xdrv_o   ck_o_in  clk_o  vdd 0  clkinv
cck_e    clk_e    0  30f
cck_o    clk_o    0  30f

.ic v(d_e)=0 v(d_o)=0 v(e_e)=0 v(e_o)=0

* ------------------------------------------------------------------------------
* Probes at the slicer inputs
* ------------------------------------------------------------------------------

* A current between a summer's outputs moves both slicers of its half, and a
* source in series with the error slicer's positive input moves that slicer
* alone, so every slicer takes its own input in each run.
iprobe_e   sum_en  sum_ep  dc 0
iprobe_o   sum_on  sum_op  dc 0
vprobe_ee  ee_in   sum_ep  dc 0
vprobe_eo  eo_in   sum_op  dc 0

* ------------------------------------------------------------------------------
* Codes: tap 0 and threshold 0 as in CAL, one trim code a slicer
* ------------------------------------------------------------------------------

* The control section sets each slicer's signed trim code as a voltage.
.subckt bits code t0 t1 t2 t3 t4 t5 vdd=1.8
bport  port  0  v=v(code) < -0.5 ? v(code) + 64 : v(code)
b0     t0    0  v={vdd}*(floor(v(port)/1)  - 2*floor(v(port)/2))
b1     t1    0  v={vdd}*(floor(v(port)/2)  - 2*floor(v(port)/4))
b2     t2    0  v={vdd}*(floor(v(port)/4)  - 2*floor(v(port)/8))
b3     t3    0  v={vdd}*(floor(v(port)/8)  - 2*floor(v(port)/16))
b4     t4    0  v={vdd}*(floor(v(port)/16) - 2*floor(v(port)/32))
b5     t5    0  v={vdd}*(floor(v(port)/32) - 2*floor(v(port)/64))
.ends

vtap     tap      0  0
vthr     thr      0  0
vcode_de signed_de  0  0
vcode_ee signed_ee  0  0
vcode_do signed_do  0  0
vcode_eo signed_eo  0  0
xbits_de signed_de  tde0 tde1 tde2 tde3 tde4 tde5  bits vdd={vdd}
xbits_ee signed_ee  tee0 tee1 tee2 tee3 tee4 tee5  bits vdd={vdd}
xbits_do signed_do  tdo0 tdo1 tdo2 tdo3 tdo4 tdo5  bits vdd={vdd}
xbits_eo signed_eo  teo0 teo1 teo2 teo3 teo4 teo5  bits vdd={vdd}

* ------------------------------------------------------------------------------
* Decision core, error slicers and their loads
* ------------------------------------------------------------------------------

xdcore   ctp ctn clk_e clk_o tap tap tap tap tap
+        tde0 tde1 tde2 tde3 tde4 tde5 tdo0 tdo1 tdo2 tdo3 tdo4 tdo5
+        sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vbn vdd 0 dcore
xroutes  ctp ctn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob 0 dcore_routes
xerr_e   ee_in sum_en clk_e e_e e_eb tee0 tee1 tee2 tee3 tee4 tee5
+        thr thr thr thr thr thr thr vdd 0 slicer
xerr_o   eo_in sum_on clk_o e_o e_ob teo0 teo1 teo2 teo3 teo4 teo5
+        thr thr thr thr thr thr thr vdd 0 slicer

* summer outputs to the error slicers, 60 um each, and the deserialiser inputs
cw_ep    sum_ep  0  9f
cw_en    sum_en  0  9f
cw_op    sum_op  0  9f
cw_on    sum_on  0  9f
cdes_de  d_e     0  10f
cdes_do  d_o     0  10f
cdes_ee  e_e     0  10f
cdes_eo  e_o     0  10f

.control
set num_threads=1
option noinit
option klu
option noopiter

* Every run keeps its plot, and with every node saved the lookups in them
* came to cost more than a second a run by the last one.
save v(vdd) v(clk_e) v(clk_o) v(sum_ep) v(sum_en) v(sum_op) v(sum_on)
save v(d_e) v(e_e) v(d_o) v(e_o)

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* Inputs are differential at the slicer inputs: the summer outputs just
* before the edge, less their level at zero input, as the offset rows have
* always been read, so the CTLE's and summer's offsets count in each slicer's.
* A flip point is the input above which a slicer decides one.
let raw_span     = 0.096
let raw_runs     = 3
let read_span    = 0.008
let read_runs    = 6
let search_runs  = 8
let read_delay   = 0.7e-9
let lead_time    = 20e-12
let stop         = 0.95e-9
set stop         = "$&stop"

* ------------------------------------------------------------------------------
* State of each slicer
* ------------------------------------------------------------------------------

* low and high bracket the split, since their decisions at zero input differ.
* The size of the flip at code 0 (raw), at low and at high is bracketed from
* below and above, and a bracket is closed once a decision has crossed it.
foreach name de ee do eo
  let code_$name         = 0
  let probe_$name        = 0
  let decision_$name     = 0
  let low_$name          = -32
  let high_$name         = 31
  let at_low_$name       = 0
  let at_high_$name      = 0
  let at_zero_$name      = 0
  let raw_below_$name    = 0
  let raw_above_$name    = raw_span
  let raw_closed_$name   = 0
  let low_below_$name    = 0
  let low_above_$name    = read_span
  let low_closed_$name   = 0
  let high_below_$name   = 0
  let high_above_$name   = read_span
  let high_closed_$name  = 0
  let reads_low_$name    = 1
end
foreach half e o
  let ohms_$half   = 1500
  let rest_$half   = 0
  let drive_$half  = 0
  let series_$half = 0
end
let rest_shift = 0
let vhalf      = 0
let run        = 0
let runs       = search_runs + raw_runs + read_runs

while run < runs

  * ----------------------------------------------------------------------------
  * Codes and inputs of this run
  * ----------------------------------------------------------------------------

  * Runs 0 and 1 try the ends of the range, the next six halve each bracket,
  * starting at code 0, then come the raw reading at code 0 and the readings
  * at low and high.
  foreach name de ee do eo
    let probe_$name = 0
    let sign = 1 - 2 * at_zero_$name
    if run = 0
      let code_$name = -32
    end
    if run = 1
      let code_$name = 31
    end
    if run >= 2 & run < search_runs
      let code_$name = low_$name + ceil((high_$name - low_$name) / 2)
    end
    if run >= search_runs & run < search_runs + raw_runs
      let code_$name = 0
      let probe_$name = sign * 0.5 * (raw_below_$name + raw_above_$name)
    end

    * Of low and high, the one still in the running whose bracket is wider
    if run >= search_runs + raw_runs
      let low_width  = low_above_$name - low_below_$name
      let high_width = high_above_$name - high_below_$name
      let reads_low_$name = 1
      if high_below_$name > low_above_$name
        let reads_low_$name = 1
      else
        if low_below_$name > high_above_$name
          let reads_low_$name = 0
        else
          if high_width > low_width
            let reads_low_$name = 0
          end
        end
      end
      if reads_low_$name = 1
        let code_$name = low_$name
        let probe_$name = (1 - 2 * at_low_$name) * 0.5 * (low_below_$name + low_above_$name)
      else
        let code_$name = high_$name
        let probe_$name = (1 - 2 * at_high_$name) * 0.5 * (high_below_$name + high_above_$name)
      end
    end
    let value = code_$name
    set value = "$&value"
    alter vcode_$name = $value
  end

  * The data slicer's input comes from the current, the error slicer's from
  * the current and its series source together.
  foreach half e o
    let drive_$half = probe_d$half / ohms_$half
    let value = drive_$half
    set value = "$&value"
    alter iprobe_$half = $value
    let series_$half = probe_e$half - probe_d$half
    let value = series_$half
    set value = "$&value"
    alter vprobe_e$half = $value
  end

  tran 10p $stop 0 50p

  * ----------------------------------------------------------------------------
  * Inputs reached and decisions
  * ----------------------------------------------------------------------------

  let vhalf = 0.5 * v(vdd)[0]
  let input_e = v(sum_ep) - v(sum_en)
  let input_o = v(sum_op) - v(sum_on)
  let output_de = v(d_e)
  let output_ee = v(e_e)
  let output_do = v(d_o)
  let output_eo = v(e_o)
  foreach half e o
    let edge = -1
    meas tran edge when v(clk_$half)=$&vhalf rise=1
    let moment = edge - lead_time
    let found = 0
    meas tran found find input_$half at=$&moment
    if run = 0
      let rest_$half = found
    end
    let reached = found - rest_$half
    if drive_$half = 0
      if abs(reached) > rest_shift
        let rest_shift = abs(reached)
      end
    else
      if reached / drive_$half > 100
        let ohms_$half = reached / drive_$half
      end
    end
    let moment = edge + read_delay
    foreach kind d e
      let found = 0
      meas tran found find output_$kind$half at=$&moment
      let decision_$kind$half = 0
      if found > vhalf
        let decision_$kind$half = 1
      end
    end
    let probe_d$half = reached
    let probe_e$half = reached + series_$half
  end

  * ----------------------------------------------------------------------------
  * Brackets
  * ----------------------------------------------------------------------------

  * A decision equal to the one at zero input has not yet reached the flip, so
  * the flip's size is above the probe's; otherwise it is below.
  foreach name de ee do eo
    let decision = decision_$name
    if run = 0
      let at_low_$name = decision
    end
    if run = 1
      let at_high_$name = decision
    end
    if run >= 2 & run < search_runs
      if run = 2
        let at_zero_$name = decision
      end
      if decision = at_low_$name
        let low_$name = code_$name
      else
        let high_$name = code_$name
      end
    end
    let size = abs(probe_$name)
    if run >= search_runs & run < search_runs + raw_runs
      if decision = at_zero_$name
        if size > raw_below_$name
          let raw_below_$name = size
        end
      else
        if size < raw_above_$name
          let raw_above_$name = size
        end
        let raw_closed_$name = 1
      end
    end
    if run >= search_runs + raw_runs
      if reads_low_$name = 1
        if decision = at_low_$name
          if size > low_below_$name
            let low_below_$name = size
          end
        else
          if size < low_above_$name
            let low_above_$name = size
          end
          let low_closed_$name = 1
        end
      else
        if decision = at_high_$name
          if size > high_below_$name
            let high_below_$name = size
          end
        else
          if size < high_above_$name
            let high_above_$name = size
          end
          let high_closed_$name = 1
        end
      end
    end
  end
  echo run $&run codes $&code_de $&code_ee $&code_do $&code_eo decisions $&decision_de $&decision_ee $&decision_do $&decision_eo
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures in mV at the slicer inputs
* ------------------------------------------------------------------------------

* Each slicer keeps the one of low and high whose flip is nearer zero, as the
* calibration keeps the code nearer an even split. A slicer whose decisions at
* zero input are the same at both ends has no split in range, and one whose
* flip lies beyond its reading's span was not read: both print 1000 mV.
let trimmed_mv = 0
let reading_mv = 0
let unsplit    = 0
foreach name de ee do eo
  let raw_$name = 1000
  if raw_closed_$name = 1
    let raw_$name = 500 * (1 - 2 * at_zero_$name) * (raw_below_$name + raw_above_$name)
  end
  let near_low  = 0.5 * (low_below_$name + low_above_$name) + 1 - low_closed_$name
  let near_high = 0.5 * (high_below_$name + high_above_$name) + 1 - high_closed_$name
  let found = low_$name
  let sign = 1 - 2 * at_low_$name
  let nearest = near_low
  let width = low_above_$name - low_below_$name
  if near_high < near_low
    let found = high_$name
    let sign = 1 - 2 * at_high_$name
    let nearest = near_high
    let width = high_above_$name - high_below_$name
  end
  let code_$name = found
  let trimmed_$name = 1000 * sign * nearest
  let step_$name = 1000
  if low_closed_$name = 1 & high_closed_$name = 1
    let step_$name = 500 * (low_below_$name + low_above_$name + high_below_$name + high_above_$name)
  end
  if at_low_$name = at_high_$name
    let trimmed_$name = 1000
    let unsplit = unsplit + 1
  end
  if nearest > read_span
    let trimmed_$name = 1000
  end
  print raw_$name
  print code_$name
  print trimmed_$name
  print step_$name
  if abs(trimmed_$name) > trimmed_mv
    let trimmed_mv = abs(trimmed_$name)
  end
  if 500 * width > reading_mv
    let reading_mv = 500 * width
  end
end
let rest_shift_mv = 1000 * rest_shift

* raw_mv is one slicer's own, so its spread over the samples is one slicer's
* sigma, and it is left out where that flip was not read
if raw_closed_de = 1
  let raw_mv = raw_de
  print raw_mv
end
print trimmed_mv
print reading_mv
print unsplit
print rest_shift_mv
.endc
.end
