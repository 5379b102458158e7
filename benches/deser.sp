deser 1:4 deserialisers and divide-by-4 on both clock phases
* ==============================================================================
* deser.sp   deserialisers and divider, even and odd halves
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and clocks
* ------------------------------------------------------------------------------

Vdd     vdd        0  {vdd}
Vcke    clk_e_src  0  pulse(0 {vdd} 1n     50p 50p 575p 1.25n)
Vcko    clk_o_src  0  pulse(0 {vdd} 1.625n 50p 50p 575p 1.25n)
Rcke    clk_e_src  clk_e  100
Rcko    clk_o_src  clk_o  100

* ------------------------------------------------------------------------------
* Divider, dummy divider and deserialisers
* ------------------------------------------------------------------------------

xdiv    clk_e  clk_div    ld       vdd 0  div4
xdummy  clk_o  clk_div_o  ld_o     vdd 0  div4
Clogic  clk_div  0  5f

xeven   d_e  clk_e  ld  qe0 qe1 qe2 qe3  vdd 0  deser4
xodd    d_o  clk_o  ld  qo0 qo1 qo2 qo3  vdd 0  deser4

* ------------------------------------------------------------------------------
* Slicer data, 36 bits of PRBS7 per half
* ------------------------------------------------------------------------------

* An inverter stands in for the SR latch output stage, so the sources carry the
* complement of the bits. Each bit changes 350 ps after its own clock edge.
xdrive_e  d_e_src  0 0 vdd vdd  d_e  sky130_fd_sc_hd__inv_1
xdrive_o  d_o_src  0 0 vdd vdd  d_o  sky130_fd_sc_hd__inv_1

Vde d_e_src 0 pwl(
+ 0.000n 0  6.350n 0  6.400n {vdd}  7.600n {vdd}  7.650n 0  10.100n 0
+ 10.150n {vdd}  13.850n {vdd}  13.900n 0  16.350n 0  16.400n {vdd}  17.600n {vdd}
+ 17.650n 0  18.850n 0  18.900n {vdd}  21.350n {vdd}  21.400n 0  22.600n 0
+ 22.650n {vdd}  23.850n {vdd}  23.900n 0  27.600n 0  27.650n {vdd}  28.850n {vdd}
+ 28.900n 0  32.600n 0  32.650n {vdd}  35.100n {vdd}  35.150n 0  37.600n 0
+ 37.650n {vdd}  40.100n {vdd}  40.150n 0  41.350n 0  41.400n {vdd}  42.600n {vdd}
+ 42.650n 0  43.850n 0  43.900n {vdd}  45.100n {vdd}  45.150n 0
+ )

Vdo d_o_src 0 pwl(
+ 0.000n 0  3.225n 0  3.275n {vdd}  6.975n {vdd}  7.025n 0  11.975n 0
+ 12.025n {vdd}  14.475n {vdd}  14.525n 0  15.725n 0  15.775n {vdd}  19.475n {vdd}
+ 19.525n 0  20.725n 0  20.775n {vdd}  21.975n {vdd}  22.025n 0  24.475n 0
+ 24.525n {vdd}  26.975n {vdd}  27.025n 0  30.725n 0  30.775n {vdd}  31.975n {vdd}
+ 32.025n 0  33.225n 0  33.275n {vdd}  34.475n {vdd}  34.525n 0  35.725n 0
+ 35.775n {vdd}  38.225n {vdd}  38.275n 0  44.475n 0  44.525n {vdd}  45.725n {vdd}
+ 45.775n 0
+ )

* ------------------------------------------------------------------------------
* Setup canaries for the ld crossing
* ------------------------------------------------------------------------------

* Two dfxtp_1 on a copy of clk_o see D edges from 360 ps to 10 ps before
* successive clock edges, through an inv_4 into the ld wire load, to find the
* setup time of the retiming flop at this corner.
Vckc    clk_c_src  0  pulse(0 {vdd} 1.625n 50p 50p 575p 1.25n)
Rckc    clk_c_src  clk_c  100
xcanary_r  clk_c  canary_r  0 0 vdd vdd  canary_r_q  sky130_fd_sc_hd__dfxtp_1
xcanary_f  clk_c  canary_f  0 0 vdd vdd  canary_f_q  sky130_fd_sc_hd__dfxtp_1
xcdrive_r  canary_r_src  0 0 vdd vdd  canary_r  sky130_fd_sc_hd__inv_4
xcdrive_f  canary_f_src  0 0 vdd vdd  canary_f  sky130_fd_sc_hd__inv_4
Ccanary_r  canary_r  0  30f
Ccanary_f  canary_f  0  30f

