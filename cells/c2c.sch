v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c.sch   CML to CMOS clock converter, AC-coupled} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 -340 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -300 0 0 {name=p3 lab=clk}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ga}
T {7x7: 0.1 pF, about 90% of the swing onto the gate} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 250 -150 0 0 {name=R1 L=4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -180 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 250 -120 0 0 {name=l4 lab=ga}
C {lab_pin.sym} 230 -150 0 0 {name=l5 lab=vss}
T {L=4: 29 k, corner 55 MHz with C1, settles in 3 ns} 290 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MN1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 230 100 0 0 {name=l7 lab=ga}
C {lab_pin.sym} 270 130 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 270 100 0 0 {name=l9 lab=vss}
T {self-biased at its own trip point} 290 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MP1a L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 230 0 0 0 {name=l11 lab=ga}
C {lab_pin.sym} 270 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 270 0 0 0 {name=l13 lab=vdd}
T {Wp=5: trip point near vdd/2} 290 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN2a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l14 lab=a2}
C {lab_pin.sym} 580 100 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 620 130 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l17 lab=vss}
T {gain stage to full swing} 640 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2a L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 620 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l21 lab=vdd}
T {Wp=2.5: trip point near vdd/2} 640 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNXa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 880 100 0 0 {name=l23 lab=a2}
C {lab_pin.sym} 920 130 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l25 lab=vss}
T {weak cross-coupling locks a2 and b2 in antiphase} 940 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPXa L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l26 lab=b2}
C {lab_pin.sym} 880 0 0 0 {name=l27 lab=a2}
C {lab_pin.sym} 920 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l29 lab=vdd}
T {Wp=1.2: trip point near vdd/2} 940 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN3a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 1180 100 0 0 {name=l31 lab=a2}
C {lab_pin.sym} 1220 130 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l33 lab=vss}
T {dummy, equal load on a2} 1240 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3a L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 1220 -30 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l37 lab=vdd}
T {Wp=5: trip point near vdd/2} 1240 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 0 530 0 0 {name=l39 lab=gb}
T {7x7: 0.1 pF, about 90% of the swing onto the gate} 40 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 250 350 0 0 {name=R2 L=4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 320 0 0 {name=l40 lab=b1}
C {lab_pin.sym} 250 380 0 0 {name=l41 lab=gb}
C {lab_pin.sym} 230 350 0 0 {name=l42 lab=vss}
T {L=4: 29 k, corner 55 MHz with C2, settles in 3 ns} 290 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=MN1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 230 600 0 0 {name=l44 lab=gb}
C {lab_pin.sym} 270 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 270 600 0 0 {name=l46 lab=vss}
T {self-biased at its own trip point} 290 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MP1b L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 530 0 0 {name=l47 lab=b1}
C {lab_pin.sym} 230 500 0 0 {name=l48 lab=gb}
C {lab_pin.sym} 270 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 270 500 0 0 {name=l50 lab=vdd}
T {Wp=5: trip point near vdd/2} 290 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN2b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l51 lab=b2}
C {lab_pin.sym} 580 600 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l54 lab=vss}
T {gain stage to full swing} 640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MP2b L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 580 500 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 620 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 500 0 0 {name=l58 lab=vdd}
T {Wp=2.5: trip point near vdd/2} 640 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNXb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 880 600 0 0 {name=l60 lab=b2}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l62 lab=vss}
T {weak cross-coupling locks a2 and b2 in antiphase} 940 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MPXb L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l63 lab=a2}
C {lab_pin.sym} 880 500 0 0 {name=l64 lab=b2}
C {lab_pin.sym} 920 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 920 500 0 0 {name=l66 lab=vdd}
T {Wp=1.2: trip point near vdd/2} 940 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN3b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 1220 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l70 lab=vss}
T {drives clkbuf} 1240 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MP3b L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 1180 500 0 0 {name=l72 lab=b2}
C {lab_pin.sym} 1220 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l74 lab=vdd}
T {Wp=5: trip point near vdd/2} 1240 480 0 0 0.15 0.15 {}
