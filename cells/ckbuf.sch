v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckbuf.sch   CML buffers for the I and Q clocks} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 -340 0 0 {name=p1 lab=ckip}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=ckin}
C {ipin.sym} -600 -300 0 0 {name=p3 lab=ckqp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=ckqn}
C {opin.sym} -600 -260 0 0 {name=p5 lab=iip}
C {opin.sym} -600 -240 0 0 {name=p6 lab=iin}
C {opin.sym} -600 -220 0 0 {name=p7 lab=iqp}
C {opin.sym} -600 -200 0 0 {name=p8 lab=iqn}
C {iopin.sym} -600 -180 0 0 {name=p9 lab=vbn}
C {iopin.sym} -600 -160 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 160 0 0 {name=M3 L=0.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 130 0 0 {name=l1 lab=tail_i}
C {lab_pin.sym} 100 160 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 140 190 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 140 160 0 0 {name=l4 lab=vss}
T {W=18 nf=2: 0.2 mA, 10 tail units} 160 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=din}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ckip}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=tail_i}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {W=4: 0.2 mA steered fully by 250 mV} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l9 lab=dip}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=ckin}
C {lab_pin.sym} 270 30 0 0 {name=l11 lab=tail_i}
C {lab_pin.sym} 270 0 0 0 {name=l12 lab=vss}
T {W=4: matches M1} 290 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=R1 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l14 lab=din}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=vss}
T {L=2.1: 1.5 k, 300 mV swing} 40 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 -200 0 0 {name=R2 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -230 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 250 -170 0 0 {name=l17 lab=dip}
C {lab_pin.sym} 230 -200 0 0 {name=l18 lab=vss}
T {L=2.1: matches R1} 290 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -200 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -230 0 0 {name=l19 lab=din}
C {lab_pin.sym} 450 -170 0 0 {name=l20 lab=vss}
T {7x7: first pole near 180 ps} 490 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 100 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 70 0 0 {name=l21 lab=dip}
C {lab_pin.sym} 450 130 0 0 {name=l22 lab=vss}
T {matches C1} 490 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -200 0 0 {name=R3 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -230 0 0 {name=l23 lab=din}
C {lab_pin.sym} 700 -170 0 0 {name=l24 lab=iin}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=vss}
T {L=2.1: 1.5 k into the pi gates, second pole} 740 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 100 0 0 {name=R4 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 70 0 0 {name=l26 lab=dip}
C {lab_pin.sym} 700 130 0 0 {name=l27 lab=iip}
C {lab_pin.sym} 680 100 0 0 {name=l28 lab=vss}
T {L=2.1: matches R3} 740 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l29 lab=iin}
C {lab_pin.sym} 900 -170 0 0 {name=l30 lab=vss}
T {3x3: with the pi gates and wire, second pole near 200 ps} 940 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l31 lab=iip}
C {lab_pin.sym} 900 130 0 0 {name=l32 lab=vss}
T {matches C3} 940 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 160 0 0 {name=M6 L=0.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 130 0 0 {name=l33 lab=tail_q}
C {lab_pin.sym} 1300 160 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1340 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1340 160 0 0 {name=l36 lab=vss}
T {W=18 nf=2: 0.2 mA, 10 tail units} 1360 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=dqn}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=ckqp}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=tail_q}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vss}
T {W=4: 0.2 mA steered fully by 250 mV} 1240 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=l41 lab=dqp}
C {lab_pin.sym} 1430 0 0 0 {name=l42 lab=ckqn}
C {lab_pin.sym} 1470 30 0 0 {name=l43 lab=tail_q}
C {lab_pin.sym} 1470 0 0 0 {name=l44 lab=vss}
T {W=4: matches M4} 1490 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -200 0 0 {name=R5 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1200 -170 0 0 {name=l46 lab=dqn}
C {lab_pin.sym} 1180 -200 0 0 {name=l47 lab=vss}
T {L=2.1: 1.5 k, 300 mV swing} 1240 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1450 -200 0 0 {name=R6 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1450 -230 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1450 -170 0 0 {name=l49 lab=dqp}
C {lab_pin.sym} 1430 -200 0 0 {name=l50 lab=vss}
T {L=2.1: matches R5} 1490 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -200 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 -230 0 0 {name=l51 lab=dqn}
C {lab_pin.sym} 1650 -170 0 0 {name=l52 lab=vss}
T {7x7: first pole near 180 ps} 1690 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 100 0 0 {name=C6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 70 0 0 {name=l53 lab=dqp}
C {lab_pin.sym} 1650 130 0 0 {name=l54 lab=vss}
T {matches C5} 1690 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -200 0 0 {name=R7 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l55 lab=dqn}
C {lab_pin.sym} 1900 -170 0 0 {name=l56 lab=iqn}
C {lab_pin.sym} 1880 -200 0 0 {name=l57 lab=vss}
T {L=2.1: 1.5 k into the pi gates, second pole} 1940 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 100 0 0 {name=R8 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 70 0 0 {name=l58 lab=dqp}
C {lab_pin.sym} 1900 130 0 0 {name=l59 lab=iqp}
C {lab_pin.sym} 1880 100 0 0 {name=l60 lab=vss}
T {L=2.1: matches R7} 1940 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l61 lab=iqn}
C {lab_pin.sym} 2100 -170 0 0 {name=l62 lab=vss}
T {3x3: with the pi gates and wire, second pole near 200 ps} 2140 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l63 lab=iqp}
C {lab_pin.sym} 2100 130 0 0 {name=l64 lab=vss}
T {matches C7} 2140 80 0 0 0.15 0.15 {}
