v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckbuf.sch   CML buffers for the I and Q clocks} -600 -600 0 0 0.4 0.4 {}
T {Each output is filtered by two poles, so the interpolator sees edges slower than the 312 ps phase spacing.} -600 -540 0 0 0.25 0.25 {}
T {The 0.6 V load swing keeps the interpolator output large at every code, because the converters' delay moves with its amplitude.} -600 -510 0 0 0.25 0.25 {}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=ckip}
C {ipin.sym} 500 -100 0 1 {name=p2 lab=ckin}
C {ipin.sym} 1300 -100 0 0 {name=p3 lab=ckqp}
C {ipin.sym} 1900 -100 0 1 {name=p4 lab=ckqn}
C {opin.sym} 800 -80 0 0 {name=p5 lab=iip}
C {opin.sym} -400 -80 0 1 {name=p6 lab=iin}
C {opin.sym} 2200 -80 0 0 {name=p7 lab=iqp}
C {opin.sym} 1000 -80 0 1 {name=p8 lab=iqn}
C {iopin.sym} 100 100 0 1 {name=p9 lab=vbn}
C {iopin.sym} 200 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} 200 200 0 0 {name=p11 lab=vss}
N 20 -330 20 -380 {lab=vdd}
N 380 -330 380 -380 {lab=vdd}
N 20 -380 200 -380 {lab=vdd}
N 200 -380 380 -380 {lab=vdd}
N 200 -380 200 -420 {lab=vdd}
N 20 -270 20 -200 {lab=din}
N 20 -200 20 -130 {lab=din}
N 20 -200 -140 -200 {lab=din}
N -140 -200 -280 -200 {lab=din}
N -280 -140 -280 -80 {lab=iin}
N -280 -80 -400 -80 {lab=iin}
N 380 -270 380 -200 {lab=dip}
N 380 -200 380 -130 {lab=dip}
N 380 -200 540 -200 {lab=dip}
N 540 -200 680 -200 {lab=dip}
N 680 -140 680 -80 {lab=iip}
N 680 -80 800 -80 {lab=iip}
N -100 -100 -20 -100 {lab=ckip}
N 500 -100 420 -100 {lab=ckin}
N 20 -70 20 0 {lab=tail_i}
N 380 -70 380 0 {lab=tail_i}
N 20 0 200 0 {lab=tail_i}
N 200 0 380 0 {lab=tail_i}
N 200 0 200 70 {lab=tail_i}
N 100 100 160 100 {lab=vbn}
N 200 130 200 200 {lab=vss}
N 200 100 240 100 {lab=vss}
N 20 -100 60 -100 {lab=vss}
N 380 -100 340 -100 {lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=din}
C {lab_pin.sym} 380 -200 0 0 {name=l2 lab=dip}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=tail_i}
C {lab_pin.sym} 240 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 60 -100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 340 -100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 0 -300 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 -300 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -140 -140 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -300 -170 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -280 -20 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 -140 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 660 -170 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 680 -20 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 -300 0 0 {name=R1 L=5.3 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=5.3: 3.0 k, 0.6 V swing for a large pi output} -220 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 -300 0 0 {name=R2 L=5.3 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=5.3: matches R1} 410 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4: 0.2 mA steered fully by 250 mV} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 1 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4: matches M1} 400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=M3 L=0.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=18 nf=2: 0.2 mA, 10 tail units} 230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -170 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {4.9x4.9: 51 fF, with R1 the first pole near 160 ps} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -280 -170 0 0 {name=R3 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=0.6: 0.8 k into the pi gates, second pole} -520 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -50 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2x2: 9 fF, with the pi gates and wire near 90 fF} -540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -170 0 0 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {4.9x4.9: matches C1} 480 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 680 -170 0 0 {name=R4 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=0.6: matches R3} 700 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -50 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2x2: matches C3} 700 10 0 0 0.2 0.2 {}
N 1420 -330 1420 -380 {lab=vdd}
N 1780 -330 1780 -380 {lab=vdd}
N 1420 -380 1600 -380 {lab=vdd}
N 1600 -380 1780 -380 {lab=vdd}
N 1420 -270 1420 -200 {lab=dqn}
N 1420 -200 1420 -130 {lab=dqn}
N 1420 -200 1260 -200 {lab=dqn}
N 1260 -200 1120 -200 {lab=dqn}
N 1120 -140 1120 -80 {lab=iqn}
N 1120 -80 1000 -80 {lab=iqn}
N 1780 -270 1780 -200 {lab=dqp}
N 1780 -200 1780 -130 {lab=dqp}
N 1780 -200 1940 -200 {lab=dqp}
N 1940 -200 2080 -200 {lab=dqp}
N 2080 -140 2080 -80 {lab=iqp}
N 2080 -80 2200 -80 {lab=iqp}
N 1300 -100 1380 -100 {lab=ckqp}
N 1900 -100 1820 -100 {lab=ckqn}
N 1420 -70 1420 0 {lab=tail_q}
N 1780 -70 1780 0 {lab=tail_q}
N 1420 0 1600 0 {lab=tail_q}
N 1600 0 1780 0 {lab=tail_q}
N 1600 0 1600 70 {lab=tail_q}
N 1500 100 1560 100 {lab=vbn}
N 1600 130 1600 200 {lab=vss}
N 1600 100 1640 100 {lab=vss}
N 1420 -100 1460 -100 {lab=vss}
N 1780 -100 1740 -100 {lab=vss}
C {lab_pin.sym} 1600 -380 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l16 lab=dqn}
C {lab_pin.sym} 1780 -200 0 0 {name=l17 lab=dqp}
C {lab_pin.sym} 1600 0 0 1 {name=l18 lab=tail_q}
C {lab_pin.sym} 1500 100 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1600 200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1640 100 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1460 -100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1740 -100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1400 -300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1760 -300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1260 -140 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1100 -170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1120 -20 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1940 -140 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2060 -170 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 -20 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 -300 0 0 {name=R5 L=5.3 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=5.3: matches R1} 1240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1780 -300 0 0 {name=R6 L=5.3 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=5.3: matches R1} 1810 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4: matches M1} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 1 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4: matches M1} 1800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 100 0 0 {name=M6 L=0.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=18 nf=2: matches M3} 1630 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -170 0 0 {name=C5 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {4.9x4.9: matches C1} 1200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -170 0 0 {name=R7 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=0.6: matches R3} 900 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -50 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2x2: matches C3} 940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -170 0 0 {name=C6 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {4.9x4.9: matches C1} 1880 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2080 -170 0 0 {name=R8 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {L=0.6: matches R3} 2100 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -50 0 0 {name=C8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2x2: matches C3} 2100 10 0 0 0.2 0.2 {}
