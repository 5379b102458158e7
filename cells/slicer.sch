v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer.sch   StrongARM slicer with SR latch and trims} -600 -400 0 0 0.4 0.4 {}
T {trim and threshold move one auxiliary pair from two R-2R ladders; at zero codes both aux gates sit at 0.75 vdd} -600 -320 0 0 0.25 0.25 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {opin.sym} -600 120 0 0 {name=p4 lab=q}
C {opin.sym} -600 160 0 0 {name=p5 lab=qb}
C {ipin.sym} -600 200 0 0 {name=p6 lab=trim0}
C {ipin.sym} -600 240 0 0 {name=p7 lab=trim1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=trim2}
C {ipin.sym} -600 320 0 0 {name=p9 lab=trim3}
C {ipin.sym} -600 360 0 0 {name=p10 lab=trim4}
C {ipin.sym} -600 400 0 0 {name=p11 lab=trim5}
C {ipin.sym} -600 440 0 0 {name=p12 lab=thr0}
C {ipin.sym} -600 480 0 0 {name=p13 lab=thr1}
C {ipin.sym} -600 520 0 0 {name=p14 lab=thr2}
C {ipin.sym} -600 560 0 0 {name=p15 lab=thr3}
C {ipin.sym} -600 600 0 0 {name=p16 lab=thr4}
C {ipin.sym} -600 640 0 0 {name=p17 lab=thr5}
C {ipin.sym} -600 680 0 0 {name=p18 lab=thr6}
C {iopin.sym} -600 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -600 760 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clocked tail, sets the integration rate} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=x1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {input pair: speed against summer load and offset} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=x2}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {mirror of M2} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=o1}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=o2}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {n latch, regenerates once x nodes fall} -80 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=o2}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {mirror of M4} -80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l21 lab=o1}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 20 970 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vdd}
T {p latch, restores the winning side} -80 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l25 lab=o2}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 20 1170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
T {mirror of M6} -80 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vdd}
T {W=2: full reset within 625 ps at ss, no memory of the last decision} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=o2}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
T {mirror of M8} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l40 lab=vdd}
T {W=2: integration node reset, complete at ss} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 820 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=vdd}
T {mirror of M10} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l45 lab=thr_leg6}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=thr6}
C {lab_pin.sym} 1620 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vdd}
T {leg inverter, minimum: static} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M101 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=thr_leg6}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=thr6}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=vss}
T {leg inverter, minimum} 1520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 0 0 0 {name=R1 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l53 lab=thr_node0}
C {lab_pin.sym} 2400 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l55 lab=vss}
T {2R termination to vss} 2320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 200 0 0 {name=R2 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l56 lab=thr0}
C {lab_pin.sym} 2400 230 0 0 {name=l57 lab=thr_node0}
C {lab_pin.sym} 2380 200 0 0 {name=l58 lab=vss}
T {2R leg} 2320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 400 0 0 {name=R3 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 0 {name=l59 lab=thr_node0}
C {lab_pin.sym} 2400 430 0 0 {name=l60 lab=thr_node1}
C {lab_pin.sym} 2380 400 0 0 {name=l61 lab=vss}
T {R: 32 k for thr, 200 k for trim} 2320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 600 0 0 {name=R4 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l62 lab=thr1}
C {lab_pin.sym} 2400 630 0 0 {name=l63 lab=thr_node1}
C {lab_pin.sym} 2380 600 0 0 {name=l64 lab=vss}
T {2R leg} 2320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 800 0 0 {name=R5 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 770 0 0 {name=l65 lab=thr_node1}
C {lab_pin.sym} 2400 830 0 0 {name=l66 lab=thr_node2}
C {lab_pin.sym} 2380 800 0 0 {name=l67 lab=vss}
T {R: 32 k for thr, 200 k for trim} 2320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1000 0 0 {name=R6 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 970 0 0 {name=l68 lab=thr2}
C {lab_pin.sym} 2400 1030 0 0 {name=l69 lab=thr_node2}
C {lab_pin.sym} 2380 1000 0 0 {name=l70 lab=vss}
T {2R leg} 2320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1200 0 0 {name=R7 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l71 lab=thr_node2}
C {lab_pin.sym} 2400 1230 0 0 {name=l72 lab=thr_node3}
C {lab_pin.sym} 2380 1200 0 0 {name=l73 lab=vss}
T {R: 32 k for thr, 200 k for trim} 2320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1400 0 0 {name=R8 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l74 lab=thr3}
C {lab_pin.sym} 2400 1430 0 0 {name=l75 lab=thr_node3}
C {lab_pin.sym} 2380 1400 0 0 {name=l76 lab=vss}
T {2R leg} 2320 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 0 0 0 {name=R9 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l77 lab=thr_node3}
C {lab_pin.sym} 3200 30 0 0 {name=l78 lab=thr_node4}
C {lab_pin.sym} 3180 0 0 0 {name=l79 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 200 0 0 {name=R10 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 170 0 0 {name=l80 lab=thr4}
C {lab_pin.sym} 3200 230 0 0 {name=l81 lab=thr_node4}
C {lab_pin.sym} 3180 200 0 0 {name=l82 lab=vss}
T {2R leg} 3120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 400 0 0 {name=R11 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 370 0 0 {name=l83 lab=thr_node4}
C {lab_pin.sym} 3200 430 0 0 {name=l84 lab=thr_node5}
C {lab_pin.sym} 3180 400 0 0 {name=l85 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 600 0 0 {name=R12 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 570 0 0 {name=l86 lab=thr5}
C {lab_pin.sym} 3200 630 0 0 {name=l87 lab=thr_node5}
C {lab_pin.sym} 3180 600 0 0 {name=l88 lab=vss}
T {2R leg} 3120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 800 0 0 {name=R13 L=5.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 770 0 0 {name=l89 lab=thr_node5}
C {lab_pin.sym} 3200 830 0 0 {name=l90 lab=aux2}
C {lab_pin.sym} 3180 800 0 0 {name=l91 lab=vss}
T {R: 32 k for thr, 200 k for trim} 3120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 1000 0 0 {name=R14 L=11.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 970 0 0 {name=l92 lab=thr_leg6}
C {lab_pin.sym} 3200 1030 0 0 {name=l93 lab=aux2}
C {lab_pin.sym} 3180 1000 0 0 {name=l94 lab=vss}
T {2R leg} 3120 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l95 lab=trim_leg0}
C {lab_pin.sym} 3980 0 0 0 {name=l96 lab=trim0}
C {lab_pin.sym} 4020 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 4020 0 0 1 {name=l98 lab=vdd}
T {leg inverter, minimum: static} 3920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l99 lab=trim_leg0}
C {lab_pin.sym} 3980 200 0 0 {name=l100 lab=trim0}
C {lab_pin.sym} 4020 230 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 4020 200 0 1 {name=l102 lab=vss}
T {leg inverter, minimum} 3920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=M104 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 430 0 1 {name=l103 lab=trim_leg1}
C {lab_pin.sym} 3980 400 0 0 {name=l104 lab=trim1}
C {lab_pin.sym} 4020 370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 4020 400 0 1 {name=l106 lab=vdd}
T {leg inverter, minimum: static} 3920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l107 lab=trim_leg1}
C {lab_pin.sym} 3980 600 0 0 {name=l108 lab=trim1}
C {lab_pin.sym} 4020 630 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 4020 600 0 1 {name=l110 lab=vss}
T {leg inverter, minimum} 3920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 800 0 0 {name=M106 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 830 0 1 {name=l111 lab=trim_leg2}
C {lab_pin.sym} 3980 800 0 0 {name=l112 lab=trim2}
C {lab_pin.sym} 4020 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 4020 800 0 1 {name=l114 lab=vdd}
T {leg inverter, minimum: static} 3920 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1000 0 0 {name=M107 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 970 0 1 {name=l115 lab=trim_leg2}
C {lab_pin.sym} 3980 1000 0 0 {name=l116 lab=trim2}
C {lab_pin.sym} 4020 1030 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 4020 1000 0 1 {name=l118 lab=vss}
T {leg inverter, minimum} 3920 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=M108 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1230 0 1 {name=l119 lab=trim_leg3}
C {lab_pin.sym} 3980 1200 0 0 {name=l120 lab=trim3}
C {lab_pin.sym} 4020 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4020 1200 0 1 {name=l122 lab=vdd}
T {leg inverter, minimum: static} 3920 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1400 0 0 {name=M109 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1370 0 1 {name=l123 lab=trim_leg3}
C {lab_pin.sym} 3980 1400 0 0 {name=l124 lab=trim3}
C {lab_pin.sym} 4020 1430 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 4020 1400 0 1 {name=l126 lab=vss}
T {leg inverter, minimum} 3920 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M110 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l127 lab=trim_leg4}
C {lab_pin.sym} 4780 0 0 0 {name=l128 lab=trim4}
C {lab_pin.sym} 4820 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 4820 0 0 1 {name=l130 lab=vdd}
T {leg inverter, minimum: static} 4720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=M111 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l131 lab=trim_leg4}
C {lab_pin.sym} 4780 200 0 0 {name=l132 lab=trim4}
C {lab_pin.sym} 4820 230 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 4820 200 0 1 {name=l134 lab=vss}
T {leg inverter, minimum} 4720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 0 0 0 {name=R15 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -30 0 0 {name=l135 lab=trim_node0}
C {lab_pin.sym} 5600 30 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 5580 0 0 0 {name=l137 lab=vss}
T {2R termination to vdd, cancels the one-complement step} 5520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 200 0 0 {name=R16 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 170 0 0 {name=l138 lab=trim_leg0}
C {lab_pin.sym} 5600 230 0 0 {name=l139 lab=trim_node0}
C {lab_pin.sym} 5580 200 0 0 {name=l140 lab=vss}
T {2R leg} 5520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 400 0 0 {name=R17 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 370 0 0 {name=l141 lab=trim_node0}
C {lab_pin.sym} 5600 430 0 0 {name=l142 lab=trim_node1}
C {lab_pin.sym} 5580 400 0 0 {name=l143 lab=vss}
T {R: 32 k for thr, 200 k for trim} 5520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 600 0 0 {name=R18 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 570 0 0 {name=l144 lab=trim_leg1}
C {lab_pin.sym} 5600 630 0 0 {name=l145 lab=trim_node1}
C {lab_pin.sym} 5580 600 0 0 {name=l146 lab=vss}
T {2R leg} 5520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 800 0 0 {name=R19 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 770 0 0 {name=l147 lab=trim_node1}
C {lab_pin.sym} 5600 830 0 0 {name=l148 lab=trim_node2}
C {lab_pin.sym} 5580 800 0 0 {name=l149 lab=vss}
T {R: 32 k for thr, 200 k for trim} 5520 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 1000 0 0 {name=R20 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 970 0 0 {name=l150 lab=trim_leg2}
C {lab_pin.sym} 5600 1030 0 0 {name=l151 lab=trim_node2}
C {lab_pin.sym} 5580 1000 0 0 {name=l152 lab=vss}
T {2R leg} 5520 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 1200 0 0 {name=R21 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 1170 0 0 {name=l153 lab=trim_node2}
C {lab_pin.sym} 5600 1230 0 0 {name=l154 lab=trim_node3}
C {lab_pin.sym} 5580 1200 0 0 {name=l155 lab=vss}
T {R: 32 k for thr, 200 k for trim} 5520 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 1400 0 0 {name=R22 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 1370 0 0 {name=l156 lab=trim_leg3}
C {lab_pin.sym} 5600 1430 0 0 {name=l157 lab=trim_node3}
C {lab_pin.sym} 5580 1400 0 0 {name=l158 lab=vss}
T {2R leg} 5520 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6400 0 0 0 {name=R23 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6400 -30 0 0 {name=l159 lab=trim_node3}
C {lab_pin.sym} 6400 30 0 0 {name=l160 lab=trim_node4}
C {lab_pin.sym} 6380 0 0 0 {name=l161 lab=vss}
T {R: 32 k for thr, 200 k for trim} 6320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6400 200 0 0 {name=R24 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6400 170 0 0 {name=l162 lab=trim_leg4}
C {lab_pin.sym} 6400 230 0 0 {name=l163 lab=trim_node4}
C {lab_pin.sym} 6380 200 0 0 {name=l164 lab=vss}
T {2R leg} 6320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6400 400 0 0 {name=R25 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6400 370 0 0 {name=l165 lab=trim_node4}
C {lab_pin.sym} 6400 430 0 0 {name=l166 lab=aux1}
C {lab_pin.sym} 6380 400 0 0 {name=l167 lab=vss}
T {R: 32 k for thr, 200 k for trim} 6320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6400 600 0 0 {name=R26 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6400 570 0 0 {name=l168 lab=trim5}
C {lab_pin.sym} 6400 630 0 0 {name=l169 lab=aux1}
C {lab_pin.sym} 6380 600 0 0 {name=l170 lab=vss}
T {2R leg} 6320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7200 0 0 0 {name=R27 L=5.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 7200 -30 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 7200 30 0 0 {name=l172 lab=aux2}
C {lab_pin.sym} 7180 0 0 0 {name=l173 lab=vss}
T {R to vdd: aux2 at 0.75 vdd, 16 k like aux1, so kickback settles alike} 7120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7200 200 0 0 {name=R28 L=4.47 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 7200 170 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 7200 230 0 0 {name=l175 lab=aux1}
C {lab_pin.sym} 7180 200 0 0 {name=l176 lab=vss}
T {trim attenuator: 0.75 vdd, slope 0.09 against 0.5 for thr} 7120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7200 400 0 0 {name=R29 L=15.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 7200 370 0 0 {name=l177 lab=aux1}
C {lab_pin.sym} 7200 430 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 7180 400 0 0 {name=l179 lab=vss}
T {trim attenuator to vss} 7120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 600 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 570 0 0 {name=l180 lab=aux1}
C {lab_pin.sym} 7200 630 0 0 {name=l181 lab=vss}
T {200 fF holds the aux gate against kickback} 7120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 800 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 770 0 0 {name=l182 lab=aux2}
C {lab_pin.sym} 7200 830 0 0 {name=l183 lab=vss}
T {mirror of C1} 7120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1000 0 0 {name=M112 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 970 0 1 {name=l184 lab=x1}
C {lab_pin.sym} 7180 1000 0 0 {name=l185 lab=aux1}
C {lab_pin.sym} 7220 1030 0 1 {name=l186 lab=tail}
C {lab_pin.sym} 7220 1000 0 1 {name=l187 lab=vss}
T {aux pair: half the input pair gm, thr reaches -150 mV} 7120 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1200 0 0 {name=M113 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 1170 0 1 {name=l188 lab=x2}
C {lab_pin.sym} 7180 1200 0 0 {name=l189 lab=aux2}
C {lab_pin.sym} 7220 1230 0 1 {name=l190 lab=tail}
C {lab_pin.sym} 7220 1200 0 1 {name=l191 lab=vss}
T {mirror of the aux device on side 1} 7120 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 0 0 0 {name=M50 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 30 0 1 {name=l192 lab=b1}
C {lab_pin.sym} 7980 0 0 0 {name=l193 lab=o1}
C {lab_pin.sym} 8020 -30 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 8020 0 0 1 {name=l195 lab=vdd}
T {buffer: o1 sees the same load in either latch state} 7920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 200 0 0 {name=M51 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 170 0 1 {name=l196 lab=b1}
C {lab_pin.sym} 7980 200 0 0 {name=l197 lab=o1}
C {lab_pin.sym} 8020 230 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 8020 200 0 1 {name=l199 lab=vss}
T {buffer n side} 7920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 400 0 0 {name=M52 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 430 0 1 {name=l200 lab=b2}
C {lab_pin.sym} 7980 400 0 0 {name=l201 lab=o2}
C {lab_pin.sym} 8020 370 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 8020 400 0 1 {name=l203 lab=vdd}
T {mirror of M50} 7920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 600 0 0 {name=M53 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 570 0 1 {name=l204 lab=b2}
C {lab_pin.sym} 7980 600 0 0 {name=l205 lab=o2}
C {lab_pin.sym} 8020 630 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 8020 600 0 1 {name=l207 lab=vss}
T {mirror of M51} 7920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 800 0 0 {name=M54 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 830 0 1 {name=l208 lab=s1}
C {lab_pin.sym} 7980 800 0 0 {name=l209 lab=b1}
C {lab_pin.sym} 8020 770 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 8020 800 0 1 {name=l211 lab=vdd}
T {second buffer, restores the active-low set} 7920 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1000 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 970 0 1 {name=l212 lab=s1}
C {lab_pin.sym} 7980 1000 0 0 {name=l213 lab=b1}
C {lab_pin.sym} 8020 1030 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 8020 1000 0 1 {name=l215 lab=vss}
T {pulls s1 down fast, drives the latch pull-up} 7920 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 1200 0 0 {name=M56 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1230 0 1 {name=l216 lab=s2}
C {lab_pin.sym} 7980 1200 0 0 {name=l217 lab=b2}
C {lab_pin.sym} 8020 1170 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 8020 1200 0 1 {name=l219 lab=vdd}
T {mirror of M54} 7920 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1400 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1370 0 1 {name=l220 lab=s2}
C {lab_pin.sym} 7980 1400 0 0 {name=l221 lab=b2}
C {lab_pin.sym} 8020 1430 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 8020 1400 0 1 {name=l223 lab=vss}
T {mirror of M55} 7920 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 0 0 0 {name=M60 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 30 0 1 {name=l224 lab=q}
C {lab_pin.sym} 8780 0 0 0 {name=l225 lab=s1}
C {lab_pin.sym} 8820 -30 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 8820 0 0 1 {name=l227 lab=vdd}
T {sets q: drives the tap gate and its wire} 8720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 200 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 230 0 1 {name=l228 lab=q}
C {lab_pin.sym} 8780 200 0 0 {name=l229 lab=qb}
C {lab_pin.sym} 8820 170 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 8820 200 0 1 {name=l231 lab=vdd}
T {holds q high over reset} 8720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 400 0 0 {name=M62 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 370 0 1 {name=l232 lab=q}
C {lab_pin.sym} 8780 400 0 0 {name=l233 lab=qb}
C {lab_pin.sym} 8820 430 0 1 {name=l234 lab=sr1}
C {lab_pin.sym} 8820 400 0 1 {name=l235 lab=vss}
T {upper n of the stack, latch feedback} 8720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 600 0 0 {name=M63 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 570 0 1 {name=l236 lab=sr1}
C {lab_pin.sym} 8780 600 0 0 {name=l237 lab=s1}
C {lab_pin.sym} 8820 630 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 8820 600 0 1 {name=l239 lab=vss}
T {lower n of the stack} 8720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 800 0 0 {name=M64 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 830 0 1 {name=l240 lab=qb}
C {lab_pin.sym} 8780 800 0 0 {name=l241 lab=s2}
C {lab_pin.sym} 8820 770 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 8820 800 0 1 {name=l243 lab=vdd}
T {mirror of M60} 8720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 1000 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 1030 0 1 {name=l244 lab=qb}
C {lab_pin.sym} 8780 1000 0 0 {name=l245 lab=q}
C {lab_pin.sym} 8820 970 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 8820 1000 0 1 {name=l247 lab=vdd}
T {mirror of M61} 8720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 1200 0 0 {name=M66 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 1170 0 1 {name=l248 lab=qb}
C {lab_pin.sym} 8780 1200 0 0 {name=l249 lab=q}
C {lab_pin.sym} 8820 1230 0 1 {name=l250 lab=sr2}
C {lab_pin.sym} 8820 1200 0 1 {name=l251 lab=vss}
T {mirror of M62} 8720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 1400 0 0 {name=M67 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 1370 0 1 {name=l252 lab=sr2}
C {lab_pin.sym} 8780 1400 0 0 {name=l253 lab=s2}
C {lab_pin.sym} 8820 1430 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 8820 1400 0 1 {name=l255 lab=vss}
T {mirror of M63} 8720 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 0 0 0 {name=M68 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9620 -30 0 1 {name=l256 lab=qb}
C {lab_pin.sym} 9580 0 0 0 {name=l257 lab=b1}
C {lab_pin.sym} 9620 30 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 9620 0 0 1 {name=l259 lab=vss}
T {assist: clears qb one stage before q rises} 9520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 200 0 0 {name=M69 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9620 170 0 1 {name=l260 lab=q}
C {lab_pin.sym} 9580 200 0 0 {name=l261 lab=b2}
C {lab_pin.sym} 9620 230 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 9620 200 0 1 {name=l263 lab=vss}
T {mirror of M68} 9520 250 0 0 0.2 0.2 {}
C {capa.sym} 9600 400 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 9600 370 0 0 {name=l264 lab=o1}
C {lab_pin.sym} 9600 430 0 0 {name=l265 lab=vss}
T {20 um to the latch} 9520 450 0 0 0.2 0.2 {}
C {capa.sym} 9600 600 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 9600 570 0 0 {name=l266 lab=o2}
C {lab_pin.sym} 9600 630 0 0 {name=l267 lab=vss}
T {mirror of Cw1} 9520 650 0 0 0.2 0.2 {}
