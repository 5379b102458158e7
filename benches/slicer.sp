slicer characterisation: clock to q, offset, trim and threshold
* ==============================================================================
* slicer.sp   slicer clock to q, offset, trim and threshold
* ==============================================================================

.param trimcode=0 thrcode=0 mode=0 vlo=-0.8 vhi=0.8 ncyc=40
.param cm=1.3 tper=1.25n tstart=2.5n
.param tu={trimcode<0 ? trimcode+64 : trimcode}
.param hu={thrcode<0 ? thrcode+128 : thrcode}

* ------------------------------------------------------------------------------
* Supply and clock driver
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

.subckt clkinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

vclock clk_in 0 PULSE({vdd} 0 {tper-50p} 50p 50p {tper/2-50p} {tper})
xdriver clk_in clk vdd 0 clkinv
cclock  clk 0 30f

* ------------------------------------------------------------------------------
* Input from the summer load, 800 ohm and the wire per side
* ------------------------------------------------------------------------------

* mode 0 ramps the input for threshold search, mode 1 alternates it each cycle;
* the first clock edge sees the input 20 mV beyond the ramp's start, so every
* search begins from the decision it moves away from, whatever the operating
* point left in the latch (with a few mV of hysteresis a balanced latch can
* resolve the wrong way at the start and hold there)
.param vpre={vhi > vlo ? vlo-0.02 : vlo+0.02}
vramp   ramp   0 PWL(0 {vpre} {1.5*tper} {vpre} {1.5*tper+20p} {vlo} {tstart} {vlo} {tstart+ncyc*tper} {vhi})
vsquare square 0 PULSE(-0.02 0.02 {tper/2} 20p 20p {tper-20p} {2*tper})
bsource_p srcp 0 V={cm}+0.5*(mode*v(square)+(1-mode)*v(ramp))
bsource_n srcn 0 V={cm}-0.5*(mode*v(square)+(1-mode)*v(ramp))
rsource_p srcp inp 800
rsource_n srcn inn 800
csource_p inp 0 30f
csource_n inn 0 30f

* ------------------------------------------------------------------------------
* Codes, static CMOS levels
* ------------------------------------------------------------------------------

vtrim0 trim0 0 {vdd*(floor(tu/1)-2*floor(tu/2))}
vtrim1 trim1 0 {vdd*(floor(tu/2)-2*floor(tu/4))}
vtrim2 trim2 0 {vdd*(floor(tu/4)-2*floor(tu/8))}
vtrim3 trim3 0 {vdd*(floor(tu/8)-2*floor(tu/16))}
vtrim4 trim4 0 {vdd*(floor(tu/16)-2*floor(tu/32))}
vtrim5 trim5 0 {vdd*(floor(tu/32)-2*floor(tu/64))}
vthr0  thr0  0 {vdd*(floor(hu/1)-2*floor(hu/2))}
vthr1  thr1  0 {vdd*(floor(hu/2)-2*floor(hu/4))}
vthr2  thr2  0 {vdd*(floor(hu/4)-2*floor(hu/8))}
vthr3  thr3  0 {vdd*(floor(hu/8)-2*floor(hu/16))}
vthr4  thr4  0 {vdd*(floor(hu/16)-2*floor(hu/32))}
vthr5  thr5  0 {vdd*(floor(hu/32)-2*floor(hu/64))}
vthr6  thr6  0 {vdd*(floor(hu/64)-2*floor(hu/128))}

* ------------------------------------------------------------------------------
* Slicer and its loads: cross wire, tap gate, deserialiser input
* ------------------------------------------------------------------------------

xdut inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 thr6 vdd 0 slicer
cload_q  q  0 30f
cload_qb qb 0 30f

.control
set num_threads=1

* clock to the later output, 20 mV alternating
alterparam mode=1
reset
tran 10p 10n
let vhalf = 0.5*v(vdd)[0]
let clk_to_q_ps = 0
foreach n 4 5 6 7
  let tck = -1
  let tq = -1
  let tqb = -1
  meas tran tck when v(clk)=$&vhalf rise=$n
  meas tran tq when v(q)=$&vhalf cross=1 td=$&tck
  meas tran tqb when v(qb)=$&vhalf cross=1 td=$&tck
  let late = tq
  if tqb > tq
    let late = tqb
  end
  let delay = 1e12*(late - tck)
  if tck < 0 | tq < 0 | tqb < 0 | delay > 1250
    let delay = 1e6
  end
  if delay > clk_to_q_ps
    let clk_to_q_ps = delay
  end
end
print clk_to_q_ps

* threshold search: a coarse ramp over 1.6 V, then a fine one over 60 mV
* the flip is credited to the last clock edge at least 100 ps before q moves,
* and the fine window is set back half a coarse step because the coarse value
* overshoots by up to one step
alterparam mode=0
set trims  = ( 0 0 31 -32 0 0 0 0 )
set thrs   = ( 0 0 0 0 63 -64 32 -32 )
set upward = ( 1 0 1 1 1 1 1 1 )
foreach case 1 2 3 4 5 6 7 8
  alterparam trimcode = $trims[$case]
  alterparam thrcode = $thrs[$case]
  set centre = 0
  set span = 0.8
  foreach pass 1 2
    let low = $centre - $span
    let high = $centre + $span
    if $upward[$case] = 0
      let low = $centre + $span
      let high = $centre - $span
    end
    set lowv = "$&low"
    set highv = "$&high"
    alterparam vlo = $lowv
    alterparam vhi = $highv
    reset
    tran 10p 53n
    let vhalf = 0.5*v(vdd)[0]
    let tflip = -1
    let tck = -1
    meas tran tck when v(clk)=$&vhalf rise=1
    if $upward[$case] = 1
      meas tran tflip when v(q)=$&vhalf rise=1 td=2.4n
    else
      meas tran tflip when v(q)=$&vhalf fall=1 td=2.4n
    end
    let found = 1000
    if tflip > 0 & tck > 0
      let edge = tck + 1.25n*floor((tflip - tck - 100p)/1.25n)
      let found = $lowv + ($highv - $lowv)*(edge - 2.5n)/(40*1.25n)
    end
    let next = found - 0.02
    if $upward[$case] = 0
      let next = found + 0.02
    end
    set centre = "$&next"
    set span = 0.03
  end
  set result$case = "$&found"
