offset slicer offsets before and after the trim search, from the CTLE input in cal mode
* ==============================================================================
* offset.sp   slicer offsets before and after trim
* ==============================================================================

.include ../spice/dcore.spice
.include ../spice/dcore_routes.spice

* Trim codes are two's complement, from -32 to 31. Each slicer's search starts
* at its centre and first steps by half its span, both in V at its input.
.param trim_de=0 trim_do=0 trim_ee=0 trim_eo=0
.param centre_de=0 centre_do=0 centre_ee=0 centre_eo=0
.param span_de=80m span_do=80m span_ee=80m span_eo=80m
.param ohms_e=1500 ohms_o=1500
.param period=1.25n first_edge=0.1n

.param port_de={trim_de<0 ? trim_de+64 : trim_de}
.param port_do={trim_do<0 ? trim_do+64 : trim_do}
.param port_ee={trim_ee<0 ? trim_ee+64 : trim_ee}
.param port_eo={trim_eo<0 ? trim_eo+64 : trim_eo}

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
* Clock drivers, 800 MHz, clk_o one UI after clk_e
* ------------------------------------------------------------------------------

.subckt clkinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

vclk_e   ck_e_in  0  pulse({vdd} 0 {first_edge-25p} 50p 50p {period/2-50p} {period})
vclk_o   ck_o_in  0  pulse({vdd} 0 {first_edge+period/2-25p} 50p 50p {period/2-50p} {period})
xdrv_e   ck_e_in  clk_e  vdd 0  clkinv
xdrv_o   ck_o_in  clk_o  vdd 0  clkinv
cck_e    clk_e    0  30f
cck_o    clk_o    0  30f

* ------------------------------------------------------------------------------
* Successive approximation into the summer outputs
* ------------------------------------------------------------------------------

* Ideal differential currents that raise v(sum_xp) - v(sum_xn). After each
* half's first edge, which sees none, its edges take turns between the data
* slicer's level and the error slicer's. Each level is held on a 1 F node and
* steps by half the last step after its slicer's decision, down after a one and
* up after a zero, in a window that starts 0.55 ns after the edge, once the
* other slicer's level is applied.
.param edge_e={first_edge} edge_o={first_edge+period/2}

.subckt approach level decision mid window start=0 span=0 period=1.25n swing=1.8
clevel  level  0      1
rlevel  level  mid    1e15
bstep   0      level  i=v(window)/0.28e-9*{span}*pow(0.5, 1+floor((time-{start})/(2*{period})))*(v(decision)>{swing/2} ? -1 : 1)
.ends

vmid_de  mid_de  0  {centre_de}
vmid_ee  mid_ee  0  {centre_ee}
vmid_do  mid_do  0  {centre_do}
vmid_eo  mid_eo  0  {centre_eo}

vwin_de  win_de  0  pulse(0 1 {edge_e+period+0.55n} 20p 20p 0.26n {2*period})
vwin_ee  win_ee  0  pulse(0 1 {edge_e+2*period+0.55n} 20p 20p 0.26n {2*period})
vwin_do  win_do  0  pulse(0 1 {edge_o+period+0.55n} 20p 20p 0.26n {2*period})
vwin_eo  win_eo  0  pulse(0 1 {edge_o+2*period+0.55n} 20p 20p 0.26n {2*period})

xlevel_de  level_de  d_e  mid_de  win_de  approach start={edge_e+period} span={span_de} period={period} swing={vdd}
xlevel_ee  level_ee  e_e  mid_ee  win_ee  approach start={edge_e+2*period} span={span_ee} period={period} swing={vdd}
xlevel_do  level_do  d_o  mid_do  win_do  approach start={edge_o+period} span={span_do} period={period} swing={vdd}
xlevel_eo  level_eo  e_o  mid_eo  win_eo  approach start={edge_o+2*period} span={span_eo} period={period} swing={vdd}

* turns: the data slicer's level for odd edges, the error slicer's for even
vturn_de  turn_de  0  pulse(0 1 {edge_e+0.5n} 10p 10p {period-20p} {2*period})
vturn_ee  turn_ee  0  pulse(0 1 {edge_e+period+0.5n} 10p 10p {period-20p} {2*period})
vturn_do  turn_do  0  pulse(0 1 {edge_o+0.5n} 10p 10p {period-20p} {2*period})
vturn_eo  turn_eo  0  pulse(0 1 {edge_o+period+0.5n} 10p 10p {period-20p} {2*period})

binject_e  sum_en sum_ep i=(v(turn_de)*v(level_de)+v(turn_ee)*v(level_ee))/{ohms_e}
binject_o  sum_on sum_op i=(v(turn_do)*v(level_do)+v(turn_eo)*v(level_eo))/{ohms_o}

