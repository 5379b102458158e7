dr2 walked interpolator sequences through the divider
* ==============================================================================
* dr2_walk.sp   clk_div periods while rx_walker walks the code
* ==============================================================================

.include ../spice/clocking.spice

* ------------------------------------------------------------------------------
* Supply, reference and bench clocks
* ------------------------------------------------------------------------------

Vdd    vdd   0  {vdd}
Iref   vdd   iref  20u
xbias  iref  vbn  vdd  0  bias

* 800 MHz quadrature pairs, 500 mVppd at 1.2 V, 100 ps edges, 50 ohm per side
Vip  sip  0  PULSE(1.075 1.325 0p   100p 100p 525p 1250p)
Vin  sin  0  PULSE(1.325 1.075 0p   100p 100p 525p 1250p)
Vqp  sqp  0  PULSE(1.075 1.325 312.5p 100p 100p 525p 1250p)
Vqn  sqn  0  PULSE(1.325 1.075 312.5p 100p 100p 525p 1250p)
Rip  sip  ckip  50
Rin  sin  ckin  50
Rqp  sqp  ckqp  50
Rqn  sqn  ckqn  50

* ------------------------------------------------------------------------------
* Walker on clk_div
* ------------------------------------------------------------------------------

* rx_walker runs under Icarus on the simulated clk_div (benches/dr2_walk.sv,
* built by make), so the lines move on its rising edges in the walker's own
* order. From reset it takes the lines to 63, and walks them to 20 from the
* 5th rising edge. A second walker takes the lines over at 8 on the 51st and
* walks them to 16 from the 55th. The window line is high over the measured
* periods, which leave out the period of the hand-over and the two after it.
aclk   [clk_div] [clk_div_d] sense
awalk  [clk_div_d]
+      [walk15 walk14 walk13 walk12 walk11 walk10 walk9 walk8
+       walk7 walk6 walk5 walk4 walk3 walk2 walk1 walk0 walks1 walks0 window_d] walker

.model sense   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model walker  d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dr2_walk.vvp"] delay=1p

* Each line arrives after its own delay, the spread of the single-step run.
* XSPICE takes no delay under 1 ps, so unit0 has 1 ps in place of 0.
*
*   line    ps      line    ps      line    ps
*   unit0     0     unit6    71     unit12  141
*   unit1    82     unit7   153     unit13   12
*   unit2   165     unit8    24     unit14   94
*   unit3    35     unit9   106     unit15  176
*   unit4   118     unit10  188     sign0    47
*   unit5   200     unit11   59     sign1   129
aline0   walk0   late0   line0
aline1   walk1   late1   line1
aline2   walk2   late2   line2
aline3   walk3   late3   line3
aline4   walk4   late4   line4
aline5   walk5   late5   line5
aline6   walk6   late6   line6
aline7   walk7   late7   line7
aline8   walk8   late8   line8
aline9   walk9   late9   line9
aline10  walk10  late10  line10
aline11  walk11  late11  line11
aline12  walk12  late12  line12
aline13  walk13  late13  line13
aline14  walk14  late14  line14
aline15  walk15  late15  line15
aline16  walks0  lates0  line16
aline17  walks1  lates1  line17

.model line0   d_buffer(rise_delay=1p   fall_delay=1p)
.model line1   d_buffer(rise_delay=82p  fall_delay=82p)
.model line2   d_buffer(rise_delay=165p fall_delay=165p)
.model line3   d_buffer(rise_delay=35p  fall_delay=35p)
.model line4   d_buffer(rise_delay=118p fall_delay=118p)
.model line5   d_buffer(rise_delay=200p fall_delay=200p)
.model line6   d_buffer(rise_delay=71p  fall_delay=71p)
.model line7   d_buffer(rise_delay=153p fall_delay=153p)
.model line8   d_buffer(rise_delay=24p  fall_delay=24p)
.model line9   d_buffer(rise_delay=106p fall_delay=106p)
.model line10  d_buffer(rise_delay=188p fall_delay=188p)
.model line11  d_buffer(rise_delay=59p  fall_delay=59p)
.model line12  d_buffer(rise_delay=141p fall_delay=141p)
.model line13  d_buffer(rise_delay=12p  fall_delay=12p)
.model line14  d_buffer(rise_delay=94p  fall_delay=94p)
.model line15  d_buffer(rise_delay=176p fall_delay=176p)
.model line16  d_buffer(rise_delay=47p  fall_delay=47p)
.model line17  d_buffer(rise_delay=129p fall_delay=129p)

