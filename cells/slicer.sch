v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer.sch   StrongARM slicer with SR latch and trims} -200 -400 0 0 0.4 0.4 {}
T {trim and threshold move one auxiliary pair from two R-2R ladders; at zero codes both aux gates sit at 0.75 vdd} -200 -360 0 0 0.25 0.25 {}
C {ipin.sym} -180 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -180 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} -180 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -180 -210 0 0 {name=p4 lab=q}
C {opin.sym} -180 -180 0 0 {name=p5 lab=qb}
C {ipin.sym} -180 -150 0 0 {name=p6 lab=trim0}
C {ipin.sym} -180 -120 0 0 {name=p7 lab=trim1}
C {ipin.sym} -180 -90 0 0 {name=p8 lab=trim2}
C {ipin.sym} -180 -60 0 0 {name=p9 lab=trim3}
C {ipin.sym} -180 -30 0 0 {name=p10 lab=trim4}
C {ipin.sym} -180 0 0 0 {name=p11 lab=trim5}
C {ipin.sym} -180 30 0 0 {name=p12 lab=thr0}
C {ipin.sym} -180 60 0 0 {name=p13 lab=thr1}
C {ipin.sym} -180 90 0 0 {name=p14 lab=thr2}
C {ipin.sym} -180 120 0 0 {name=p15 lab=thr3}
C {ipin.sym} -180 150 0 0 {name=p16 lab=thr4}
C {ipin.sym} -180 180 0 0 {name=p17 lab=thr5}
C {ipin.sym} -180 210 0 0 {name=p18 lab=thr6}
C {iopin.sym} -180 240 0 0 {name=p19 lab=vdd}
C {iopin.sym} -180 270 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clocked tail, sets the integration rate} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {input pair: speed against summer load and offset} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=x2}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {mirror of M2} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=o1}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=o2}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {n latch, regenerates once x nodes fall} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=o2}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {mirror of M4} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l21 lab=o1}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 20 770 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vdd}
T {p latch, restores the winning side} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l25 lab=o2}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 20 930 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l28 lab=vdd}
T {mirror of M6} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 400 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 440 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l32 lab=vdd}
T {W=2: full reset within 625 ps at ss, no memory of the last decision} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 160 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 400 160 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 440 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 440 160 0 0 {name=l36 lab=vdd}
T {mirror of M8} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 400 320 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 440 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 440 320 0 0 {name=l40 lab=vdd}
T {W=2: integration node reset, complete at ss} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 400 480 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 440 450 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 440 480 0 0 {name=l44 lab=vdd}
T {mirror of M10} 480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l45 lab=thr_leg6}
C {lab_pin.sym} 820 0 0 0 {name=l46 lab=thr6}
C {lab_pin.sym} 860 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l48 lab=vdd}
T {leg inverter, minimum: static} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=M101 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l49 lab=thr_leg6}
C {lab_pin.sym} 820 160 0 0 {name=l50 lab=thr6}
C {lab_pin.sym} 860 190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 860 160 0 0 {name=l52 lab=vss}
T {leg inverter, minimum} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 0 0 0 {name=R1 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l53 lab=thr_node0}
C {lab_pin.sym} 1260 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l55 lab=vss}
T {2R termination to vss} 1320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 160 0 0 {name=R2 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 130 0 0 {name=l56 lab=thr0}
C {lab_pin.sym} 1260 190 0 0 {name=l57 lab=thr_node0}
C {lab_pin.sym} 1240 160 0 0 {name=l58 lab=vss}
T {2R leg} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 320 0 0 {name=R3 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 290 0 0 {name=l59 lab=thr_node0}
C {lab_pin.sym} 1260 350 0 0 {name=l60 lab=thr_node1}
C {lab_pin.sym} 1240 320 0 0 {name=l61 lab=vss}
T {R: 32 k for thr, 200 k for trim} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 480 0 0 {name=R4 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 450 0 0 {name=l62 lab=thr1}
C {lab_pin.sym} 1260 510 0 0 {name=l63 lab=thr_node1}
C {lab_pin.sym} 1240 480 0 0 {name=l64 lab=vss}
T {2R leg} 1320 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 640 0 0 {name=R5 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 610 0 0 {name=l65 lab=thr_node1}
C {lab_pin.sym} 1260 670 0 0 {name=l66 lab=thr_node2}
C {lab_pin.sym} 1240 640 0 0 {name=l67 lab=vss}
T {R: 32 k for thr, 200 k for trim} 1320 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 800 0 0 {name=R6 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 770 0 0 {name=l68 lab=thr2}
C {lab_pin.sym} 1260 830 0 0 {name=l69 lab=thr_node2}
C {lab_pin.sym} 1240 800 0 0 {name=l70 lab=vss}
T {2R leg} 1320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 960 0 0 {name=R7 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 930 0 0 {name=l71 lab=thr_node2}
C {lab_pin.sym} 1260 990 0 0 {name=l72 lab=thr_node3}
C {lab_pin.sym} 1240 960 0 0 {name=l73 lab=vss}
T {R: 32 k for thr, 200 k for trim} 1320 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1120 0 0 {name=R8 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1090 0 0 {name=l74 lab=thr3}
C {lab_pin.sym} 1260 1150 0 0 {name=l75 lab=thr_node3}
C {lab_pin.sym} 1240 1120 0 0 {name=l76 lab=vss}
T {2R leg} 1320 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=R9 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l77 lab=thr_node3}
C {lab_pin.sym} 1680 30 0 0 {name=l78 lab=thr_node4}
C {lab_pin.sym} 1660 0 0 0 {name=l79 lab=vss}
T {R: 32 k for thr, 200 k for trim} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 160 0 0 {name=R10 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 130 0 0 {name=l80 lab=thr4}
C {lab_pin.sym} 1680 190 0 0 {name=l81 lab=thr_node4}
C {lab_pin.sym} 1660 160 0 0 {name=l82 lab=vss}
T {2R leg} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 320 0 0 {name=R11 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 290 0 0 {name=l83 lab=thr_node4}
C {lab_pin.sym} 1680 350 0 0 {name=l84 lab=thr_node5}
C {lab_pin.sym} 1660 320 0 0 {name=l85 lab=vss}
T {R: 32 k for thr, 200 k for trim} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 480 0 0 {name=R12 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 450 0 0 {name=l86 lab=thr5}
C {lab_pin.sym} 1680 510 0 0 {name=l87 lab=thr_node5}
C {lab_pin.sym} 1660 480 0 0 {name=l88 lab=vss}
T {2R leg} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 640 0 0 {name=R13 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 610 0 0 {name=l89 lab=thr_node5}
C {lab_pin.sym} 1680 670 0 0 {name=l90 lab=aux2}
C {lab_pin.sym} 1660 640 0 0 {name=l91 lab=vss}
T {R: 32 k for thr, 200 k for trim} 1740 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 800 0 0 {name=R14 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 770 0 0 {name=l92 lab=thr_leg6}
C {lab_pin.sym} 1680 830 0 0 {name=l93 lab=aux2}
C {lab_pin.sym} 1660 800 0 0 {name=l94 lab=vss}
T {2R leg} 1740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l95 lab=trim_leg0}
C {lab_pin.sym} 2080 0 0 0 {name=l96 lab=trim0}
C {lab_pin.sym} 2120 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l98 lab=vdd}
T {leg inverter, minimum: static} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 0 {name=l99 lab=trim_leg0}
C {lab_pin.sym} 2080 160 0 0 {name=l100 lab=trim0}
C {lab_pin.sym} 2120 190 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2120 160 0 0 {name=l102 lab=vss}
T {leg inverter, minimum} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=M104 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=l103 lab=trim_leg1}
C {lab_pin.sym} 2080 320 0 0 {name=l104 lab=trim1}
C {lab_pin.sym} 2120 290 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2120 320 0 0 {name=l106 lab=vdd}
T {leg inverter, minimum: static} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l107 lab=trim_leg1}
C {lab_pin.sym} 2080 480 0 0 {name=l108 lab=trim1}
C {lab_pin.sym} 2120 510 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2120 480 0 0 {name=l110 lab=vss}
T {leg inverter, minimum} 2160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=M106 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l111 lab=trim_leg2}
C {lab_pin.sym} 2080 640 0 0 {name=l112 lab=trim2}
C {lab_pin.sym} 2120 610 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2120 640 0 0 {name=l114 lab=vdd}
T {leg inverter, minimum: static} 2160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M107 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l115 lab=trim_leg2}
C {lab_pin.sym} 2080 800 0 0 {name=l116 lab=trim2}
C {lab_pin.sym} 2120 830 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l118 lab=vss}
T {leg inverter, minimum} 2160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=M108 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 990 0 0 {name=l119 lab=trim_leg3}
C {lab_pin.sym} 2080 960 0 0 {name=l120 lab=trim3}
C {lab_pin.sym} 2120 930 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2120 960 0 0 {name=l122 lab=vdd}
T {leg inverter, minimum: static} 2160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1120 0 0 {name=M109 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 0 {name=l123 lab=trim_leg3}
C {lab_pin.sym} 2080 1120 0 0 {name=l124 lab=trim3}
C {lab_pin.sym} 2120 1150 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2120 1120 0 0 {name=l126 lab=vss}
T {leg inverter, minimum} 2160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M110 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l127 lab=trim_leg4}
C {lab_pin.sym} 2500 0 0 0 {name=l128 lab=trim4}
C {lab_pin.sym} 2540 -30 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l130 lab=vdd}
T {leg inverter, minimum: static} 2580 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 160 0 0 {name=M111 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 130 0 0 {name=l131 lab=trim_leg4}
C {lab_pin.sym} 2500 160 0 0 {name=l132 lab=trim4}
C {lab_pin.sym} 2540 190 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2540 160 0 0 {name=l134 lab=vss}
T {leg inverter, minimum} 2580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 0 0 0 {name=R15 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 -30 0 0 {name=l135 lab=trim_node0}
C {lab_pin.sym} 2940 30 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l137 lab=vss}
T {2R termination to vdd, cancels the one-complement step} 3000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 160 0 0 {name=R16 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 130 0 0 {name=l138 lab=trim_leg0}
C {lab_pin.sym} 2940 190 0 0 {name=l139 lab=trim_node0}
C {lab_pin.sym} 2920 160 0 0 {name=l140 lab=vss}
T {2R leg} 3000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 320 0 0 {name=R17 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 290 0 0 {name=l141 lab=trim_node0}
C {lab_pin.sym} 2940 350 0 0 {name=l142 lab=trim_node1}
C {lab_pin.sym} 2920 320 0 0 {name=l143 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 480 0 0 {name=R18 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 450 0 0 {name=l144 lab=trim_leg1}
C {lab_pin.sym} 2940 510 0 0 {name=l145 lab=trim_node1}
C {lab_pin.sym} 2920 480 0 0 {name=l146 lab=vss}
T {2R leg} 3000 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 640 0 0 {name=R19 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 610 0 0 {name=l147 lab=trim_node1}
C {lab_pin.sym} 2940 670 0 0 {name=l148 lab=trim_node2}
C {lab_pin.sym} 2920 640 0 0 {name=l149 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3000 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 800 0 0 {name=R20 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 770 0 0 {name=l150 lab=trim_leg2}
C {lab_pin.sym} 2940 830 0 0 {name=l151 lab=trim_node2}
C {lab_pin.sym} 2920 800 0 0 {name=l152 lab=vss}
T {2R leg} 3000 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 960 0 0 {name=R21 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 930 0 0 {name=l153 lab=trim_node2}
C {lab_pin.sym} 2940 990 0 0 {name=l154 lab=trim_node3}
C {lab_pin.sym} 2920 960 0 0 {name=l155 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3000 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 1120 0 0 {name=R22 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 1090 0 0 {name=l156 lab=trim_leg3}
C {lab_pin.sym} 2940 1150 0 0 {name=l157 lab=trim_node3}
C {lab_pin.sym} 2920 1120 0 0 {name=l158 lab=vss}
T {2R leg} 3000 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3360 0 0 0 {name=R23 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3360 -30 0 0 {name=l159 lab=trim_node3}
C {lab_pin.sym} 3360 30 0 0 {name=l160 lab=trim_node4}
C {lab_pin.sym} 3340 0 0 0 {name=l161 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3360 160 0 0 {name=R24 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3360 130 0 0 {name=l162 lab=trim_leg4}
C {lab_pin.sym} 3360 190 0 0 {name=l163 lab=trim_node4}
C {lab_pin.sym} 3340 160 0 0 {name=l164 lab=vss}
T {2R leg} 3420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3360 320 0 0 {name=R25 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3360 290 0 0 {name=l165 lab=trim_node4}
C {lab_pin.sym} 3360 350 0 0 {name=l166 lab=aux1}
C {lab_pin.sym} 3340 320 0 0 {name=l167 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3420 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3360 480 0 0 {name=R26 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3360 450 0 0 {name=l168 lab=trim5}
C {lab_pin.sym} 3360 510 0 0 {name=l169 lab=aux1}
C {lab_pin.sym} 3340 480 0 0 {name=l170 lab=vss}
T {2R leg} 3420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3780 0 0 0 {name=R27 L=5.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3780 -30 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3780 30 0 0 {name=l172 lab=aux2}
C {lab_pin.sym} 3760 0 0 0 {name=l173 lab=vss}
T {R to vdd: aux2 at 0.75 vdd, 16 k like aux1, so kickback settles alike} 3840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3780 160 0 0 {name=R28 L=4.47 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3780 130 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 3780 190 0 0 {name=l175 lab=aux1}
C {lab_pin.sym} 3760 160 0 0 {name=l176 lab=vss}
T {trim attenuator: 0.75 vdd, slope 0.09 against 0.5 for thr} 3840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3780 320 0 0 {name=R29 L=15.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3780 290 0 0 {name=l177 lab=aux1}
C {lab_pin.sym} 3780 350 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 3760 320 0 0 {name=l179 lab=vss}
T {trim attenuator to vss} 3840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 480 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3780 450 0 0 {name=l180 lab=aux1}
C {lab_pin.sym} 3780 510 0 0 {name=l181 lab=vss}
T {200 fF holds the aux gate against kickback} 3840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 640 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3780 610 0 0 {name=l182 lab=aux2}
C {lab_pin.sym} 3780 670 0 0 {name=l183 lab=vss}
T {mirror of C1} 3840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 800 0 0 {name=M112 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 770 0 0 {name=l184 lab=x1}
C {lab_pin.sym} 3760 800 0 0 {name=l185 lab=aux1}
C {lab_pin.sym} 3800 830 0 0 {name=l186 lab=tail}
C {lab_pin.sym} 3800 800 0 0 {name=l187 lab=vss}
T {aux pair: half the input pair gm, thr reaches -150 mV} 3840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 960 0 0 {name=M113 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 930 0 0 {name=l188 lab=x2}
C {lab_pin.sym} 3760 960 0 0 {name=l189 lab=aux2}
C {lab_pin.sym} 3800 990 0 0 {name=l190 lab=tail}
C {lab_pin.sym} 3800 960 0 0 {name=l191 lab=vss}
T {mirror of the aux device on side 1} 3840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M50 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 30 0 0 {name=l192 lab=b1}
C {lab_pin.sym} 4180 0 0 0 {name=l193 lab=o1}
C {lab_pin.sym} 4220 -30 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 4220 0 0 0 {name=l195 lab=vdd}
T {buffer: o1 sees the same load in either latch state} 4260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 160 0 0 {name=M51 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 130 0 0 {name=l196 lab=b1}
C {lab_pin.sym} 4180 160 0 0 {name=l197 lab=o1}
C {lab_pin.sym} 4220 190 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 4220 160 0 0 {name=l199 lab=vss}
T {buffer n side} 4260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 320 0 0 {name=M52 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 350 0 0 {name=l200 lab=b2}
C {lab_pin.sym} 4180 320 0 0 {name=l201 lab=o2}
C {lab_pin.sym} 4220 290 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 4220 320 0 0 {name=l203 lab=vdd}
T {mirror of M50} 4260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 480 0 0 {name=M53 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 450 0 0 {name=l204 lab=b2}
C {lab_pin.sym} 4180 480 0 0 {name=l205 lab=o2}
C {lab_pin.sym} 4220 510 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 4220 480 0 0 {name=l207 lab=vss}
T {mirror of M51} 4260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 640 0 0 {name=M54 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l208 lab=s1}
C {lab_pin.sym} 4180 640 0 0 {name=l209 lab=b1}
C {lab_pin.sym} 4220 610 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 4220 640 0 0 {name=l211 lab=vdd}
T {second buffer, restores the active-low set} 4260 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 800 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 770 0 0 {name=l212 lab=s1}
C {lab_pin.sym} 4180 800 0 0 {name=l213 lab=b1}
C {lab_pin.sym} 4220 830 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 4220 800 0 0 {name=l215 lab=vss}
T {pulls s1 down fast, drives the latch pull-up} 4260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 960 0 0 {name=M56 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 990 0 0 {name=l216 lab=s2}
C {lab_pin.sym} 4180 960 0 0 {name=l217 lab=b2}
C {lab_pin.sym} 4220 930 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 4220 960 0 0 {name=l219 lab=vdd}
T {mirror of M54} 4260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1120 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1090 0 0 {name=l220 lab=s2}
C {lab_pin.sym} 4180 1120 0 0 {name=l221 lab=b2}
C {lab_pin.sym} 4220 1150 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 4220 1120 0 0 {name=l223 lab=vss}
T {mirror of M55} 4260 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 0 0 0 {name=M60 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 30 0 0 {name=l224 lab=q}
C {lab_pin.sym} 4600 0 0 0 {name=l225 lab=s1}
C {lab_pin.sym} 4640 -30 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 4640 0 0 0 {name=l227 lab=vdd}
T {sets q: drives the tap gate and its wire} 4680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 160 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 190 0 0 {name=l228 lab=q}
C {lab_pin.sym} 4600 160 0 0 {name=l229 lab=qb}
C {lab_pin.sym} 4640 130 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 4640 160 0 0 {name=l231 lab=vdd}
T {holds q high over reset} 4680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 320 0 0 {name=M62 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 290 0 0 {name=l232 lab=q}
C {lab_pin.sym} 4600 320 0 0 {name=l233 lab=qb}
C {lab_pin.sym} 4640 350 0 0 {name=l234 lab=sr1}
C {lab_pin.sym} 4640 320 0 0 {name=l235 lab=vss}
T {upper n of the stack, latch feedback} 4680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 480 0 0 {name=M63 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 450 0 0 {name=l236 lab=sr1}
C {lab_pin.sym} 4600 480 0 0 {name=l237 lab=s1}
C {lab_pin.sym} 4640 510 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 4640 480 0 0 {name=l239 lab=vss}
T {lower n of the stack} 4680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 640 0 0 {name=M64 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 670 0 0 {name=l240 lab=qb}
C {lab_pin.sym} 4600 640 0 0 {name=l241 lab=s2}
C {lab_pin.sym} 4640 610 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 4640 640 0 0 {name=l243 lab=vdd}
T {mirror of M60} 4680 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 800 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 830 0 0 {name=l244 lab=qb}
C {lab_pin.sym} 4600 800 0 0 {name=l245 lab=q}
C {lab_pin.sym} 4640 770 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 4640 800 0 0 {name=l247 lab=vdd}
T {mirror of M61} 4680 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 960 0 0 {name=M66 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 930 0 0 {name=l248 lab=qb}
C {lab_pin.sym} 4600 960 0 0 {name=l249 lab=q}
C {lab_pin.sym} 4640 990 0 0 {name=l250 lab=sr2}
C {lab_pin.sym} 4640 960 0 0 {name=l251 lab=vss}
T {mirror of M62} 4680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 1120 0 0 {name=M67 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 1090 0 0 {name=l252 lab=sr2}
C {lab_pin.sym} 4600 1120 0 0 {name=l253 lab=s2}
C {lab_pin.sym} 4640 1150 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 4640 1120 0 0 {name=l255 lab=vss}
T {mirror of M63} 4680 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 0 0 0 {name=M68 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5060 -30 0 0 {name=l256 lab=qb}
C {lab_pin.sym} 5020 0 0 0 {name=l257 lab=b1}
C {lab_pin.sym} 5060 30 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 5060 0 0 0 {name=l259 lab=vss}
T {assist: clears qb one stage before q rises} 5100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 160 0 0 {name=M69 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5060 130 0 0 {name=l260 lab=q}
C {lab_pin.sym} 5020 160 0 0 {name=l261 lab=b2}
C {lab_pin.sym} 5060 190 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 5060 160 0 0 {name=l263 lab=vss}
T {mirror of M68} 5100 140 0 0 0.2 0.2 {}
C {capa.sym} 5040 320 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 5040 290 0 0 {name=l264 lab=o1}
C {lab_pin.sym} 5040 350 0 0 {name=l265 lab=vss}
T {20 um to the latch} 5100 300 0 0 0.2 0.2 {}
C {capa.sym} 5040 480 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 5040 450 0 0 {name=l266 lab=o2}
C {lab_pin.sym} 5040 510 0 0 {name=l267 lab=vss}
T {mirror of Cw1} 5100 460 0 0 0.2 0.2 {}
