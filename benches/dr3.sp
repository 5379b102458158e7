dr3 first-tap loop timing of the decision core
* ==============================================================================
* dr3.sp   first-tap loop timing of the decision core
* ==============================================================================

.include ../spice/dcore.spice
.include ../spice/dcore_routes.spice

.param amp=0.02 h1=0.12 cm=1.27
.param ui=625p t0=2.5n

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
iref    vdd iref 20u
xbias   iref vbn vdd 0 bias

* ------------------------------------------------------------------------------
* Clock drivers
* ------------------------------------------------------------------------------

.subckt clkinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* first rising edges of clk_e at t0-2ui and of clk_o at t0-ui
vclk_e  ck_e_in 0 PULSE({vdd} 0 {t0-2*ui-50p} 50p 50p {ui-50p} {2*ui})
vclk_o  ck_o_in 0 PULSE({vdd} 0 {t0-ui-50p} 50p 50p {ui-50p} {2*ui})
xdrv_e  ck_e_in clk_e vdd 0 clkinv
xdrv_o  ck_o_in clk_o vdd 0 clkinv
cck_e   clk_e 0 30f
cck_o   clk_o 0 30f

* ------------------------------------------------------------------------------
* Input: cursor plus a first postcursor that the tap cancels
* ------------------------------------------------------------------------------

* runs of four bits, so each odd decision flips with the even summer input held
vcursor   cursor   0 PWL(0p -1 4667p -1 4708p 1 7167p 1 7208p -1 9668p -1 9708p 1 1.217e+04p 1 1.221e+04p -1 1.467e+04p -1 1.471e+04p 1 1.717e+04p 1 1.721e+04p -1 1.967e+04p -1 1.971e+04p 1)
vprevious previous 0 PWL(0p -1 5292p -1 5333p 1 7793p 1 7833p -1 1.029e+04p -1 1.033e+04p 1 1.279e+04p 1 1.283e+04p -1 1.529e+04p -1 1.533e+04p 1 1.779e+04p 1 1.783e+04p -1 2.029e+04p -1 2.033e+04p 1)
bsource_p srcp 0 V={cm}+0.5*(amp*v(cursor)+h1*v(previous))
bsource_n srcn 0 V={cm}-0.5*(amp*v(cursor)+h1*v(previous))
rsource_p srcp inp 600
rsource_n srcn inn 600
csource_p inp 0 20f
csource_n inn 0 20f

* ------------------------------------------------------------------------------
* Decision core, error slicers and deserialiser loads
* ------------------------------------------------------------------------------

xdut inp inn clk_e clk_o vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0
+ sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vbn vdd 0 dcore
xroutes inp inn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob 0 dcore_routes

xerr_e sum_ep sum_en clk_e e_e e_eb 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 slicer
xerr_o sum_op sum_on clk_o e_o e_ob 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 slicer

cdeser_e d_e 0 10f
cdeser_o d_o 0 10f
cerr_e   e_e 0 10f
cerr_o   e_o 0 10f

.control
set num_threads=1

* trial run with a wide cursor: tap and summer gain from the first odd flip
alterparam amp=0.05
alterparam h1=0.13
reset
tran 5p 7n
let vhalf = 0.5*v(vdd)[0]
let dsum = v(sum_ep) - v(sum_en)
let te = -1
meas tran te when v(clk_o)=$&vhalf rise=1 td=5.3n
let tlate = te + 900p
meas tran v0 find dsum at=$&te
meas tran v1 find dsum at=$&tlate
let tap_fs = (v0 - v1)/2
let gain = (v0 + v1)/(2*(0.05 + 0.13))
let h1_set = tap_fs/gain
let tap_fs_mv = 1000*tap_fs
print tap_fs_mv
print gain
set h1_value = "$&h1_set"

* loop run, the odd slicer sees 20 mV times the gain after the tap
alterparam amp=0.02
alterparam h1 = $h1_value
reset
tran 5p 22.2n
let vhalf = 0.5*v(vdd)[0]
let dsum = v(sum_ep) - v(sum_en)
let tap_settle_ps = 0
let clk_to_q_ps = 0

* a failed meas keeps its old value, so each is primed with a marker first
foreach k 5 9 13 17
  let tstart = 2.5n + $k*625p - 300p
  let te = -1
  meas tran te when v(clk_o)=$&vhalf rise=1 td=$&tstart
  let tlate = te + 900p
  let v0 = 0
  let v1 = 0
  meas tran v0 find dsum at=$&te
  meas tran v1 find dsum at=$&tlate
  let target = v0 + 0.95*(v1 - v0)
  let tset = -1
  let tq = -1
  let tqb = -1
  meas tran tset when dsum=$&target cross=1 td=$&te
  meas tran tq when v(d_o)=$&vhalf cross=1 td=$&te
  meas tran tqb when v(d_ob)=$&vhalf cross=1 td=$&te
  let settle = 1e12*(tset - te)
  let late = tq
  if tqb > tq
    let late = tqb
  end
  let cq = 1e12*(late - te)
  if te < 0 | tset < 0 | tq < 0 | tqb < 0 | abs(v1 - v0) < 0.1
    let settle = 1e6
    let cq = 1e6
  end
  if settle > tap_settle_ps
    let tap_settle_ps = settle
  end
  if cq > clk_to_q_ps
    let clk_to_q_ps = cq
  end
end

print tap_settle_ps
print clk_to_q_ps
.endc
.end