Vcr canary_r_src 0 pwl(
+ 0.000n {vdd}  2.515n {vdd}  2.565n 0  3.300n 0  3.350n {vdd}  3.775n {vdd}
+ 3.825n 0  4.550n 0  4.600n {vdd}  5.035n {vdd}  5.085n 0  5.800n 0
+ 5.850n {vdd}  6.295n {vdd}  6.345n 0  7.050n 0  7.100n {vdd}  7.555n {vdd}
+ 7.605n 0  8.300n 0  8.350n {vdd}  8.815n {vdd}  8.865n 0  9.550n 0
+ 9.600n {vdd}  10.075n {vdd}  10.125n 0  10.800n 0  10.850n {vdd}  11.335n {vdd}
+ 11.385n 0  12.050n 0  12.100n {vdd}  12.595n {vdd}  12.645n 0  13.300n 0
+ 13.350n {vdd}  13.855n {vdd}  13.905n 0  14.550n 0  14.600n {vdd}  15.115n {vdd}
+ 15.165n 0  15.800n 0  15.850n {vdd}  16.375n {vdd}  16.425n 0  17.050n 0
+ 17.100n {vdd}  17.635n {vdd}  17.685n 0  18.300n 0  18.350n {vdd}  18.895n {vdd}
+ 18.945n 0  19.550n 0  19.600n {vdd}  20.155n {vdd}  20.205n 0  20.800n 0
+ 20.850n {vdd}  21.415n {vdd}  21.465n 0  22.050n 0  22.100n {vdd}  22.675n {vdd}
+ 22.725n 0  23.300n 0  23.350n {vdd}  23.935n {vdd}  23.985n 0  24.550n 0
+ 24.600n {vdd}  25.195n {vdd}  25.245n 0  25.800n 0  25.850n {vdd}  26.455n {vdd}
+ 26.505n 0  27.050n 0  27.100n {vdd}  27.715n {vdd}  27.765n 0  28.300n 0
+ 28.350n {vdd}  28.975n {vdd}  29.025n 0  29.550n 0  29.600n {vdd}  30.235n {vdd}
+ 30.285n 0  30.800n 0  30.850n {vdd}  31.495n {vdd}  31.545n 0  32.050n 0
+ 32.100n {vdd}  32.755n {vdd}  32.805n 0  33.300n 0  33.350n {vdd}  34.015n {vdd}
+ 34.065n 0  34.550n 0  34.600n {vdd}  35.275n {vdd}  35.325n 0  35.800n 0
+ 35.850n {vdd}  36.535n {vdd}  36.585n 0  37.050n 0  37.100n {vdd}  37.795n {vdd}
+ 37.845n 0  38.300n 0  38.350n {vdd}  39.055n {vdd}  39.105n 0  39.550n 0
+ 39.600n {vdd}  40.315n {vdd}  40.365n 0  40.800n 0  40.850n {vdd}  41.575n {vdd}
+ 41.625n 0  42.050n 0  42.100n {vdd}  42.835n {vdd}  42.885n 0  43.300n 0
+ 43.350n {vdd}  44.095n {vdd}  44.145n 0  44.550n 0  44.600n {vdd}  45.355n {vdd}
+ 45.405n 0  45.800n 0  45.850n {vdd}  46.615n {vdd}  46.665n 0  47.050n 0
+ 47.100n {vdd}
+ )

