v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckbuf.sch   CML buffers for the I and Q clocks} -600 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ckip}
C {ipin.sym} -600 40 0 0 {name=p2 lab=ckin}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ckqp}
C {ipin.sym} -600 120 0 0 {name=p4 lab=ckqn}
C {opin.sym} -600 160 0 0 {name=p5 lab=iip}
C {opin.sym} -600 200 0 0 {name=p6 lab=iin}
C {opin.sym} -600 240 0 0 {name=p7 lab=iqp}
C {opin.sym} -600 280 0 0 {name=p8 lab=iqn}
C {iopin.sym} -600 320 0 0 {name=p9 lab=vbn}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail_i}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=18 nf=2: 0.2 mA, 10 tail units} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=din}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ckip}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tail_i}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {W=4: 0.2 mA steered fully by 250 mV} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=dip}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ckin}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=tail_i}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {W=4: matches M1} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R1 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l14 lab=din}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=vss}
T {L=2.1: 1.5 k, 300 mV swing} -80 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 800 0 0 {name=R2 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l17 lab=dip}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=vss}
T {L=2.1: matches R1} -80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=din}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=vss}
T {7x7: first pole near 180 ps} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l21 lab=dip}
C {lab_pin.sym} 800 230 0 0 {name=l22 lab=vss}
T {matches C1} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 400 0 0 {name=R3 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l23 lab=din}
C {lab_pin.sym} 800 430 0 0 {name=l24 lab=iin}
C {lab_pin.sym} 780 400 0 0 {name=l25 lab=vss}
T {L=2.1: 1.5 k into the pi gates, second pole} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 600 0 0 {name=R4 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l26 lab=dip}
C {lab_pin.sym} 800 630 0 0 {name=l27 lab=iip}
C {lab_pin.sym} 780 600 0 0 {name=l28 lab=vss}
T {L=2.1: matches R3} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l29 lab=iin}
C {lab_pin.sym} 800 830 0 0 {name=l30 lab=vss}
T {3x3: with the pi gates and wire, second pole near 200 ps} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l31 lab=iip}
C {lab_pin.sym} 800 1030 0 0 {name=l32 lab=vss}
T {matches C3} 720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 L=0.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=tail_q}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vss}
T {W=18 nf=2: 0.2 mA, 10 tail units} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l37 lab=dqn}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=ckqp}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=tail_q}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=vss}
T {W=4: 0.2 mA steered fully by 250 mV} 1520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=dqp}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=ckqn}
C {lab_pin.sym} 1620 430 0 1 {name=l43 lab=tail_q}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=vss}
T {W=4: matches M4} 1520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 600 0 0 {name=R5 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l46 lab=dqn}
C {lab_pin.sym} 1580 600 0 0 {name=l47 lab=vss}
T {L=2.1: 1.5 k, 300 mV swing} 1520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 800 0 0 {name=R6 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1600 830 0 0 {name=l49 lab=dqp}
C {lab_pin.sym} 1580 800 0 0 {name=l50 lab=vss}
T {L=2.1: matches R5} 1520 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l51 lab=dqn}
C {lab_pin.sym} 2400 30 0 0 {name=l52 lab=vss}
T {7x7: first pole near 180 ps} 2320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l53 lab=dqp}
C {lab_pin.sym} 2400 230 0 0 {name=l54 lab=vss}
T {matches C5} 2320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 400 0 0 {name=R7 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 0 {name=l55 lab=dqn}
C {lab_pin.sym} 2400 430 0 0 {name=l56 lab=iqn}
C {lab_pin.sym} 2380 400 0 0 {name=l57 lab=vss}
T {L=2.1: 1.5 k into the pi gates, second pole} 2320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 600 0 0 {name=R8 L=2.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l58 lab=dqp}
C {lab_pin.sym} 2400 630 0 0 {name=l59 lab=iqp}
C {lab_pin.sym} 2380 600 0 0 {name=l60 lab=vss}
T {L=2.1: matches R7} 2320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l61 lab=iqn}
C {lab_pin.sym} 2400 830 0 0 {name=l62 lab=vss}
T {3x3: with the pi gates and wire, second pole near 200 ps} 2320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l63 lab=iqp}
C {lab_pin.sym} 2400 1030 0 0 {name=l64 lab=vss}
T {matches C7} 2320 1050 0 0 0.2 0.2 {}
