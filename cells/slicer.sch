v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer.sch   StrongARM slicer with SR latch and trims} -1000 -500 0 0 0.4 0.4 {}
T {trim and threshold drive the two gates of one auxiliary pair from R-2R ladders; the threshold moves both gates in opposite directions} -1000 -420 0 0 0.25 0.25 {}
T {StrongARM} -200 -200 0 0 0.3 0.3 {}
T {buffers} 1000 -200 0 0 0.3 0.3 {}
T {SR latch} 1500 -280 0 0 0.3 0.3 {}
T {threshold ladder to aux2} -100 640 0 0 0.3 0.3 {}
T {complementary threshold ladder to aux1} -100 1040 0 0 0.3 0.3 {}
T {trim ladder to aux1} -100 1440 0 0 0.3 0.3 {}
T {ladder leg inverters} -100 1880 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -1000 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -1000 -180 0 0 {name=p4 lab=q}
C {opin.sym} -1000 -140 0 0 {name=p5 lab=qb}
C {ipin.sym} -1000 -100 0 0 {name=p6 lab=trim0}
C {ipin.sym} -1000 -60 0 0 {name=p7 lab=trim1}
C {ipin.sym} -1000 -20 0 0 {name=p8 lab=trim2}
C {ipin.sym} -1000 20 0 0 {name=p9 lab=trim3}
C {ipin.sym} -1000 60 0 0 {name=p10 lab=trim4}
C {ipin.sym} -1000 100 0 0 {name=p11 lab=trim5}
C {ipin.sym} -1000 140 0 0 {name=p12 lab=thr0}
C {ipin.sym} -1000 180 0 0 {name=p13 lab=thr1}
C {ipin.sym} -1000 220 0 0 {name=p14 lab=thr2}
C {ipin.sym} -1000 260 0 0 {name=p15 lab=thr3}
C {ipin.sym} -1000 300 0 0 {name=p16 lab=thr4}
C {ipin.sym} -1000 340 0 0 {name=p17 lab=thr5}
C {ipin.sym} -1000 380 0 0 {name=p18 lab=thr6}
C {iopin.sym} -1000 420 0 0 {name=p19 lab=vdd}
C {iopin.sym} -1000 460 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 -60 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -60 0 1 {name=l2 lab=vdd}
N 0 -60 60 -60 {lab=o2}
C {lab_pin.sym} 0 -60 0 0 {name=l3 lab=o2}
T {p latch, restores the winning side} -180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 1 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 500 -60 0 0 {name=l5 lab=vdd}
N 540 -60 600 -60 {lab=o1}
C {lab_pin.sym} 600 -60 0 1 {name=l6 lab=o1}
T {mirror of M6} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 1 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -60 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -60 0 1 {name=l10 lab=vdd}
N 260 -60 300 -60 {lab=clk}
N 300 -60 340 -60 {lab=clk}
C {lab_pin.sym} 300 -60 3 0 {name=l11 lab=clk}
T {M8, M9 W=2: full reset within 625 ps at ss, no memory of the last decision} 120 -160 0 0 0.2 0.2 {}
N 100 -30 100 0 {lab=o1}
N 100 0 100 70 {lab=o1}
N 100 0 220 0 {lab=o1}
N 220 -30 220 0 {lab=o1}
C {lab_pin.sym} 100 0 0 1 {name=l12 lab=o1}
N 500 -30 500 0 {lab=o2}
N 500 0 500 70 {lab=o2}
N 380 0 500 0 {lab=o2}
N 380 -30 380 0 {lab=o2}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=o2}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 100 0 1 {name=l16 lab=vss}
N 0 100 60 100 {lab=o2}
C {lab_pin.sym} 0 100 0 0 {name=l17 lab=o2}
T {n latch, regenerates once x nodes fall} -200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 1 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=l18 lab=vss}
N 540 100 600 100 {lab=o1}
C {lab_pin.sym} 600 100 0 1 {name=l19 lab=o1}
T {mirror of M4} 560 120 0 0 0.2 0.2 {}
N 100 130 100 180 {lab=x1}
N 20 180 100 180 {lab=x1}
N 100 180 180 180 {lab=x1}
N -120 180 20 180 {lab=x1}
N 20 180 20 220 {lab=x1}
N 180 180 180 220 {lab=x1}
C {lab_pin.sym} 180 180 0 1 {name=l20 lab=x1}
N 500 130 500 180 {lab=x2}
N 420 180 500 180 {lab=x2}
N 500 180 580 180 {lab=x2}
N 580 180 720 180 {lab=x2}
N 420 180 420 220 {lab=x2}
N 580 180 580 220 {lab=x2}
C {lab_pin.sym} 420 180 0 0 {name=l21 lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} -140 150 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 120 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -120 150 0 1 {name=l23 lab=vdd}
N -200 150 -160 150 {lab=clk}
C {lab_pin.sym} -200 150 0 0 {name=l24 lab=clk}
T {W=2: integration node reset, complete at ss} -380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 150 0 1 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 720 150 0 0 {name=l26 lab=vdd}
N 760 150 800 150 {lab=clk}
C {lab_pin.sym} 800 150 0 1 {name=l27 lab=clk}
T {mirror of M10} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
N -80 250 -20 250 {lab=inp}
C {lab_pin.sym} -80 250 0 0 {name=l29 lab=inp}
T {input pair: speed against summer load and offset} -300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 250 0 0 {name=M112 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l30 lab=vss}
N 80 250 140 250 {lab=aux1}
C {lab_pin.sym} 80 250 0 0 {name=l31 lab=aux1}
T {aux pair: 0.6 of the input pair gm} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 250 0 1 {name=M113 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=vss}
N 460 250 520 250 {lab=aux2}
C {lab_pin.sym} 520 250 0 1 {name=l33 lab=aux2}
T {mirror of M112} 380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 1 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=vss}
N 620 250 680 250 {lab=inn}
C {lab_pin.sym} 680 250 0 1 {name=l35 lab=inn}
T {mirror of M2} 620 290 0 0 0.2 0.2 {}
N 20 280 20 320 {lab=tail}
N 180 280 180 320 {lab=tail}
N 420 280 420 320 {lab=tail}
N 580 280 580 320 {lab=tail}
N 20 320 180 320 {lab=tail}
N 180 320 300 320 {lab=tail}
N 300 320 420 320 {lab=tail}
N 420 320 580 320 {lab=tail}
N 300 320 300 370 {lab=tail}
C {lab_pin.sym} 300 320 3 0 {name=l36 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 280 400 0 0 {name=M1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 400 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 300 430 0 1 {name=l38 lab=vss}
N 200 400 260 400 {lab=clk}
C {lab_pin.sym} 200 400 0 0 {name=l39 lab=clk}
T {clocked tail, sets the integration rate} 320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M50 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M51 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 0 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1120 30 0 1 {name=l43 lab=vss}
N 1080 -100 1080 -50 {lab=o1}
N 1080 -50 1080 0 {lab=o1}
N 1020 -50 1080 -50 {lab=o1}
C {lab_pin.sym} 1020 -50 0 0 {name=l44 lab=o1}
N 1120 -70 1120 -50 {lab=b1}
N 1120 -50 1120 -30 {lab=b1}
N 1120 -50 1180 -50 {lab=b1}
N 1180 -50 1220 -50 {lab=b1}
C {lab_pin.sym} 1180 -50 3 0 {name=l45 lab=b1}
T {buffer: o1 sees the same load in either latch state} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M54 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1320 30 0 1 {name=l49 lab=vss}
N 1280 -100 1280 -50 {lab=b1}
N 1280 -50 1280 0 {lab=b1}
N 1220 -50 1280 -50 {lab=b1}
N 1320 -70 1320 -50 {lab=s1}
N 1320 -50 1320 -30 {lab=s1}
N 1320 -50 1380 -50 {lab=s1}
C {lab_pin.sym} 1380 -50 0 1 {name=l50 lab=s1}
T {second buffer, restores the active-low set; n side pulls s1 down fast} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M52 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M53 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 400 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1120 430 0 1 {name=l54 lab=vss}
N 1080 300 1080 350 {lab=o2}
N 1080 350 1080 400 {lab=o2}
N 1020 350 1080 350 {lab=o2}
C {lab_pin.sym} 1020 350 0 0 {name=l55 lab=o2}
N 1120 330 1120 350 {lab=b2}
N 1120 350 1120 370 {lab=b2}
N 1120 350 1180 350 {lab=b2}
N 1180 350 1220 350 {lab=b2}
C {lab_pin.sym} 1180 350 3 0 {name=l56 lab=b2}
T {mirror of M50, M51} 960 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M56 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 430 0 1 {name=l60 lab=vss}
N 1280 300 1280 350 {lab=b2}
N 1280 350 1280 400 {lab=b2}
N 1220 350 1280 350 {lab=b2}
N 1320 330 1320 350 {lab=s2}
N 1320 350 1320 370 {lab=s2}
N 1320 350 1380 350 {lab=s2}
C {lab_pin.sym} 1380 350 0 1 {name=l61 lab=s2}
T {mirror of M54, M55} 1160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=M60 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 -150 0 1 {name=l63 lab=vdd}
N 1520 -150 1580 -150 {lab=s1}
C {lab_pin.sym} 1520 -150 0 0 {name=l64 lab=s1}
T {sets q: drives the tap gate and its wire} 1400 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -150 0 1 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1720 -150 0 0 {name=l66 lab=vdd}
N 1760 -150 1800 -150 {lab=qb}
C {lab_pin.sym} 1800 -150 0 1 {name=l67 lab=qb}
T {holds q high over reset} 1760 -200 0 0 0.2 0.2 {}
N 1620 -120 1620 -80 {lab=q}
N 1720 -120 1720 -80 {lab=q}
N 1620 -80 1720 -80 {lab=q}
N 1720 -80 1820 -80 {lab=q}
N 1620 -80 1620 -30 {lab=q}
N 1820 -80 1820 -30 {lab=q}
C {lab_pin.sym} 1820 -80 0 1 {name=l68 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M62 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 0 0 1 {name=l69 lab=vss}
N 1520 0 1580 0 {lab=qb}
C {lab_pin.sym} 1520 0 0 0 {name=l70 lab=qb}
T {upper n of the stack, latch feedback} 1400 -20 0 0 0.2 0.2 {}
N 1620 30 1620 70 {lab=sr1}
C {lab_pin.sym} 1620 30 0 1 {name=l71 lab=sr1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M63 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 100 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1620 130 0 1 {name=l73 lab=vss}
N 1520 100 1580 100 {lab=s1}
C {lab_pin.sym} 1520 100 0 0 {name=l74 lab=s1}
T {lower n of the stack} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M69 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l76 lab=vss}
N 1740 0 1780 0 {lab=b2}
C {lab_pin.sym} 1740 0 0 0 {name=l77 lab=b2}
T {assist: clears q one stage before qb rises} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M64 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1620 250 0 1 {name=l79 lab=vdd}
N 1520 250 1580 250 {lab=s2}
C {lab_pin.sym} 1520 250 0 0 {name=l80 lab=s2}
T {mirror of M60} 1420 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 250 0 1 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 220 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1720 250 0 0 {name=l82 lab=vdd}
N 1760 250 1800 250 {lab=q}
C {lab_pin.sym} 1800 250 0 1 {name=l83 lab=q}
T {mirror of M61} 1760 200 0 0 0.2 0.2 {}
N 1620 280 1620 320 {lab=qb}
N 1720 280 1720 320 {lab=qb}
N 1620 320 1720 320 {lab=qb}
N 1720 320 1820 320 {lab=qb}
N 1620 320 1620 370 {lab=qb}
N 1820 320 1820 370 {lab=qb}
C {lab_pin.sym} 1820 320 0 1 {name=l84 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M66 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 400 0 1 {name=l85 lab=vss}
N 1520 400 1580 400 {lab=q}
C {lab_pin.sym} 1520 400 0 0 {name=l86 lab=q}
T {mirror of M62} 1420 380 0 0 0.2 0.2 {}
N 1620 430 1620 470 {lab=sr2}
C {lab_pin.sym} 1620 430 0 1 {name=l87 lab=sr2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M67 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 500 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1620 530 0 1 {name=l89 lab=vss}
N 1520 500 1580 500 {lab=s2}
C {lab_pin.sym} 1520 500 0 0 {name=l90 lab=s2}
T {mirror of M63} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M68 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 400 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 430 0 1 {name=l92 lab=vss}
N 1740 400 1780 400 {lab=b1}
C {lab_pin.sym} 1740 400 0 0 {name=l93 lab=b1}
T {assist: clears qb one stage before q rises} 1760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 740 0 0 {name=R1 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 710 0 0 {name=l94 lab=vss}
C {lab_pin.sym} -20 740 0 0 {name=l95 lab=vss}
T {2R termination to vss} -200 720 0 0 0.2 0.2 {}
N 0 770 0 800 {lab=thr_node0}
N 0 800 0 830 {lab=thr_node0}
N 0 800 70 800 {lab=thr_node0}
C {lab_pin.sym} 0 800 0 0 {name=l96 lab=thr_node0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 860 0 0 {name=R2 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 860 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 0 890 0 0 {name=l98 lab=thr0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 800 1 0 {name=R3 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 780 0 0 {name=l99 lab=vss}
N 130 800 200 800 {lab=thr_node1}
N 200 800 270 800 {lab=thr_node1}
N 200 800 200 830 {lab=thr_node1}
C {lab_pin.sym} 200 800 0 0 {name=l100 lab=thr_node1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 860 0 0 {name=R4 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 860 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 200 890 0 0 {name=l102 lab=thr1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 800 1 0 {name=R5 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 780 0 0 {name=l103 lab=vss}
N 330 800 400 800 {lab=thr_node2}
N 400 800 470 800 {lab=thr_node2}
N 400 800 400 830 {lab=thr_node2}
C {lab_pin.sym} 400 800 0 0 {name=l104 lab=thr_node2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 860 0 0 {name=R6 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 860 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 400 890 0 0 {name=l106 lab=thr2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 800 1 0 {name=R7 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 780 0 0 {name=l107 lab=vss}
N 530 800 600 800 {lab=thr_node3}
N 600 800 670 800 {lab=thr_node3}
N 600 800 600 830 {lab=thr_node3}
C {lab_pin.sym} 600 800 0 0 {name=l108 lab=thr_node3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 860 0 0 {name=R8 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 860 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 600 890 0 0 {name=l110 lab=thr3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 800 1 0 {name=R9 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 780 0 0 {name=l111 lab=vss}
N 730 800 800 800 {lab=thr_node4}
N 800 800 870 800 {lab=thr_node4}
N 800 800 800 830 {lab=thr_node4}
C {lab_pin.sym} 800 800 0 0 {name=l112 lab=thr_node4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 860 0 0 {name=R10 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 860 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 800 890 0 0 {name=l114 lab=thr4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 800 1 0 {name=R11 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 780 0 0 {name=l115 lab=vss}
N 930 800 1000 800 {lab=thr_node5}
N 1000 800 1070 800 {lab=thr_node5}
N 1000 800 1000 830 {lab=thr_node5}
C {lab_pin.sym} 1000 800 0 0 {name=l116 lab=thr_node5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 860 0 0 {name=R12 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 860 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1000 890 0 0 {name=l118 lab=thr5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 800 1 0 {name=R13 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 780 0 0 {name=l119 lab=vss}
N 1130 800 1200 800 {lab=aux2}
N 1200 800 1400 800 {lab=aux2}
N 1200 800 1200 830 {lab=aux2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 860 0 0 {name=R14 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 860 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1200 890 0 0 {name=l121 lab=thr_leg6}
T {R 95 k, 2R 190 k: each ladder moves its gate half as far as a single ladder would} 100 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 740 0 0 {name=R27 L=5.02 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 710 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1380 740 0 0 {name=l123 lab=vss}
T {37 k to vdd: aux2 at 0.75 vdd} 1420 700 0 0 0.2 0.2 {}
N 1400 770 1400 800 {lab=aux2}
N 1400 800 1400 830 {lab=aux2}
N 1400 800 1550 800 {lab=aux2}
C {lab_pin.sym} 1550 800 0 1 {name=l124 lab=aux2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 860 0 0 {name=R30 L=24.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 890 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1380 860 0 0 {name=l126 lab=vss}
T {181 k to vss: slope 0.24, 23 k at the gate like aux1} 1420 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 830 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 860 0 0 {name=l127 lab=vss}
T {mirror of C1} 1570 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1140 0 0 {name=R32 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1110 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} -20 1140 0 0 {name=l129 lab=vss}
T {2R termination to vdd, cancels the one-complement step} -300 1100 0 0 0.2 0.2 {}
N 0 1170 0 1200 {lab=cmp_node0}
N 0 1200 0 1230 {lab=cmp_node0}
N 0 1200 70 1200 {lab=cmp_node0}
C {lab_pin.sym} 0 1200 0 0 {name=l130 lab=cmp_node0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1260 0 0 {name=R33 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1260 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 0 1290 0 0 {name=l132 lab=thrb0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1200 1 0 {name=R34 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1180 0 0 {name=l133 lab=vss}
N 130 1200 200 1200 {lab=cmp_node1}
N 200 1200 270 1200 {lab=cmp_node1}
N 200 1200 200 1230 {lab=cmp_node1}
C {lab_pin.sym} 200 1200 0 0 {name=l134 lab=cmp_node1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1260 0 0 {name=R35 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1260 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 200 1290 0 0 {name=l136 lab=thrb1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1200 1 0 {name=R36 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1180 0 0 {name=l137 lab=vss}
N 330 1200 400 1200 {lab=cmp_node2}
N 400 1200 470 1200 {lab=cmp_node2}
N 400 1200 400 1230 {lab=cmp_node2}
C {lab_pin.sym} 400 1200 0 0 {name=l138 lab=cmp_node2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1260 0 0 {name=R37 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 1260 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 400 1290 0 0 {name=l140 lab=thrb2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 1200 1 0 {name=R38 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1180 0 0 {name=l141 lab=vss}
N 530 1200 600 1200 {lab=cmp_node3}
N 600 1200 670 1200 {lab=cmp_node3}
N 600 1200 600 1230 {lab=cmp_node3}
C {lab_pin.sym} 600 1200 0 0 {name=l142 lab=cmp_node3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1260 0 0 {name=R39 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 1260 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 600 1290 0 0 {name=l144 lab=thrb3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1200 1 0 {name=R40 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1180 0 0 {name=l145 lab=vss}
N 730 1200 800 1200 {lab=cmp_node4}
N 800 1200 870 1200 {lab=cmp_node4}
N 800 1200 800 1230 {lab=cmp_node4}
C {lab_pin.sym} 800 1200 0 0 {name=l146 lab=cmp_node4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1260 0 0 {name=R41 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1260 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 800 1290 0 0 {name=l148 lab=thrb4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1200 1 0 {name=R42 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1180 0 0 {name=l149 lab=vss}
N 930 1200 1000 1200 {lab=cmp_node5}
N 1000 1200 1070 1200 {lab=cmp_node5}
N 1000 1200 1000 1230 {lab=cmp_node5}
C {lab_pin.sym} 1000 1200 0 0 {name=l150 lab=cmp_node5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1260 0 0 {name=R43 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1260 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1000 1290 0 0 {name=l152 lab=thrb5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 1200 1 0 {name=R44 L=12.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1180 0 0 {name=l153 lab=vss}
N 1130 1200 1200 1200 {lab=aux1}
N 1200 1200 1400 1200 {lab=aux1}
N 1200 1200 1200 1230 {lab=aux1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1260 0 0 {name=R45 L=25.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 1260 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1200 1290 0 0 {name=l155 lab=thr6}
T {same ladder as the threshold ladder, driven by the complement of each bit} 100 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 1140 0 0 {name=R28 L=5.66 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1110 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 1380 1140 0 0 {name=l157 lab=vss}
T {42 k to vdd: aux1 at 0.75 vdd, equal to aux2 within 1 mV at codes 0} 1420 1100 0 0 0.2 0.2 {}
N 1400 1170 1400 1200 {lab=aux1}
N 1400 1200 1550 1200 {lab=aux1}
N 1550 1200 1700 1200 {lab=aux1}
N 1400 1200 1400 1600 {lab=aux1}
C {lab_pin.sym} 1550 1200 3 1 {name=l158 lab=aux1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1230 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 1260 0 0 {name=l159 lab=vss}
T {200 fF holds the aux gate against kickback} 1420 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1230 0 0 {name=R29 L=57 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1260 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1680 1230 0 0 {name=l161 lab=vss}
T {420 k to vss: trim slope 0.15, thr slope 0.24, 23 k at the gate like aux2} 1720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1540 0 0 {name=R15 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1510 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l163 lab=vss}
T {2R termination to vdd, cancels the one-complement step} -300 1500 0 0 0.2 0.2 {}
N 0 1570 0 1600 {lab=trim_node0}
N 0 1600 0 1630 {lab=trim_node0}
N 0 1600 70 1600 {lab=trim_node0}
C {lab_pin.sym} 0 1600 0 0 {name=l164 lab=trim_node0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1660 0 0 {name=R16 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1660 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 0 1690 0 0 {name=l166 lab=trim_leg0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1600 1 0 {name=R17 L=21 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1580 0 0 {name=l167 lab=vss}
N 130 1600 200 1600 {lab=trim_node1}
N 200 1600 270 1600 {lab=trim_node1}
N 200 1600 200 1630 {lab=trim_node1}
C {lab_pin.sym} 200 1600 0 0 {name=l168 lab=trim_node1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1660 0 0 {name=R18 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1660 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 200 1690 0 0 {name=l170 lab=trim_leg1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1600 1 0 {name=R19 L=21 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1580 0 0 {name=l171 lab=vss}
N 330 1600 400 1600 {lab=trim_node2}
N 400 1600 470 1600 {lab=trim_node2}
N 400 1600 400 1630 {lab=trim_node2}
C {lab_pin.sym} 400 1600 0 0 {name=l172 lab=trim_node2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1660 0 0 {name=R20 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 1660 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 400 1690 0 0 {name=l174 lab=trim_leg2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 1600 1 0 {name=R21 L=21 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1580 0 0 {name=l175 lab=vss}
N 530 1600 600 1600 {lab=trim_node3}
N 600 1600 670 1600 {lab=trim_node3}
N 600 1600 600 1630 {lab=trim_node3}
C {lab_pin.sym} 600 1600 0 0 {name=l176 lab=trim_node3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1660 0 0 {name=R22 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 1660 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 600 1690 0 0 {name=l178 lab=trim_leg3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1600 1 0 {name=R23 L=21 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1580 0 0 {name=l179 lab=vss}
N 730 1600 800 1600 {lab=trim_node4}
N 800 1600 870 1600 {lab=trim_node4}
N 800 1600 800 1630 {lab=trim_node4}
C {lab_pin.sym} 800 1600 0 0 {name=l180 lab=trim_node4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1660 0 0 {name=R24 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1660 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 800 1690 0 0 {name=l182 lab=trim_leg4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1600 1 0 {name=R25 L=21 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1580 0 0 {name=l183 lab=vss}
N 930 1600 1000 1600 {lab=aux1}
N 1000 1600 1400 1600 {lab=aux1}
N 1000 1600 1000 1630 {lab=aux1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1660 0 0 {name=R26 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1660 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1000 1690 0 0 {name=l185 lab=trim5}
T {R 155 k, 2R 310 k: 2.4 mV a code, wide enough for the CTLE, summer and slicer offsets together. Bits 0 to 4 are inverted, so the code is two's complement} 100 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l187 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M101 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2100 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 20 2130 0 1 {name=l189 lab=vss}
N -20 2000 -20 2050 {lab=thr6}
N -20 2050 -20 2100 {lab=thr6}
N -80 2050 -20 2050 {lab=thr6}
C {lab_pin.sym} -80 2050 0 0 {name=l190 lab=thr6}
N 20 2030 20 2050 {lab=thr_leg6}
N 20 2050 20 2070 {lab=thr_leg6}
N 20 2050 80 2050 {lab=thr_leg6}
C {lab_pin.sym} 80 2050 0 1 {name=l191 lab=thr_leg6}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 220 2000 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2100 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 220 2130 0 1 {name=l195 lab=vss}
N 180 2000 180 2050 {lab=trim0}
N 180 2050 180 2100 {lab=trim0}
N 120 2050 180 2050 {lab=trim0}
C {lab_pin.sym} 120 2050 0 0 {name=l196 lab=trim0}
N 220 2030 220 2050 {lab=trim_leg0}
N 220 2050 220 2070 {lab=trim_leg0}
N 220 2050 280 2050 {lab=trim_leg0}
C {lab_pin.sym} 280 2050 0 1 {name=l197 lab=trim_leg0}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M104 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 420 2000 0 1 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2100 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 420 2130 0 1 {name=l201 lab=vss}
N 380 2000 380 2050 {lab=trim1}
N 380 2050 380 2100 {lab=trim1}
N 320 2050 380 2050 {lab=trim1}
C {lab_pin.sym} 320 2050 0 0 {name=l202 lab=trim1}
N 420 2030 420 2050 {lab=trim_leg1}
N 420 2050 420 2070 {lab=trim_leg1}
N 420 2050 480 2050 {lab=trim_leg1}
C {lab_pin.sym} 480 2050 0 1 {name=l203 lab=trim_leg1}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=M106 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 620 2000 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M107 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2100 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 620 2130 0 1 {name=l207 lab=vss}
N 580 2000 580 2050 {lab=trim2}
N 580 2050 580 2100 {lab=trim2}
N 520 2050 580 2050 {lab=trim2}
C {lab_pin.sym} 520 2050 0 0 {name=l208 lab=trim2}
N 620 2030 620 2050 {lab=trim_leg2}
N 620 2050 620 2070 {lab=trim_leg2}
N 620 2050 680 2050 {lab=trim_leg2}
C {lab_pin.sym} 680 2050 0 1 {name=l209 lab=trim_leg2}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M108 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 820 2000 0 1 {name=l211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=M109 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2100 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 820 2130 0 1 {name=l213 lab=vss}
N 780 2000 780 2050 {lab=trim3}
N 780 2050 780 2100 {lab=trim3}
N 720 2050 780 2050 {lab=trim3}
C {lab_pin.sym} 720 2050 0 0 {name=l214 lab=trim3}
N 820 2030 820 2050 {lab=trim_leg3}
N 820 2050 820 2070 {lab=trim_leg3}
N 820 2050 880 2050 {lab=trim_leg3}
C {lab_pin.sym} 880 2050 0 1 {name=l215 lab=trim_leg3}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=M110 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 1020 2000 0 1 {name=l217 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=M111 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2100 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1020 2130 0 1 {name=l219 lab=vss}
N 980 2000 980 2050 {lab=trim4}
N 980 2050 980 2100 {lab=trim4}
N 920 2050 980 2050 {lab=trim4}
C {lab_pin.sym} 920 2050 0 0 {name=l220 lab=trim4}
N 1020 2030 1020 2050 {lab=trim_leg4}
N 1020 2050 1020 2070 {lab=trim_leg4}
N 1020 2050 1080 2050 {lab=trim_leg4}
C {lab_pin.sym} 1080 2050 0 1 {name=l221 lab=trim_leg4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M114 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1220 2000 0 1 {name=l223 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M115 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2100 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1220 2130 0 1 {name=l225 lab=vss}
N 1180 2000 1180 2050 {lab=thr0}
N 1180 2050 1180 2100 {lab=thr0}
N 1120 2050 1180 2050 {lab=thr0}
C {lab_pin.sym} 1120 2050 0 0 {name=l226 lab=thr0}
N 1220 2030 1220 2050 {lab=thrb0}
N 1220 2050 1220 2070 {lab=thrb0}
N 1220 2050 1280 2050 {lab=thrb0}
C {lab_pin.sym} 1280 2050 0 1 {name=l227 lab=thrb0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=M116 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 1420 2000 0 1 {name=l229 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=M117 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2100 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1420 2130 0 1 {name=l231 lab=vss}
N 1380 2000 1380 2050 {lab=thr1}
N 1380 2050 1380 2100 {lab=thr1}
N 1320 2050 1380 2050 {lab=thr1}
C {lab_pin.sym} 1320 2050 0 0 {name=l232 lab=thr1}
N 1420 2030 1420 2050 {lab=thrb1}
N 1420 2050 1420 2070 {lab=thrb1}
N 1420 2050 1480 2050 {lab=thrb1}
C {lab_pin.sym} 1480 2050 0 1 {name=l233 lab=thrb1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=M118 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1620 2000 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M119 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2100 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 1620 2130 0 1 {name=l237 lab=vss}
N 1580 2000 1580 2050 {lab=thr2}
N 1580 2050 1580 2100 {lab=thr2}
N 1520 2050 1580 2050 {lab=thr2}
C {lab_pin.sym} 1520 2050 0 0 {name=l238 lab=thr2}
N 1620 2030 1620 2050 {lab=thrb2}
N 1620 2050 1620 2070 {lab=thrb2}
N 1620 2050 1680 2050 {lab=thrb2}
C {lab_pin.sym} 1680 2050 0 1 {name=l239 lab=thrb2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=M120 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 1820 2000 0 1 {name=l241 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=M121 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2100 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1820 2130 0 1 {name=l243 lab=vss}
N 1780 2000 1780 2050 {lab=thr3}
N 1780 2050 1780 2100 {lab=thr3}
N 1720 2050 1780 2050 {lab=thr3}
C {lab_pin.sym} 1720 2050 0 0 {name=l244 lab=thr3}
N 1820 2030 1820 2050 {lab=thrb3}
N 1820 2050 1820 2070 {lab=thrb3}
N 1820 2050 1880 2050 {lab=thrb3}
C {lab_pin.sym} 1880 2050 0 1 {name=l245 lab=thrb3}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=M122 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 2020 2000 0 1 {name=l247 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=M123 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2100 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2020 2130 0 1 {name=l249 lab=vss}
N 1980 2000 1980 2050 {lab=thr4}
N 1980 2050 1980 2100 {lab=thr4}
N 1920 2050 1980 2050 {lab=thr4}
C {lab_pin.sym} 1920 2050 0 0 {name=l250 lab=thr4}
N 2020 2030 2020 2050 {lab=thrb4}
N 2020 2050 2020 2070 {lab=thrb4}
N 2020 2050 2080 2050 {lab=thrb4}
C {lab_pin.sym} 2080 2050 0 1 {name=l251 lab=thrb4}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2000 0 0 {name=M124 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 2220 2000 0 1 {name=l253 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2100 0 0 {name=M125 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2100 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2220 2130 0 1 {name=l255 lab=vss}
N 2180 2000 2180 2050 {lab=thr5}
N 2180 2050 2180 2100 {lab=thr5}
N 2120 2050 2180 2050 {lab=thr5}
C {lab_pin.sym} 2120 2050 0 0 {name=l256 lab=thr5}
N 2220 2030 2220 2050 {lab=thrb5}
N 2220 2050 2220 2070 {lab=thrb5}
N 2220 2050 2280 2050 {lab=thrb5}
C {lab_pin.sym} 2280 2050 0 1 {name=l257 lab=thrb5}
T {leg inverters, minimum: static levels} -80 2170 0 0 0.2 0.2 {}