Vcf canary_f_src 0 pwl(
+ 0.000n 0  2.515n 0  2.565n {vdd}  3.300n {vdd}  3.350n 0  3.775n 0
+ 3.825n {vdd}  4.550n {vdd}  4.600n 0  5.035n 0  5.085n {vdd}  5.800n {vdd}
+ 5.850n 0  6.295n 0  6.345n {vdd}  7.050n {vdd}  7.100n 0  7.555n 0
+ 7.605n {vdd}  8.300n {vdd}  8.350n 0  8.815n 0  8.865n {vdd}  9.550n {vdd}
+ 9.600n 0  10.075n 0  10.125n {vdd}  10.800n {vdd}  10.850n 0  11.335n 0
+ 11.385n {vdd}  12.050n {vdd}  12.100n 0  12.595n 0  12.645n {vdd}  13.300n {vdd}
+ 13.350n 0  13.855n 0  13.905n {vdd}  14.550n {vdd}  14.600n 0  15.115n 0
+ 15.165n {vdd}  15.800n {vdd}  15.850n 0  16.375n 0  16.425n {vdd}  17.050n {vdd}
+ 17.100n 0  17.635n 0  17.685n {vdd}  18.300n {vdd}  18.350n 0  18.895n 0
+ 18.945n {vdd}  19.550n {vdd}  19.600n 0  20.155n 0  20.205n {vdd}  20.800n {vdd}
+ 20.850n 0  21.415n 0  21.465n {vdd}  22.050n {vdd}  22.100n 0  22.675n 0
+ 22.725n {vdd}  23.300n {vdd}  23.350n 0  23.935n 0  23.985n {vdd}  24.550n {vdd}
+ 24.600n 0  25.195n 0  25.245n {vdd}  25.800n {vdd}  25.850n 0  26.455n 0
+ 26.505n {vdd}  27.050n {vdd}  27.100n 0  27.715n 0  27.765n {vdd}  28.300n {vdd}
+ 28.350n 0  28.975n 0  29.025n {vdd}  29.550n {vdd}  29.600n 0  30.235n 0
+ 30.285n {vdd}  30.800n {vdd}  30.850n 0  31.495n 0  31.545n {vdd}  32.050n {vdd}
+ 32.100n 0  32.755n 0  32.805n {vdd}  33.300n {vdd}  33.350n 0  34.015n 0
+ 34.065n {vdd}  34.550n {vdd}  34.600n 0  35.275n 0  35.325n {vdd}  35.800n {vdd}
+ 35.850n 0  36.535n 0  36.585n {vdd}  37.050n {vdd}  37.100n 0  37.795n 0
+ 37.845n {vdd}  38.300n {vdd}  38.350n 0  39.055n 0  39.105n {vdd}  39.550n {vdd}
+ 39.600n 0  40.315n 0  40.365n {vdd}  40.800n {vdd}  40.850n 0  41.575n 0
+ 41.625n {vdd}  42.050n {vdd}  42.100n 0  42.835n 0  42.885n {vdd}  43.300n {vdd}
+ 43.350n 0  44.095n 0  44.145n {vdd}  44.550n {vdd}  44.600n 0  45.355n 0
+ 45.405n {vdd}  45.800n {vdd}  45.850n 0  46.615n 0  46.665n {vdd}  47.050n {vdd}
+ 47.100n 0
+ )

.tran 10p 48n

.control
run

* ------------------------------------------------------------------------------
* Crossing times of every net used
* ------------------------------------------------------------------------------

let n    = length(time)
let t0   = time[0,n-2]
let t1   = time[1,n-1]
let vh   = vecmax(v(vdd))/2
let tend = time[n-1]

foreach net clk_e clk_o clk_c clk_div ld canary_r canary_f canary_r_q canary_f_q qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3
  let w        = v($net)
  let a        = w[0,n-2]
  let b        = w[1,n-1]
  let tx_$net  = t0 + (vh - a)*(t1 - t0)/(b - a + (b eq a))
  let up_$net  = (a lt vh) and (b ge vh)
  let dn_$net  = (a ge vh) and (b lt vh)
  let bit_$net = b gt vh
end

* ------------------------------------------------------------------------------
* Words at the clk_div rising edges
* ------------------------------------------------------------------------------

compose pattern_e values 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1
compose pattern_o values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1
let nbits  = length(pattern_e)
let edges  = vector(16)*0
let falls  = vector(16)*0
let nk     = 0
let after  = 12n
while nk < 16
  let m  = up_clk_div*(tx_clk_div gt after)
  let te = vecmin(m*tx_clk_div + (1 - m))
  if te > tend - 0.3n
    break
  end
  let m  = dn_clk_div*(tx_clk_div gt te)
  let edges[nk] = te
  let falls[nk] = vecmin(m*tx_clk_div + (1 - m))
  let nk    = nk + 1
  let after = te + 1n
end

let word_e = vector(64)*0
let word_o = vector(64)*0
let k = 0
while k < nk
  let at = (t0 lt edges[k]) and (t1 ge edges[k])
  let word_e[4*k]   = vecmax(at*bit_qe0)
  let word_e[4*k+1] = vecmax(at*bit_qe1)
  let word_e[4*k+2] = vecmax(at*bit_qe2)
  let word_e[4*k+3] = vecmax(at*bit_qe3)
  let word_o[4*k]   = vecmax(at*bit_qo0)
  let word_o[4*k+1] = vecmax(at*bit_qo1)
  let word_o[4*k+2] = vecmax(at*bit_qo2)
  let word_o[4*k+3] = vecmax(at*bit_qo3)
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Alignment search and bit errors
* ------------------------------------------------------------------------------

let best_e  = 999
let best_o  = 999
let align_e = -1
let align_o = -1
let shift   = 0
while shift <= nbits - 4*nk
  let miss_e = 0
  let miss_o = 0
  let i = 0
  while i < 4*nk
    let miss_e = miss_e + abs(word_e[i] - pattern_e[i + shift])
    let miss_o = miss_o + abs(word_o[i] - pattern_o[i + shift])
    let i = i + 1
  end
  if miss_e < best_e
    let best_e  = miss_e
    let align_e = shift
  end
  if miss_o < best_o
    let best_o  = miss_o
    let align_o = shift
  end
  let shift = shift + 1
