v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle.sch   source-degenerated CTLE with code and cal mode} -600 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -600 120 0 0 {name=p4 lab=outp}
C {opin.sym} -600 160 0 0 {name=p5 lab=outn}
C {ipin.sym} -600 200 0 0 {name=p6 lab=ctle0}
C {ipin.sym} -600 240 0 0 {name=p7 lab=ctle1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=ctle2}
C {ipin.sym} -600 320 0 0 {name=p9 lab=cal}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vbn}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=40: gm 9 mS at 0.75 mA} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {W=40: gm 9 mS at 0.75 mA} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=sp}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {W=80: 40 unit fingers, 0.75 mA at Vds 0.4 V} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=sn}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {W=80: 40 unit fingers, 0.75 mA at Vds 0.4 V} -80 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=R1 L=1.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=vss}
T {700 ohm: output common mode 1.28 V} -80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1000 0 0 {name=R2 L=1.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 0 1030 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=vss}
T {700 ohm: output common mode 1.28 V} -80 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 0 0 0 {name=R3 W=2 L=3.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=n1}
T {79 ohm, sets 2 dB at code 0} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 200 0 0 {name=R4 W=2 L=8.4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 800 230 0 0 {name=l26 lab=n2}
T {code bit 0, 208 ohm} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 400 0 0 {name=R5 W=2 L=16.8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 800 430 0 0 {name=l28 lab=n3}
T {code bit 1, 417 ohm} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 600 0 0 {name=R6 W=2 L=33.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 800 630 0 0 {name=l30 lab=n4}
T {code bit 2, 833 ohm} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 800 0 0 {name=R7 W=2 L=3.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l31 lab=n4}
C {lab_pin.sym} 800 830 0 0 {name=l32 lab=sn}
T {79 ohm, sets 2 dB at code 0} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 780 1000 0 0 {name=l34 lab=code0b}
C {lab_pin.sym} 820 1030 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 820 1000 0 1 {name=l36 lab=vss}
T {W=10: shorts its segment at bit 0, Ron << 208 ohm} 720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M6 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 780 1200 0 0 {name=l38 lab=code1b}
C {lab_pin.sym} 820 1230 0 1 {name=l39 lab=n3}
C {lab_pin.sym} 820 1200 0 1 {name=l40 lab=vss}
T {W=10: shorts its segment at bit 0, Ron << 208 ohm} 720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 780 1400 0 0 {name=l42 lab=code2b}
C {lab_pin.sym} 820 1430 0 1 {name=l43 lab=n4}
C {lab_pin.sym} 820 1400 0 1 {name=l44 lab=vss}
T {W=10: shorts its segment at bit 0, Ron << 208 ohm} 720 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 1600 30 0 0 {name=l46 lab=sn}
T {0.52 pF: code 7 peaks 10 dB at 800 MHz} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l47 lab=inp}
C {lab_pin.sym} 2380 0 0 0 {name=l48 lab=calb}
C {lab_pin.sym} 2420 30 0 1 {name=l49 lab=gp}
C {lab_pin.sym} 2420 0 0 1 {name=l50 lab=vss}
T {W=8: series gate, aids the PMOS at cal=0} 2320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M9 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l51 lab=inp}
C {lab_pin.sym} 2380 200 0 0 {name=l52 lab=cal}
C {lab_pin.sym} 2420 170 0 1 {name=l53 lab=gp}
C {lab_pin.sym} 2420 200 0 1 {name=l54 lab=vdd}
T {W=24: -0.35 dB at 1.6 GHz into the gate} 2320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l55 lab=gp}
C {lab_pin.sym} 2380 400 0 0 {name=l56 lab=cal}
C {lab_pin.sym} 2420 430 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 2420 400 0 1 {name=l58 lab=vss}
T {ties the gate to vcm at cal=1} 2320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l59 lab=gp}
C {lab_pin.sym} 2380 600 0 0 {name=l60 lab=calb}
C {lab_pin.sym} 2420 570 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 2420 600 0 1 {name=l62 lab=vdd}
T {ties the gate to vcm at cal=1} 2320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l63 lab=inn}
C {lab_pin.sym} 2380 800 0 0 {name=l64 lab=calb}
C {lab_pin.sym} 2420 830 0 1 {name=l65 lab=gn}
C {lab_pin.sym} 2420 800 0 1 {name=l66 lab=vss}
T {W=8: series gate, aids the PMOS at cal=0} 2320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M13 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l67 lab=inn}
C {lab_pin.sym} 2380 1000 0 0 {name=l68 lab=cal}
C {lab_pin.sym} 2420 970 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 2420 1000 0 1 {name=l70 lab=vdd}
T {W=24: -0.35 dB at 1.6 GHz into the gate} 2320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l71 lab=gn}
C {lab_pin.sym} 2380 1200 0 0 {name=l72 lab=cal}
C {lab_pin.sym} 2420 1230 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 2420 1200 0 1 {name=l74 lab=vss}
T {ties the gate to vcm at cal=1} 2320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1430 0 1 {name=l75 lab=gn}
C {lab_pin.sym} 2380 1400 0 0 {name=l76 lab=calb}
C {lab_pin.sym} 2420 1370 0 1 {name=l77 lab=vcm}
C {lab_pin.sym} 2420 1400 0 1 {name=l78 lab=vdd}
T {ties the gate to vcm at cal=1} 2320 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l79 lab=calb}
C {lab_pin.sym} 3180 0 0 0 {name=l80 lab=cal}
C {lab_pin.sym} 3220 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l82 lab=vdd}
T {static control, minimum size} 3120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l83 lab=calb}
C {lab_pin.sym} 3180 200 0 0 {name=l84 lab=cal}
C {lab_pin.sym} 3220 230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3220 200 0 1 {name=l86 lab=vss}
T {static control, minimum size} 3120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 430 0 1 {name=l87 lab=code0b}
C {lab_pin.sym} 3180 400 0 0 {name=l88 lab=ctle0}
C {lab_pin.sym} 3220 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3220 400 0 1 {name=l90 lab=vdd}
T {static control, minimum size} 3120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l91 lab=code0b}
C {lab_pin.sym} 3180 600 0 0 {name=l92 lab=ctle0}
C {lab_pin.sym} 3220 630 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l94 lab=vss}
T {static control, minimum size} 3120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 830 0 1 {name=l95 lab=code1b}
C {lab_pin.sym} 3180 800 0 0 {name=l96 lab=ctle1}
C {lab_pin.sym} 3220 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3220 800 0 1 {name=l98 lab=vdd}
T {static control, minimum size} 3120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l99 lab=code1b}
C {lab_pin.sym} 3180 1000 0 0 {name=l100 lab=ctle1}
C {lab_pin.sym} 3220 1030 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l102 lab=vss}
T {static control, minimum size} 3120 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 1 {name=l103 lab=code2b}
C {lab_pin.sym} 3180 1200 0 0 {name=l104 lab=ctle2}
C {lab_pin.sym} 3220 1170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3220 1200 0 1 {name=l106 lab=vdd}
T {static control, minimum size} 3120 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l107 lab=code2b}
C {lab_pin.sym} 3180 1400 0 0 {name=l108 lab=ctle2}
C {lab_pin.sym} 3220 1430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l110 lab=vss}
T {static control, minimum size} 3120 1450 0 0 0.2 0.2 {}
C {capa.sym} 4000 0 0 0 {name=Cw1 value=4.5f m=1}
C {lab_pin.sym} 4000 -30 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 4000 30 0 0 {name=l112 lab=vss}
T {30 um to the cell edge} 3920 50 0 0 0.2 0.2 {}
C {capa.sym} 4000 200 0 0 {name=Cw2 value=4.5f m=1}
C {lab_pin.sym} 4000 170 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 4000 230 0 0 {name=l114 lab=vss}
T {30 um to the cell edge} 3920 250 0 0 0.2 0.2 {}
C {capa.sym} 4000 400 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 4000 370 0 0 {name=l115 lab=sp}
C {lab_pin.sym} 4000 430 0 0 {name=l116 lab=vss}
T {20 um across the pair} 3920 450 0 0 0.2 0.2 {}
C {capa.sym} 4000 600 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 4000 570 0 0 {name=l117 lab=sn}
C {lab_pin.sym} 4000 630 0 0 {name=l118 lab=vss}
T {20 um across the pair} 3920 650 0 0 0.2 0.2 {}
C {capa.sym} 4000 800 0 0 {name=Cw5 value=3f m=1}
C {lab_pin.sym} 4000 770 0 0 {name=l119 lab=gp}
C {lab_pin.sym} 4000 830 0 0 {name=l120 lab=vss}
T {20 um from the switches} 3920 850 0 0 0.2 0.2 {}
C {capa.sym} 4000 1000 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 4000 970 0 0 {name=l121 lab=gn}
C {lab_pin.sym} 4000 1030 0 0 {name=l122 lab=vss}
T {20 um from the switches} 3920 1050 0 0 0.2 0.2 {}