* 50 ps ramps, as in the single-step run
adrive [late0 late1 late2 late3 late4 late5 late6 late7 late8 late9 late10 late11
+       late12 late13 late14 late15 lates0 lates1 window_d]
+      [unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11
+       unit12 unit13 unit14 unit15 sign0 sign1 window] drive
.model drive   dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* XSPICE devices would cut trtol to 1, which adds about a quarter more time
* steps and moves the clk_div edges by under 1 ps. KLU gave the single-step
* run's clk_div edges unchanged in less time.
.options xtrtol=7 klu

* ------------------------------------------------------------------------------
* Clock path, divider and loads
* ------------------------------------------------------------------------------

xdut   ckip ckin ckqp ckqn unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+      unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15 sign0 sign1 clk_e clk_o vbn vdd 0 clocking
xdiv   clk_e  clk_div  ld    vdd 0 div4
xdummy clk_o  div_o    ld_o  vdd 0 div4

* two slicers (25 fF) and two deserialisers (4 x 10 fF) on each clock
Cw1  clk_e  0  130f
Cw2  clk_o  0  130f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 380n
let vmid = 0.5 * v(vdd)[length(v(vdd)) - 1]

* windows from the walker's window line
let open1 = 0
let close1 = 0
let open2 = 0
let close2 = 0
meas tran open1 when v(window)=$&vmid rise=1
meas tran close1 when v(window)=$&vmid fall=1
meas tran open2 when v(window)=$&vmid rise=2
meas tran close2 when v(window)=$&vmid fall=2
let wstart = vector(2)
let wstop = vector(2)
let wstart[0] = open1
let wstop[0] = close1
let wstart[1] = open2
let wstop[1] = close2

* every clk_div period inside a window
* A failed measure keeps its last value, so a loop that stops advancing ends.
let high_min = 1
let low_min = 1
let period_min = 1
let period_max = 0
let periods = 0
let w = 0
while w < 2
  let t_from = wstart[w]
  let rise_a = wstop[w]
  meas tran rise_a when v(clk_div)=$&vmid rise=1 from=$&t_from
  let fall_a = rise_a
  let rise_b = rise_a
  let count = 0
  while rise_a < wstop[w] and count < 100
    meas tran fall_a when v(clk_div)=$&vmid fall=1 from=$&rise_a
    meas tran rise_b when v(clk_div)=$&vmid rise=1 from=$&fall_a
    if rise_b <= rise_a
      break
    end
    if rise_b < wstop[w]
      let high = fall_a - rise_a
      let low = rise_b - fall_a
      let period = rise_b - rise_a
      let period_ps = period * 1e12
      echo "clkdiv_period_ps = $&period_ps"
      if high < high_min
        let high_min = high
      end
      if low < low_min
        let low_min = low
      end
      if period < period_min
        let period_min = period
      end
      if period > period_max
        let period_max = period
      end
      let periods = periods + 1
    end
    let rise_a = rise_b
    let count = count + 1
  end
  let w = w + 1
end
let high_min_ps = high_min * 1e12
let low_min_ps = low_min * 1e12
let period_min_ps = period_min * 1e12
let period_max_ps = period_max * 1e12
echo "clkdiv_periods = $&periods"
echo "clkdiv_high_min_ps = $&high_min_ps"
echo "clkdiv_low_min_ps = $&low_min_ps"
echo "clkdiv_period_min_ps = $&period_min_ps"
echo "clkdiv_period_max_ps = $&period_max_ps"
.endc

.end
