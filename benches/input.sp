input bench: differential return loss at the pads
* ==============================================================================
* input.sp   return loss of rx_term and ctle
* ==============================================================================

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

* next stage: both summers, each with its data and error slicer
XSUME outp outn vss vdd sump_e sumn_e vss vss vss vss vss vbn vdd vss summer
XSUMO outp outn vss vdd sump_o sumn_o vss vss vss vss vss vbn vdd vss summer
XSDE  sump_e sumn_e vss qde qdeb vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss slicer
XSEE  sump_e sumn_e vss qee qeeb vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss slicer
XSDO  sump_o sumn_o vss qdo qdob vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss slicer
XSEO  sump_o sumn_o vss qeo qeob vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss slicer

VC0   ctle0 vss   0
VC1   ctle1 vss   0
VC2   ctle2 vss   {vdd}
VCAL  cal   vss   0

* ------------------------------------------------------------------------------
* Differential port, 50 ohm a side, AC-coupled as on the board
* ------------------------------------------------------------------------------

VPP   srcp  vss   dc 0 ac 0.5 0
VPN   srcn  vss   dc 0 ac 0.5 180
RPP   srcp  portp 50
RPN   srcn  portn 50
CPP   portp rxp   1u
CPN   portn rxn   1u

.control
set num_threads=1
ac dec 100 50meg 800meg
let ip = (v(srcp) - v(portp)) / 50
let in = (v(srcn) - v(portn)) / 50
let zd = 2 * (v(rxp) - v(rxn)) / (ip - in)
let gamma = (zd - 100) / (zd + 100)
let rl = db(gamma)
let return_loss_db = vecmax(rl)
print return_loss_db
.endc

.end
