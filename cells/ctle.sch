v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle.sch   source-degenerated CTLE with code and cal mode} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -180 -270 0 0 {name=p1 lab=inp}
C {ipin.sym} -180 -240 0 0 {name=p2 lab=inn}
C {iopin.sym} -180 -210 0 0 {name=p3 lab=vcm}
C {opin.sym} -180 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -180 -150 0 0 {name=p5 lab=outn}
C {ipin.sym} -180 -120 0 0 {name=p6 lab=ctle0}
C {ipin.sym} -180 -90 0 0 {name=p7 lab=ctle1}
C {ipin.sym} -180 -60 0 0 {name=p8 lab=ctle2}
C {ipin.sym} -180 -30 0 0 {name=p9 lab=cal}
C {iopin.sym} -180 0 0 0 {name=p10 lab=vbn}
C {iopin.sym} -180 30 0 0 {name=p11 lab=vdd}
C {iopin.sym} -180 60 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W=40: gm 9 mS at 0.75 mA} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W=40: gm 9 mS at 0.75 mA} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=sp}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {W=80: 40 unit fingers, 0.75 mA at Vds 0.4 V} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {W=80: 40 unit fingers, 0.75 mA at Vds 0.4 V} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=R1 model=res_high_po_1p41 L=1.83 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l18 lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l19 lab=vss}
T {700 ohm: output common mode 1.28 V} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -300 0 0 {name=R2 model=res_high_po_1p41 L=1.83 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=vss}
T {700 ohm: output common mode 1.28 V} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 0 0 0 {name=R3 W=2 L=3.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=n1}
T {79 ohm, sets 2 dB at code 0} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 0 0 0 {name=R4 W=2 L=8.4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=n2}
T {code bit 0, 208 ohm} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1600 0 0 0 {name=R5 W=2 L=16.8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 1600 30 0 0 {name=l28 lab=n3}
T {code bit 1, 417 ohm} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2000 0 0 0 {name=R6 W=2 L=33.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 2000 30 0 0 {name=l30 lab=n4}
T {code bit 2, 833 ohm} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2400 0 0 0 {name=R7 W=2 L=3.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l31 lab=n4}
C {lab_pin.sym} 2400 30 0 0 {name=l32 lab=sn}
T {79 ohm, sets 2 dB at code 0} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=code0b}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
T {W=10: shorts its segment at bit 0, Ron << 208 ohm} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M6 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=code1b}
C {lab_pin.sym} 1620 330 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 1620 300 0 0 {name=l40 lab=vss}
T {W=10: shorts its segment at bit 0, Ron << 208 ohm} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=code2b}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=n4}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vss}
T {W=10: shorts its segment at bit 0, Ron << 208 ohm} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 800 330 0 0 {name=l46 lab=sn}
T {0.52 pF: code 7 peaks 10 dB at 800 MHz} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l47 lab=inp}
C {lab_pin.sym} 2780 0 0 0 {name=l48 lab=calb}
C {lab_pin.sym} 2820 30 0 0 {name=l49 lab=gp}
C {lab_pin.sym} 2820 0 0 0 {name=l50 lab=vss}
T {W=8: series gate, aids the PMOS at cal=0} 2840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 250 0 0 {name=M9 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 280 0 0 {name=l51 lab=inp}
C {lab_pin.sym} 2780 250 0 0 {name=l52 lab=cal}
C {lab_pin.sym} 2820 220 0 0 {name=l53 lab=gp}
C {lab_pin.sym} 2820 250 0 0 {name=l54 lab=vdd}
T {W=24: -0.35 dB at 1.6 GHz into the gate} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l55 lab=gp}
C {lab_pin.sym} 3180 0 0 0 {name=l56 lab=cal}
C {lab_pin.sym} 3220 30 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 3220 0 0 0 {name=l58 lab=vss}
T {ties the gate to vcm at cal=1} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 250 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 280 0 0 {name=l59 lab=gp}
C {lab_pin.sym} 3180 250 0 0 {name=l60 lab=calb}
C {lab_pin.sym} 3220 220 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} 3220 250 0 0 {name=l62 lab=vdd}
T {ties the gate to vcm at cal=1} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l63 lab=inn}
C {lab_pin.sym} 3580 0 0 0 {name=l64 lab=calb}
C {lab_pin.sym} 3620 30 0 0 {name=l65 lab=gn}
C {lab_pin.sym} 3620 0 0 0 {name=l66 lab=vss}
T {W=8: series gate, aids the PMOS at cal=0} 3640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 250 0 0 {name=M13 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 280 0 0 {name=l67 lab=inn}
C {lab_pin.sym} 3580 250 0 0 {name=l68 lab=cal}
C {lab_pin.sym} 3620 220 0 0 {name=l69 lab=gn}
C {lab_pin.sym} 3620 250 0 0 {name=l70 lab=vdd}
T {W=24: -0.35 dB at 1.6 GHz into the gate} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l71 lab=gn}
C {lab_pin.sym} 3980 0 0 0 {name=l72 lab=cal}
C {lab_pin.sym} 4020 30 0 0 {name=l73 lab=vcm}
C {lab_pin.sym} 4020 0 0 0 {name=l74 lab=vss}
T {ties the gate to vcm at cal=1} 4040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 250 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 280 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 3980 250 0 0 {name=l76 lab=calb}
C {lab_pin.sym} 4020 220 0 0 {name=l77 lab=vcm}
C {lab_pin.sym} 4020 250 0 0 {name=l78 lab=vdd}
T {ties the gate to vcm at cal=1} 4040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l79 lab=calb}
C {lab_pin.sym} 780 700 0 0 {name=l80 lab=cal}
C {lab_pin.sym} 820 670 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=l82 lab=vdd}
T {static control, minimum size} 840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l83 lab=calb}
C {lab_pin.sym} 780 900 0 0 {name=l84 lab=cal}
C {lab_pin.sym} 820 930 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l86 lab=vss}
T {static control, minimum size} 840 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l87 lab=code0b}
C {lab_pin.sym} 1180 700 0 0 {name=l88 lab=ctle0}
C {lab_pin.sym} 1220 670 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l90 lab=vdd}
T {static control, minimum size} 1240 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l91 lab=code0b}
C {lab_pin.sym} 1180 900 0 0 {name=l92 lab=ctle0}
C {lab_pin.sym} 1220 930 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l94 lab=vss}
T {static control, minimum size} 1240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l95 lab=code1b}
C {lab_pin.sym} 1580 700 0 0 {name=l96 lab=ctle1}
C {lab_pin.sym} 1620 670 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 700 0 0 {name=l98 lab=vdd}
T {static control, minimum size} 1640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l99 lab=code1b}
C {lab_pin.sym} 1580 900 0 0 {name=l100 lab=ctle1}
C {lab_pin.sym} 1620 930 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l102 lab=vss}
T {static control, minimum size} 1640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 730 0 0 {name=l103 lab=code2b}
C {lab_pin.sym} 1980 700 0 0 {name=l104 lab=ctle2}
C {lab_pin.sym} 2020 670 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2020 700 0 0 {name=l106 lab=vdd}
T {static control, minimum size} 2040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l107 lab=code2b}
C {lab_pin.sym} 1980 900 0 0 {name=l108 lab=ctle2}
C {lab_pin.sym} 2020 930 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l110 lab=vss}
T {static control, minimum size} 2040 890 0 0 0.2 0.2 {}
C {capa.sym} 2800 700 0 0 {name=Cw1 value=4.5f m=1}
C {lab_pin.sym} 2800 670 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 2800 730 0 0 {name=l112 lab=vss}
T {30 um to the cell edge} 2840 690 0 0 0.2 0.2 {}
C {capa.sym} 3100 700 0 0 {name=Cw2 value=4.5f m=1}
C {lab_pin.sym} 3100 670 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 3100 730 0 0 {name=l114 lab=vss}
T {30 um to the cell edge} 3140 690 0 0 0.2 0.2 {}
C {capa.sym} 3400 700 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 3400 670 0 0 {name=l115 lab=sp}
C {lab_pin.sym} 3400 730 0 0 {name=l116 lab=vss}
T {20 um across the pair} 3440 690 0 0 0.2 0.2 {}
C {capa.sym} 3700 700 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 3700 670 0 0 {name=l117 lab=sn}
C {lab_pin.sym} 3700 730 0 0 {name=l118 lab=vss}
T {20 um across the pair} 3740 690 0 0 0.2 0.2 {}
C {capa.sym} 4000 700 0 0 {name=Cw5 value=3f m=1}
C {lab_pin.sym} 4000 670 0 0 {name=l119 lab=gp}
C {lab_pin.sym} 4000 730 0 0 {name=l120 lab=vss}
T {20 um from the switches} 4040 690 0 0 0.2 0.2 {}
C {capa.sym} 4300 700 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 4300 670 0 0 {name=l121 lab=gn}
C {lab_pin.sym} 4300 730 0 0 {name=l122 lab=vss}
T {20 um from the switches} 4340 690 0 0 0.2 0.2 {}