* ------------------------------------------------------------------------------
* Codes: tap 0 and threshold 0 as in CAL, one trim code a slicer
* ------------------------------------------------------------------------------

vtap     tap  0  0
vthr     thr  0  0

vtde0 tde0 0 {vdd*(floor(port_de/1)-2*floor(port_de/2))}
vtde1 tde1 0 {vdd*(floor(port_de/2)-2*floor(port_de/4))}
vtde2 tde2 0 {vdd*(floor(port_de/4)-2*floor(port_de/8))}
vtde3 tde3 0 {vdd*(floor(port_de/8)-2*floor(port_de/16))}
vtde4 tde4 0 {vdd*(floor(port_de/16)-2*floor(port_de/32))}
vtde5 tde5 0 {vdd*(floor(port_de/32)-2*floor(port_de/64))}

vtdo0 tdo0 0 {vdd*(floor(port_do/1)-2*floor(port_do/2))}
vtdo1 tdo1 0 {vdd*(floor(port_do/2)-2*floor(port_do/4))}
vtdo2 tdo2 0 {vdd*(floor(port_do/4)-2*floor(port_do/8))}
vtdo3 tdo3 0 {vdd*(floor(port_do/8)-2*floor(port_do/16))}
vtdo4 tdo4 0 {vdd*(floor(port_do/16)-2*floor(port_do/32))}
vtdo5 tdo5 0 {vdd*(floor(port_do/32)-2*floor(port_do/64))}

vtee0 tee0 0 {vdd*(floor(port_ee/1)-2*floor(port_ee/2))}
vtee1 tee1 0 {vdd*(floor(port_ee/2)-2*floor(port_ee/4))}
vtee2 tee2 0 {vdd*(floor(port_ee/4)-2*floor(port_ee/8))}
vtee3 tee3 0 {vdd*(floor(port_ee/8)-2*floor(port_ee/16))}
vtee4 tee4 0 {vdd*(floor(port_ee/16)-2*floor(port_ee/32))}
vtee5 tee5 0 {vdd*(floor(port_ee/32)-2*floor(port_ee/64))}

vteo0 teo0 0 {vdd*(floor(port_eo/1)-2*floor(port_eo/2))}
vteo1 teo1 0 {vdd*(floor(port_eo/2)-2*floor(port_eo/4))}
vteo2 teo2 0 {vdd*(floor(port_eo/4)-2*floor(port_eo/8))}
vteo3 teo3 0 {vdd*(floor(port_eo/8)-2*floor(port_eo/16))}
vteo4 teo4 0 {vdd*(floor(port_eo/16)-2*floor(port_eo/32))}
vteo5 teo5 0 {vdd*(floor(port_eo/32)-2*floor(port_eo/64))}

* ------------------------------------------------------------------------------
* Decision core, error slicers and their loads
* ------------------------------------------------------------------------------

xdcore   ctp ctn clk_e clk_o tap tap tap tap tap
+        tde0 tde1 tde2 tde3 tde4 tde5 tdo0 tdo1 tdo2 tdo3 tdo4 tdo5
+        sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vbn vdd 0 dcore
xroutes  ctp ctn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob 0 dcore_routes
xerr_e   sum_ep sum_en clk_e e_e e_eb tee0 tee1 tee2 tee3 tee4 tee5
+        thr thr thr thr thr thr thr vdd 0 slicer
xerr_o   sum_op sum_on clk_o e_o e_ob teo0 teo1 teo2 teo3 teo4 teo5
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

* ------------------------------------------------------------------------------
* Search settings
* ------------------------------------------------------------------------------

* slicers 1 to 4: de, ee, do, eo; the data slicer of each half probes on its
* odd edges and the error slicer on its even ones
set names   = ( de ee do eo )
set outputs = ( d_e e_e d_o e_o )
set halves  = ( e e o o )
set turns   = ( 1 2 1 2 )

* probes a slicer in each pass, the first at trim code 0
let probes = vector(3)
let probes[0] = 5
let probes[1] = 3
let probes[2] = 3

* The trim step is about 1.5 mV a code in this deck at tt and 1.8 V. Its doubt
* grows away from 1.8 V, where the other corners lie. After the second pass the
* step is the four slicers' own secant from code 0, pooled.
let raw_span    = 0.08
let trim_step   = 1.5e-3
let step_doubt  = 0.15
let band        = 2e-3
let read_delay  = 0.45e-9
let lead_time   = 30e-12
let period      = 1.25e-9
let first_edge  = 0.1e-9

