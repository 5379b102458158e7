dr2 interpolator code steps through the divider
* ==============================================================================
* dr2.sp   clk_div periods across interpolator code steps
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
* Code lines
* ------------------------------------------------------------------------------

* Each step is taken up and down, one line a 5 ns slot, launched at
* the phases below (eighths of a period after the I rising edge).
*
*   step     up     down
*    7-8     0      4
*   15-16    1      5
*   31-32    2      6
*   63-0     3      7
*
* Every line has its own arrival delay of up to 200 ps.
* At a quadrant edge the sign moves one slot after the unit that empties its
* pair, and one slot before the unit that refills it.
Vunit0  unit0  0 PWL(0.0p 0 65675.0p 0 65725.0p {vdd})
Vunit1  unit1  0 PWL(0.0p 0 65757.0p 0 65807.0p {vdd})
Vunit2  unit2  0 PWL(0.0p 0 65840.0p 0 65890.0p {vdd})
Vunit3  unit3  0 PWL(0.0p 0 65710.0p 0 65760.0p {vdd})
Vunit4  unit4  0 PWL(0.0p 0 65793.0p 0 65843.0p {vdd})
Vunit5  unit5  0 PWL(0.0p 0 65875.0p 0 65925.0p {vdd})
Vunit6  unit6  0 PWL(0.0p 0 65746.0p 0 65796.0p {vdd})
Vunit7  unit7  0 PWL(0.0p {vdd} 15203.0p {vdd} 15253.0p 0 20828.0p 0 20878.0p {vdd} 30828.0p {vdd}
+ 30878.0p 0 65828.0p 0 65878.0p {vdd})
Vunit8  unit8  0 PWL(0.0p {vdd} 30699.0p {vdd} 30749.0p 0 65699.0p 0 65749.0p {vdd})
Vunit9  unit9  0 PWL(0.0p {vdd} 30781.0p {vdd} 30831.0p 0 65781.0p 0 65831.0p {vdd})
Vunit10 unit10 0 PWL(0.0p {vdd} 30863.0p {vdd} 30913.0p 0 65863.0p 0 65913.0p {vdd})
Vunit11 unit11 0 PWL(0.0p {vdd} 30734.0p {vdd} 30784.0p 0 65734.0p 0 65784.0p {vdd})
Vunit12 unit12 0 PWL(0.0p {vdd} 30816.0p {vdd} 30866.0p 0 65816.0p 0 65866.0p {vdd})
Vunit13 unit13 0 PWL(0.0p {vdd} 30687.0p {vdd} 30737.0p 0 65687.0p 0 65737.0p {vdd})
Vunit14 unit14 0 PWL(0.0p {vdd} 30769.0p {vdd} 30819.0p 0 65769.0p 0 65819.0p {vdd})
Vunit15 unit15 0 PWL(0.0p {vdd} 40382.2p {vdd} 40432.2p 0 56007.2p 0 56057.2p {vdd} 65851.0p {vdd}
+ 65901.0p 0 75538.5p 0 75588.5p {vdd} 91163.5p {vdd} 91213.5p 0 110694.8p 0
+ 110744.8p {vdd} 126319.8p {vdd} 126369.8p 0)
Vsign0  sign0  0 PWL(0.0p 0 45253.2p 0 45303.2p {vdd} 50878.2p {vdd} 50928.2p 0 65722.0p 0
+ 65772.0p {vdd} 100722.0p {vdd} 100772.0p 0)
Vsign1  sign1  0 PWL(0.0p 0 80491.5p 0 80541.5p {vdd} 86116.5p {vdd} 86166.5p 0 100804.0p 0
+ 100854.0p {vdd} 115647.8p {vdd} 115697.8p 0 121272.8p 0 121322.8p {vdd})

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
tran 10p 140050.0p
let vmid = 0.5 * v(vdd)[length(v(vdd)) - 1]
let wstart = vector(4)
let wstop = vector(4)
let wstart[0] = 1.5050e-08
let wstop[0] = 3.0050e-08
let wstart[1] = 4.0050e-08
let wstop[1] = 6.5050e-08
let wstart[2] = 7.5050e-08
let wstop[2] = 1.0005e-07
let wstart[3] = 1.1005e-07
let wstop[3] = 1.3505e-07
let high_min = 1
let low_min = 1
let period_min = 1
let period_max = 0
let periods = 0
let w = 0
while w < 4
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
