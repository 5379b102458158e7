ctle_ac bench: CTLE gain and peaking at every code
* ==============================================================================
* ctle_ac.sp   CTLE frequency response over the code
* ==============================================================================

.param b0 = 0
.param b1 = 0
.param b2 = 0

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

VDD   vdd   0     {vdd}
VSS   vss   0     0
IREF  vdd   iref  20u
XBIAS iref vbn vdd vss bias

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XTERM rxp rxn inp inn vcm vdd vss rx_term
XCTLE inp inn vcm outp outn ctle0 ctle1 ctle2 cal vbn vdd vss ctle

* two summer data pairs and 100 um of route on each output
CLP   outp  vss   60f
CLN   outn  vss   60f

VC0   ctle0 vss   {vdd * b0}
VC1   ctle1 vss   {vdd * b1}
VC2   ctle2 vss   {vdd * b2}
VCAL  cal   vss   0

* ------------------------------------------------------------------------------
* Differential source, 50 ohm a side, AC-coupled as on the board
* ------------------------------------------------------------------------------

VPP   srcp  vss   dc 0 ac 0.5 0
VPN   srcn  vss   dc 0 ac 0.5 180
RPP   srcp  portp 50
RPN   srcn  portn 50
CPP   portp rxp   1u
CPN   portn rxn   1u

.control
set num_threads=1
op
let supply_ma = -1000 * i(vdd)
let out_cm_v = (v(outp) + v(outn)) / 2
let in_cm_v = v(vcm)
print supply_ma
print out_cm_v
print in_cm_v

foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  ac lin 1 1meg 1meg
  let gain_low = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set dc_gain = $&gain_low
  let dc_gain_db_c$code = gain_low
  print dc_gain_db_c$code
  ac lin 1 800meg 800meg
  let peaking_db_c$code = db((v(outp) - v(outn)) / (v(inp) - v(inn))) - $dc_gain
  print peaking_db_c$code
end
.endc

.end