end

* trim walk: the aux gate difference at every trim code, at the operating
* point with the clock low
* vectors that must outlive each run's plot are kept in the const plot
alterparam thrcode = 0
setplot const
let walk = vector(64)
let index = 0
while index < 64
  let code = index - 32
  alterparam trimcode = $&code
  reset
  op
  let walk[index] = v(xdut.aux2) - v(xdut.aux1)
  let index = index + 1
end

* the walk's smallest and largest steps, then the two end steps, where the
* pair's gain moves most
setplot const
let steps = walk[1,63] - walk[0,62]
let smallest = 0
let largest = 0
let index = 0
while index < 63
  if steps[index] < steps[smallest]
    let smallest = index
  end
  if steps[index] > steps[largest]
    let largest = index
  end
  let index = index + 1
end
let codes = vector(8)
let codes[0] = -32
let codes[1] = -31
let codes[2] = smallest - 32
let codes[3] = smallest - 31
let codes[4] = largest - 32
let codes[5] = largest - 31
let codes[6] = 30
let codes[7] = 31

* each code of a pair is searched over 60 mV about the flip point that the
* walk and the trim ends predict, then over 4 mV (0.1 mV a cycle), upward
let gain = ($result3 - $result4)/(walk[63] - walk[0])
set gainv = "$&gain"
alterparam mode = 0
foreach slot 9 10 11 12 13 14 15 16
  let code = codes[$slot - 9]
  set codev = "$&code"
  alterparam trimcode = $codev
  let centre = $result1 + (walk[$codev + 32] - walk[32])*$gainv
  set centre = "$&centre"
  set span = 0.03
  foreach pass 1 2
    let low = $centre - $span
    let high = $centre + $span
    set lowv = "$&low"
    set highv = "$&high"
    alterparam vlo = $lowv
    alterparam vhi = $highv
    reset
    tran 10p 53n
    let vhalf = 0.5*v(vdd)[0]
    let tflip = -1
    let tck = -1
    meas tran tck when v(clk)=$&vhalf rise=1
    meas tran tflip when v(q)=$&vhalf rise=1 td=2.4n
    let found = 1000
    if tflip > 0 & tck > 0
      let edge = tck + 1.25n*floor((tflip - tck - 100p)/1.25n)
      let found = $lowv + ($highv - $lowv)*(edge - 2.5n)/(40*1.25n)
    end
    let next = found - 0.0005
    set centre = "$&next"
    set span = 0.002
  end
  set result$slot = "$&found"
end

* a search that found no flip leaves 1000 V and fails every limit
let offset_mv = 500*($result1 + $result2)
let hysteresis_mv = 1000*($result1 - $result2)
let trim_max_mv = 1000*($result3 - $result1)
let trim_min_mv = 1000*($result4 - $result1)
let trim_step_mv = (trim_max_mv - trim_min_mv)/63
let thr_max_mv = 1000*($result5 - $result1)
let thr_min_mv = 1000*($result6 - $result1)
let thr_step_mv = (thr_max_mv - thr_min_mv)/127
let thr_mid_up_mv = 1000*($result7 - $result1)

* trim steps of the four searched pairs; a pair that is never set keeps 1e6 mV
* of either sign, so that one of the two figures fails
let pairs = vector(4)
let pairs[0] = -1e6
let pairs[1] = 1e6
let pairs[2] = -1e6
let pairs[3] = 1e6
let pairs[0] = 1000*($result10 - $result9)
let pairs[1] = 1000*($result12 - $result11)
let pairs[2] = 1000*($result14 - $result13)
let pairs[3] = 1000*($result16 - $result15)
let trim_step_min_mv = vecmin(pairs)
let trim_step_max_mv = vecmax(pairs)
let thr_mid_down_mv = 1000*($result8 - $result1)

* mean step over each quarter of the code range; a quarter that is flat or runs
* backwards gives a ratio of 1000
let quarters = unitvec(4)
let quarters[0] = (thr_mid_down_mv - thr_min_mv)/32
let quarters[1] = -thr_mid_down_mv/32
let quarters[2] = thr_mid_up_mv/32
let quarters[3] = (thr_max_mv - thr_mid_up_mv)/31
let thr_step_ratio = 1000
if vecmin(quarters) > 0
  let thr_step_ratio = vecmax(quarters)/vecmin(quarters)
end
print offset_mv
print hysteresis_mv
print trim_step_mv
print trim_step_min_mv
print trim_step_max_mv
print trim_max_mv
print trim_min_mv
print thr_step_mv
print thr_max_mv
print thr_min_mv
print thr_step_ratio
.endc
.end
