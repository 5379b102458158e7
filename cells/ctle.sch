v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle.sch   source-degenerated CTLE with code and cal mode} -1000 -700 0 0 0.4 0.4 {}
T {pair, split tails and loads} -200 -560 0 0 0.3 0.3 {}
T {source network, code bits short segments} 600 -300 0 0 0.3 0.3 {}
T {cal switches at the gates} 1300 -400 0 0 0.3 0.3 {}
T {code and cal inverters} 1900 -400 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -1000 -320 0 0 {name=p3 lab=vcm}
C {opin.sym} -1000 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -1000 -240 0 0 {name=p5 lab=outn}
C {ipin.sym} -1000 -200 0 0 {name=p6 lab=ctle0}
C {ipin.sym} -1000 -160 0 0 {name=p7 lab=ctle1}
C {ipin.sym} -1000 -120 0 0 {name=p8 lab=ctle2}
C {ipin.sym} -1000 -80 0 0 {name=p9 lab=cal}
C {iopin.sym} -1000 -40 0 0 {name=p10 lab=vbn}
C {iopin.sym} -1000 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1000 40 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -400 0 0 {name=R1 L=2.43 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vss}
T {420 ohm: keeps the summer input linear, output CM 1.49 V} -260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -400 0 0 {name=R2 L=2.43 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l4 lab=vss}
T {mirror of R1} 420 -450 0 0 0.2 0.2 {}
N 0 -370 0 -300 {lab=outn}
N 0 -300 0 -230 {lab=outn}
N 0 -300 100 -300 {lab=outn}
C {lab_pin.sym} 0 -300 0 0 {name=l5 lab=outn}
C {capa.sym} 100 -270 0 0 {name=Cw2 value=4.5f m=1}
C {lab_pin.sym} 100 -240 0 0 {name=l6 lab=vss}
T {30 um to the cell edge} 120 -290 0 0 0.2 0.2 {}
N 400 -370 400 -300 {lab=outp}
N 400 -300 400 -230 {lab=outp}
N 400 -300 500 -300 {lab=outp}
C {lab_pin.sym} 400 -300 0 1 {name=l7 lab=outp}
C {capa.sym} 500 -270 0 0 {name=Cw1 value=4.5f m=1}
C {lab_pin.sym} 500 -240 0 0 {name=l8 lab=vss}
T {30 um to the cell edge} 520 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -200 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -200 0 1 {name=l9 lab=vss}
N -120 -200 -40 -200 {lab=gp}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=gp}
T {W=40: gm 9 mS at 0.75 mA} -260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 1 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l11 lab=vss}
N 440 -200 520 -200 {lab=gn}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=gn}
T {mirror of M1} 460 -180 0 0 0.2 0.2 {}
N 0 -170 0 -100 {lab=sp}
N 0 -100 0 -30 {lab=sp}
N -100 -100 0 -100 {lab=sp}
C {lab_pin.sym} 0 -100 0 1 {name=l13 lab=sp}
C {capa.sym} -100 -70 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} -100 -40 0 0 {name=l14 lab=vss}
T {20 um across the pair} -260 -60 0 0 0.2 0.2 {}
N 400 -170 400 -100 {lab=sn}
N 400 -100 400 -30 {lab=sn}
N 400 -100 500 -100 {lab=sn}
C {lab_pin.sym} 400 -100 0 0 {name=l15 lab=sn}
C {capa.sym} 500 -70 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 500 -40 0 0 {name=l16 lab=vss}
T {20 um across the pair} 520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M3 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l18 lab=vss}
N -120 0 -40 0 {lab=vbn}
C {lab_pin.sym} -120 0 0 0 {name=l19 lab=vbn}
T {W=80: 40 unit fingers, 0.75 mA at Vds 0.4 V} -260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 1 {name=M4 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 400 30 0 0 {name=l21 lab=vss}
N 440 0 520 0 {lab=vbn}
C {lab_pin.sym} 520 0 0 1 {name=l22 lab=vbn}
T {mirror of M3} 460 50 0 0 0.2 0.2 {}
N 800 -160 800 -130 {lab=sp}
N 700 -160 800 -160 {lab=sp}
N 700 -160 700 150 {lab=sp}
C {lab_pin.sym} 800 -160 0 1 {name=l23 lab=sp}
C {sky130_fd_pr/res_generic_po.sym} 800 -100 0 0 {name=R3 W=2 L=3.2 model=res_generic_po spiceprefix=X mult=1}
T {79 ohm, sets 2 dB at code 0} 820 -110 0 0 0.2 0.2 {}
N 800 -70 800 10 {lab=n1}
N 800 10 900 10 {lab=n1}
C {sky130_fd_pr/res_generic_po.sym} 800 40 0 0 {name=R4 W=2 L=8.4 model=res_generic_po spiceprefix=X mult=1}
N 800 70 800 150 {lab=n2}
N 800 70 900 70 {lab=n2}
N 800 150 900 150 {lab=n2}
C {sky130_fd_pr/res_generic_po.sym} 800 180 0 0 {name=R5 W=2 L=16.8 model=res_generic_po spiceprefix=X mult=1}
N 800 210 800 290 {lab=n3}
N 800 210 900 210 {lab=n3}
N 800 290 900 290 {lab=n3}
C {sky130_fd_pr/res_generic_po.sym} 800 320 0 0 {name=R6 W=2 L=33.6 model=res_generic_po spiceprefix=X mult=1}
N 800 350 800 430 {lab=n4}
N 800 350 900 350 {lab=n4}
C {sky130_fd_pr/res_generic_po.sym} 800 460 0 0 {name=R7 W=2 L=3.2 model=res_generic_po spiceprefix=X mult=1}
T {79 ohm, sets 2 dB at code 0} 820 450 0 0 0.2 0.2 {}
N 800 490 800 520 {lab=sn}
N 700 520 800 520 {lab=sn}
N 700 210 700 520 {lab=sn}
C {lab_pin.sym} 800 520 0 1 {name=l24 lab=sn}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 800 110 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 800 250 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 800 390 0 0 {name=l28 lab=n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 180 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.52 pF: code 7 peaks 10 dB at 800 MHz} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 40 0 1 {name=M5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 40 0 0 {name=l29 lab=vss}
N 940 40 1000 40 {lab=code0b}
C {lab_pin.sym} 1000 40 0 1 {name=l30 lab=code0b}
T {W=10: Ron well below 208 ohm} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 180 0 1 {name=M6 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 180 0 0 {name=l31 lab=vss}
N 940 180 1000 180 {lab=code1b}
C {lab_pin.sym} 1000 180 0 1 {name=l32 lab=code1b}
T {W=10: as M5} 1020 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 320 0 1 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 320 0 0 {name=l33 lab=vss}
N 940 320 1000 320 {lab=code2b}
C {lab_pin.sym} 1000 320 0 1 {name=l34 lab=code2b}
T {W=10: as M5} 1020 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 1 {name=l35 lab=vss}
N 1340 -200 1380 -200 {lab=calb}
C {lab_pin.sym} 1340 -200 0 0 {name=l36 lab=calb}
T {W=8: series gate, aids the PMOS at cal=0} 1200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -200 0 1 {name=M9 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -200 0 0 {name=l37 lab=vdd}
N 1560 -200 1600 -200 {lab=cal}
C {lab_pin.sym} 1600 -200 0 1 {name=l38 lab=cal}
T {W=24: -0.35 dB at 1.6 GHz into the gate} 1580 -180 0 0 0.2 0.2 {}
N 1420 -260 1420 -230 {lab=inp}
N 1420 -260 1520 -260 {lab=inp}
N 1520 -260 1520 -230 {lab=inp}
C {lab_pin.sym} 1420 -260 0 0 {name=l39 lab=inp}
N 1420 -170 1420 -140 {lab=gp}
N 1420 -140 1520 -140 {lab=gp}
N 1520 -170 1520 -140 {lab=gp}
N 1420 -140 1420 -90 {lab=gp}
N 1520 -140 1520 -90 {lab=gp}
N 1520 -140 1620 -140 {lab=gp}
C {lab_pin.sym} 1420 -140 0 0 {name=l40 lab=gp}
C {capa.sym} 1620 -110 0 0 {name=Cw5 value=3f m=1}
C {lab_pin.sym} 1620 -80 0 0 {name=l41 lab=vss}
T {20 um from the switches} 1640 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -60 0 1 {name=l42 lab=vss}
N 1340 -60 1380 -60 {lab=cal}
C {lab_pin.sym} 1340 -60 0 0 {name=l43 lab=cal}
T {ties the gate to vcm at cal=1} 1200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -60 0 1 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -60 0 0 {name=l44 lab=vdd}
N 1560 -60 1600 -60 {lab=calb}
C {lab_pin.sym} 1600 -60 0 1 {name=l45 lab=calb}
T {ties the gate to vcm at cal=1} 1580 -40 0 0 0.2 0.2 {}
N 1420 -30 1420 0 {lab=vcm}
N 1420 0 1520 0 {lab=vcm}
N 1520 -30 1520 0 {lab=vcm}
C {lab_pin.sym} 1420 0 0 0 {name=l46 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l47 lab=vss}
N 1340 200 1380 200 {lab=calb}
C {lab_pin.sym} 1340 200 0 0 {name=l48 lab=calb}
T {mirror of M8} 1200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 200 0 1 {name=M13 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 200 0 0 {name=l49 lab=vdd}
N 1560 200 1600 200 {lab=cal}
C {lab_pin.sym} 1600 200 0 1 {name=l50 lab=cal}
T {mirror of M9} 1580 220 0 0 0.2 0.2 {}
N 1420 140 1420 170 {lab=inn}
N 1420 140 1520 140 {lab=inn}
N 1520 140 1520 170 {lab=inn}
C {lab_pin.sym} 1420 140 0 0 {name=l51 lab=inn}
N 1420 230 1420 260 {lab=gn}
N 1420 260 1520 260 {lab=gn}
N 1520 230 1520 260 {lab=gn}
N 1420 260 1420 310 {lab=gn}
N 1520 260 1520 310 {lab=gn}
N 1520 260 1620 260 {lab=gn}
C {lab_pin.sym} 1420 260 0 0 {name=l52 lab=gn}
C {capa.sym} 1620 290 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 1620 320 0 0 {name=l53 lab=vss}
T {20 um from the switches} 1640 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 340 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 340 0 1 {name=l54 lab=vss}
N 1340 340 1380 340 {lab=cal}
C {lab_pin.sym} 1340 340 0 0 {name=l55 lab=cal}
T {mirror of M10} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 340 0 1 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 340 0 0 {name=l56 lab=vdd}
N 1560 340 1600 340 {lab=calb}
C {lab_pin.sym} 1600 340 0 1 {name=l57 lab=calb}
T {mirror of M11} 1580 360 0 0 0.2 0.2 {}
N 1420 370 1420 400 {lab=vcm}
N 1420 400 1520 400 {lab=vcm}
N 1520 370 1520 400 {lab=vcm}
C {lab_pin.sym} 1420 400 0 0 {name=l58 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2020 -200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -100 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2020 -70 0 1 {name=l62 lab=vss}
N 1980 -200 1980 -150 {lab=cal}
N 1980 -150 1980 -100 {lab=cal}
N 1920 -150 1980 -150 {lab=cal}
C {lab_pin.sym} 1920 -150 0 0 {name=l63 lab=cal}
N 2020 -170 2020 -150 {lab=calb}
N 2020 -150 2020 -130 {lab=calb}
N 2020 -150 2080 -150 {lab=calb}
C {lab_pin.sym} 2080 -150 0 1 {name=l64 lab=calb}
T {static control, minimum size} 1920 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2320 -200 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -100 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2320 -70 0 1 {name=l68 lab=vss}
N 2280 -200 2280 -150 {lab=ctle0}
N 2280 -150 2280 -100 {lab=ctle0}
N 2220 -150 2280 -150 {lab=ctle0}
C {lab_pin.sym} 2220 -150 0 0 {name=l69 lab=ctle0}
N 2320 -170 2320 -150 {lab=code0b}
N 2320 -150 2320 -130 {lab=code0b}
N 2320 -150 2380 -150 {lab=code0b}
C {lab_pin.sym} 2380 -150 0 1 {name=l70 lab=code0b}
T {static control, minimum size} 2220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2620 -200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -100 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2620 -70 0 1 {name=l74 lab=vss}
N 2580 -200 2580 -150 {lab=ctle1}
N 2580 -150 2580 -100 {lab=ctle1}
N 2520 -150 2580 -150 {lab=ctle1}
C {lab_pin.sym} 2520 -150 0 0 {name=l75 lab=ctle1}
N 2620 -170 2620 -150 {lab=code1b}
N 2620 -150 2620 -130 {lab=code1b}
N 2620 -150 2680 -150 {lab=code1b}
C {lab_pin.sym} 2680 -150 0 1 {name=l76 lab=code1b}
T {static control, minimum size} 2520 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2920 -200 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -100 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2920 -70 0 1 {name=l80 lab=vss}
N 2880 -200 2880 -150 {lab=ctle2}
N 2880 -150 2880 -100 {lab=ctle2}
N 2820 -150 2880 -150 {lab=ctle2}
C {lab_pin.sym} 2820 -150 0 0 {name=l81 lab=ctle2}
N 2920 -170 2920 -150 {lab=code2b}
N 2920 -150 2920 -130 {lab=code2b}
N 2920 -150 2980 -150 {lab=code2b}
C {lab_pin.sym} 2980 -150 0 1 {name=l82 lab=code2b}
T {static control, minimum size} 2820 -40 0 0 0.2 0.2 {}
