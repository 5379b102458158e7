v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c.sch   CML to CMOS clock converter, AC-coupled} -600 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=clk}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ga}
T {7x7: 0.1 pF, about 90% of the swing onto the gate} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=R1 L=4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=ga}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=vss}
T {L=4: 29 k, corner 55 MHz with C1, settles in 3 ns} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l6 lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l7 lab=ga}
C {lab_pin.sym} 20 430 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l9 lab=vss}
T {self-biased at its own trip point} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1a L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l10 lab=a1}
C {lab_pin.sym} -20 600 0 0 {name=l11 lab=ga}
C {lab_pin.sym} 20 570 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l13 lab=vdd}
T {Wp=5: trip point near vdd/2} -80 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l14 lab=a2}
C {lab_pin.sym} -20 800 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 20 830 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l17 lab=vss}
T {gain stage to full swing} -80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP2a L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l18 lab=a2}
C {lab_pin.sym} -20 1000 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 20 970 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l21 lab=vdd}
T {Wp=2.5: trip point near vdd/2} -80 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNXa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l22 lab=b2}
C {lab_pin.sym} -20 1200 0 0 {name=l23 lab=a2}
C {lab_pin.sym} 20 1230 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l25 lab=vss}
T {weak cross-coupling locks a2 and b2 in antiphase} -80 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPXa L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l26 lab=b2}
C {lab_pin.sym} -20 1400 0 0 {name=l27 lab=a2}
C {lab_pin.sym} 20 1370 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l29 lab=vdd}
T {Wp=1.2: trip point near vdd/2} -80 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=clkb}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=a2}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l33 lab=vss}
T {dummy, equal load on a2} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP3a L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=clkb}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 820 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l37 lab=vdd}
T {Wp=5: trip point near vdd/2} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1600 30 0 0 {name=l39 lab=gb}
T {7x7: 0.1 pF, about 90% of the swing onto the gate} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 200 0 0 {name=R2 L=4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l40 lab=b1}
C {lab_pin.sym} 1600 230 0 0 {name=l41 lab=gb}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=vss}
T {L=4: 29 k, corner 55 MHz with C2, settles in 3 ns} 1520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MN1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 1580 400 0 0 {name=l44 lab=gb}
C {lab_pin.sym} 1620 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l46 lab=vss}
T {self-biased at its own trip point} 1520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP1b L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 1580 600 0 0 {name=l48 lab=gb}
C {lab_pin.sym} 1620 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l50 lab=vdd}
T {Wp=5: trip point near vdd/2} 1520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MN2b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l51 lab=b2}
C {lab_pin.sym} 1580 800 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 1620 830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l54 lab=vss}
T {gain stage to full swing} 1520 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MP2b L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 1580 1000 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 1620 970 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1620 1000 0 1 {name=l58 lab=vdd}
T {Wp=2.5: trip point near vdd/2} 1520 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNXb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l59 lab=a2}
C {lab_pin.sym} 1580 1200 0 0 {name=l60 lab=b2}
C {lab_pin.sym} 1620 1230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l62 lab=vss}
T {weak cross-coupling locks a2 and b2 in antiphase} 1520 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MPXb L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l63 lab=a2}
C {lab_pin.sym} 1580 1400 0 0 {name=l64 lab=b2}
C {lab_pin.sym} 1620 1370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 1400 0 1 {name=l66 lab=vdd}
T {Wp=1.2: trip point near vdd/2} 1520 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN3b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l67 lab=clk}
C {lab_pin.sym} 2380 0 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 2420 30 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l70 lab=vss}
T {drives clkbuf} 2320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MP3b L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l71 lab=clk}
C {lab_pin.sym} 2380 200 0 0 {name=l72 lab=b2}
C {lab_pin.sym} 2420 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l74 lab=vdd}
T {Wp=5: trip point near vdd/2} 2320 250 0 0 0.2 0.2 {}