* slot 0 of every per-slicer vector is unused
let code       = vector(5) * 0
let centre     = vector(5) * 0
let span       = vector(5) * 0 + raw_span
let offset     = vector(5) * 0
let missed     = vector(5) * 0
let raw        = vector(5) * 0
let raw_missed = vector(5) * 0
let outside    = vector(5) * 0
let settled    = vector(5) * 0
let ohms_e     = 1500
let ohms_o     = 1500
let rest_e     = 0
let rest_o     = 0
let rest_shift = 0
let pass       = 0
let retried    = 0
let kept       = vector(5) * 0
let kept_missed = vector(5) * 0

while pass < length(probes)

  * ----------------------------------------------------------------------------
  * One search at the present codes
  * ----------------------------------------------------------------------------

  foreach half e o
    let this = ohms_$half
    set value = "$&this"
    alterparam ohms_$half = $value
  end
  foreach slicer 1 2 3 4
    set name = $names[$slicer]
    let this = code[$slicer]
    set value = "$&this"
    alterparam trim_$name = $value
    let this = centre[$slicer]
    set value = "$&this"
    alterparam centre_$name = $value
    let this = span[$slicer]
    set value = "$&this"
    alterparam span_$name = $value
  end
  reset
  let edges = 2 * probes[pass] + 1
  let finish = first_edge + (edges - 0.5) * period + read_delay + 0.15e-9
  set value = "$&finish"
  tran 10p $value 0 100p

  let vhalf = 0.5 * v(vdd)[0]
  let input_e = v(sum_ep) - v(sum_en)
  let input_o = v(sum_op) - v(sum_on)

  * Input just before each sampling edge, ahead of the slicers' kickback, and
  * each slicer's decision before the next edge
  foreach half e o
    let first = -1
    meas tran first when v(clk_$half)=$&vhalf rise=1
    let level = vector(edges)
    let edge = 0
    while edge < edges
      let moment = first + edge * period - lead_time
      let found = 0
      meas tran found find input_$half at=$&moment
      let level[edge] = found
      let edge = edge + 1
    end
    let level_$half = level
  end
  foreach slicer 1 2 3 4
    set half = $halves[$slicer]
    set output = $outputs[$slicer]
    let first = -1
    meas tran first when v(clk_$half)=$&vhalf rise=1
    let decision = vector(edges)
    let edge = 0
    while edge < edges
      let moment = first + edge * period + read_delay
      let found = 0
      meas tran found find v($output) at=$&moment
      let decision[edge] = 0
      if found > vhalf
        let decision[edge] = 1
      end
      let edge = edge + 1
    end
    let decision_$slicer = decision
  end

  * The first edge after the operating point decides unreliably, so it only
  * reads the rest level. That level must not move between passes, because
  * every pass keeps the sample's mismatch.
  foreach half e o
    let level = level_$half
    if pass = 0
      let trim_step = 1.5e-3 * v(vdd)[0] / 1.8
      let step_doubt = step_doubt + 3 * abs(v(vdd)[0] - 1.8)
      let rest_$half = level[0]
    end
    if abs(level[0] - rest_$half) > rest_shift
      let rest_shift = abs(level[0] - rest_$half)
    end
  end

  * ----------------------------------------------------------------------------
  * Flip points: between the highest level decided zero and the lowest one
  * ----------------------------------------------------------------------------

  * The first pass sets each half's transresistance from the levels that
  * its searches aimed at and the inputs that they reached.
  if pass = 0
    let aimed_e = 0
    let aimed_o = 0
    let reached_e = 0
    let reached_o = 0
    foreach slicer 1 2 3 4
      set name = $names[$slicer]
      set half = $halves[$slicer]
      set turn = $turns[$slicer]
      let level = level_$half
      let first = -1
      meas tran first when v(clk_$half)=$&vhalf rise=1
      let edge = $turn
      while edge < edges
        let moment = first + edge * period - lead_time
        let found = 0
        meas tran found find v(level_$name) at=$&moment
        let aimed_$half = aimed_$half + found ^ 2
        let reached_$half = reached_$half + found * (level[edge] - rest_$half)
        let edge = edge + 2
      end
    end
    let ohms_e = ohms_e * reached_e / aimed_e
    let ohms_o = ohms_o * reached_o / aimed_o
  end

  foreach slicer 1 2 3 4
    set half = $halves[$slicer]
    set turn = $turns[$slicer]
    let level = level_$half
    let decision = decision_$slicer
    let zero_found = 0
    let one_found = 0
    let zero = -1
    let one = 1
    let edge = $turn
    while edge < edges
      let relative = level[edge] - rest_$half
      if decision[edge] = 0 & relative > zero
        let zero = relative
        let zero_found = 1
      end
      if decision[edge] = 1 & relative < one
        let one = relative
        let one_found = 1
      end
      let edge = edge + 2
    end
    let missed[$slicer] = 1
    let offset[$slicer] = centre[$slicer] + 2 * span[$slicer]
    if zero_found = 0
      let offset[$slicer] = centre[$slicer] - 2 * span[$slicer]
    end
    if zero_found & one_found
      let missed[$slicer] = 0
      let offset[$slicer] = 0.5 * (zero + one)
    end
    if pass = 0
      let raw[$slicer] = offset[$slicer]
      let raw_missed[$slicer] = missed[$slicer]
    end

    * a second try of the last pass keeps the finer reading where it had one
    if retried = 1 & kept_missed[$slicer] = 0
      let offset[$slicer] = kept[$slicer]
      let missed[$slicer] = 0
    end
  end

  let shown = 1000 * offset
  echo pass $&pass codes $&code offsets_mv $&shown missed $&missed

  * ----------------------------------------------------------------------------
  * Codes and searches of the next pass
  * ----------------------------------------------------------------------------

  * The secant from code 0 weighs each slicer by its code.
  if pass = 1
    let rise = 0
    let codes = 0
    foreach slicer 1 2 3 4
      if missed[$slicer] = 0 & raw_missed[$slicer] = 0
        let rise = rise + (offset[$slicer] - raw[$slicer]) * code[$slicer]
        let codes = codes + code[$slicer] ^ 2
      end
    end
    if codes >= 25
      let secant = rise / codes
      if secant > 0.5 * trim_step & secant < 2 * trim_step
        let trim_step = secant
        let step_doubt = 0.05
      end
    end
  end

  * A positive code raises the threshold by about one trim step a code. The
  * search at the next code spans the doubt of this reading, of the trim step
  * and of the slicers' memory.
  let last = length(probes) - 1
  foreach slicer 1 2 3 4
    let reading = span[$slicer] * 2 ^ (1 - probes[pass])
    let move = -floor(offset[$slicer] / trim_step + 0.5)
    let next = code[$slicer] + move
    let outside[$slicer] = 0
    if next > 31
      let next = 31
      if code[$slicer] = 31
        let outside[$slicer] = 1
      end
    end
    if next < -32
      let next = -32
      if code[$slicer] = -32
        let outside[$slicer] = 1
      end
    end
    let move = next - code[$slicer]
    let settled[$slicer] = 0
    if move = 0 & missed[$slicer] = 0
      let settled[$slicer] = 1
    end
    if pass < last
      let centre[$slicer] = offset[$slicer] + move * trim_step
      let span[$slicer] = reading + band + 0.5 * trim_step + step_doubt * abs(move) * trim_step
      let code[$slicer] = next
    end
  end

  * A last pass that misses a flip is run once more over four times the span.
  let again = 0
  foreach slicer 1 2 3 4
    if missed[$slicer]
      let again = 1
    end
  end
  if pass = last & retried = 0 & again
    let retried = 1
    let pass = pass - 1
    let span = 4 * span
    let kept = offset
    let kept_missed = missed
  end

  * no later pass where every slicer has settled
  let open = 0
  foreach slicer 1 2 3 4
    let open = open + 1 - settled[$slicer]
  end
  if pass > 0 & open = 0
    let pass = last
  end
  let pass = pass + 1