end
let errors = best_e + best_o
if nk < 4
  let errors = 999
end

* ------------------------------------------------------------------------------
* Word timing against clk_div
* ------------------------------------------------------------------------------

let setup  = 1
let hold   = 1
let seen   = 0
let k = 1
while k < nk
  let win   = (t0 gt edges[k-1]) and (t0 lt edges[k])
  let last  = 0
  let first = 1
  foreach net qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3
    let c     = (up_$net + dn_$net)*win
    let last  = max(last, vecmax(c*tx_$net))
    let first = min(first, vecmin(c*tx_$net + (1 - c)))
    let seen  = seen + vecmax(c)
  end
  if last > 0
    let setup = min(setup, edges[k] - last)
    let hold  = min(hold, first - edges[k-1])
  end
  let k = k + 1
end
if seen < 2
  let setup = 0
  let hold  = 0
end

* ------------------------------------------------------------------------------
* Setup time of the retiming flop from the canaries
* ------------------------------------------------------------------------------

let fail_r = -1
let fail_f = -1
let pass_r = vector(36)*0
let pass_f = vector(36)*0
let off_r  = vector(36)*0
let off_f  = vector(36)*0
let j = 0
while j < 36
  let tc    = 1.65n + (j + 1)*1.25n
  let m     = up_clk_c*(tx_clk_c gt tc - 0.2n)
  let tclk  = vecmin(m*tx_clk_c + (1 - m))
  let m     = up_canary_r*(tx_canary_r gt tc - 0.7n)
  let off_r[j] = tclk - vecmin(m*tx_canary_r + (1 - m))
  let m     = dn_canary_f*(tx_canary_f gt tc - 0.7n)
  let off_f[j] = tclk - vecmin(m*tx_canary_f + (1 - m))
  let at    = (t0 lt tc + 1n) and (t1 ge tc + 1n)
  let pass_r[j] = vecmax(at*bit_canary_r_q)
  let pass_f[j] = 1 - vecmax(at*bit_canary_f_q)
  if pass_r[j] < 0.5
    let fail_r = max(fail_r, off_r[j])
  end
  if pass_f[j] < 0.5
    let fail_f = max(fail_f, off_f[j])
  end
  let j = j + 1
end
let setup_r = vecmin(pass_r*(off_r gt fail_r)*off_r + (1 - pass_r*(off_r gt fail_r)))
let setup_f = vecmin(pass_f*(off_f gt fail_f)*off_f + (1 - pass_f*(off_f gt fail_f)))

* ------------------------------------------------------------------------------
* ld crossing into the clk_o half
* ------------------------------------------------------------------------------

* The capture edge is the first clk_o edge after the launching clk_e edge, even
* when ld arrives later than that edge.
let m       = up_ld*(tx_ld gt 12n)
let ld_r    = vecmin(m*tx_ld + (1 - m))
let m       = dn_ld*(tx_ld gt ld_r)
let ld_f    = vecmin(m*tx_ld + (1 - m))
let m       = up_clk_e*(tx_clk_e lt ld_r)
let launch  = vecmax(m*tx_clk_e)
let m       = up_clk_o*(tx_clk_o gt launch)
let slack_r = vecmin(m*tx_clk_o + (1 - m)) - ld_r
let m       = up_clk_e*(tx_clk_e lt ld_f)
let launch  = vecmax(m*tx_clk_e)
let m       = up_clk_o*(tx_clk_o gt launch)
let slack_f = vecmin(m*tx_clk_o + (1 - m)) - ld_f
let ld_margin = min(slack_r - setup_r, slack_f - setup_f)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let setup_ps   = setup*1e12
let hold_ps    = hold*1e12
let lead       = align_e - align_o
let slack_ps   = min(slack_r, slack_f)*1e12
let ldsetup_ps = max(setup_r, setup_f)*1e12
let ldmarg_ps  = ld_margin*1e12
let period     = (edges[nk-1] - edges[0])/(nk - 1)
let duty       = 100*(falls[1] - edges[1])/period
let period_ns  = period*1e9
echo "words = $&nk"
echo "errors = $&errors"
echo "odd_lead_bits = $&lead"
echo "setup_margin_ps = $&setup_ps"
echo "hold_margin_ps = $&hold_ps"
echo "ld_slack_ps = $&slack_ps"
echo "ld_setup_ps = $&ldsetup_ps"
echo "ld_setup_margin_ps = $&ldmarg_ps"
echo "clk_div_period_ns = $&period_ns"
echo "clk_div_duty_pct = $&duty"
.endc

.end