end
* ------------------------------------------------------------------------------
* Figures in mV at the slicer inputs
* ------------------------------------------------------------------------------

* A flip never found reads 1 V. The trim search has settled where the last
* pass asked for no other code, and it ran out of range where it asked for a
* code beyond the ends.
let trimmed_mv = 0
let unfound = 0
let unsettled = 0
let out_of_range = 0
foreach slicer 1 2 3 4
  set name = $names[$slicer]
  if raw_missed[$slicer]
    let raw[$slicer] = 1
  end
  if missed[$slicer]
    let offset[$slicer] = 1
  end
  let raw_$name = 1000 * raw[$slicer]
  let trimmed_$name = 1000 * offset[$slicer]
  let code_$name = code[$slicer]
  print raw_$name trimmed_$name code_$name
  if abs(offset[$slicer]) > trimmed_mv / 1000
    let trimmed_mv = 1000 * abs(offset[$slicer])
  end
  let unfound = unfound + missed[$slicer] + raw_missed[$slicer]
  let unsettled = unsettled + 1 - settled[$slicer]
  let out_of_range = out_of_range + outside[$slicer]
end
let rest_shift_mv = 1000 * rest_shift

* the last step of each search bounds the error of its trimmed reading
let widest = 0
foreach slicer 1 2 3 4
  if span[$slicer] > widest
    let widest = span[$slicer]
  end
end
let reading_mv = 1000 * widest * 2 ^ (1 - probes[last])

* raw_mv is one slicer's own, so its spread over the samples is one slicer's
* sigma, and it is left out where that slicer's flip was not found
if raw_missed[1] = 0
  let raw_mv = raw_de
  print raw_mv
end
print trimmed_mv reading_mv unfound unsettled out_of_range rest_shift_mv
.endc
.end
