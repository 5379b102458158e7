v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer.sch   summer with first-tap pair on the same level} -1000 -800 0 0 0.4 0.4 {}
T {data and tap pairs share one level and one pair of loads; tails are units of W=2 L=0.5 at vbn, tap DAC units half of that} -1000 -720 0 0 0.25 0.25 {}
T {loads, data pair, tap pair} -300 -640 0 0 0.3 0.3 {}
T {tap DAC: binary tail units} 1100 -480 0 0 0.3 0.3 {}
T {tap code switches, one per bit} 1100 60 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -1000 -320 0 0 {name=p3 lab=tapp}
C {ipin.sym} -1000 -280 0 0 {name=p4 lab=tapn}
C {opin.sym} -1000 -240 0 0 {name=p5 lab=sump}
C {opin.sym} -1000 -200 0 0 {name=p6 lab=sumn}
C {ipin.sym} -1000 -160 0 0 {name=p7 lab=tap0}
C {ipin.sym} -1000 -120 0 0 {name=p8 lab=tap1}
C {ipin.sym} -1000 -80 0 0 {name=p9 lab=tap2}
C {ipin.sym} -1000 -40 0 0 {name=p10 lab=tap3}
C {ipin.sym} -1000 0 0 0 {name=p11 lab=tap4}
C {iopin.sym} -1000 40 0 0 {name=p12 lab=vbn}
C {iopin.sym} -1000 80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -1000 120 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -500 0 0 {name=R1 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vss}
T {880 ohm: tap step 2 mV, output CM 1.35 V, 35 ps with 44 fF} -300 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -500 0 0 {name=R2 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 380 -500 0 0 {name=l4 lab=vss}
T {mirror of R1} 420 -550 0 0 0.2 0.2 {}
N 0 -470 0 -400 {lab=sump}
N 0 -400 0 -330 {lab=sump}
N -300 -400 0 -400 {lab=sump}
C {lab_pin.sym} 0 -400 0 1 {name=l5 lab=sump}
N 400 -470 400 -400 {lab=sumn}
N 400 -400 400 -330 {lab=sumn}
N 400 -400 700 -400 {lab=sumn}
C {lab_pin.sym} 400 -400 0 0 {name=l7 lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} -20 -300 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -300 0 1 {name=l9 lab=vss}
N -120 -300 -40 -300 {lab=inn}
C {lab_pin.sym} -120 -300 0 0 {name=l10 lab=inn}
T {mirror of M1} -160 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 1 {name=M1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l11 lab=vss}
N 440 -300 520 -300 {lab=inp}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=inp}
T {W=16: gm 4 mS per side, small beside R3} 460 -280 0 0 0.2 0.2 {}
N 0 -270 0 -200 {lab=sdn}
N 0 -200 0 -130 {lab=sdn}
N 0 -200 170 -200 {lab=sdn}
C {lab_pin.sym} 0 -200 0 0 {name=l13 lab=sdn}
N 400 -270 400 -200 {lab=sdp}
N 400 -200 400 -130 {lab=sdp}
N 230 -200 400 -200 {lab=sdp}
C {lab_pin.sym} 400 -200 0 1 {name=l14 lab=sdp}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -200 1 0 {name=R3 L=9.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -220 0 0 {name=l15 lab=vss}
T {2.5 kohm: gain 0.6, linear past 0.6 V at the input} 100 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=M4 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 0 -70 0 0 {name=l17 lab=vss}
N -120 -100 -40 -100 {lab=vbn}
C {lab_pin.sym} -120 -100 0 0 {name=l18 lab=vbn}
T {mirror of M3} -160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 1 {name=M3 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 400 -70 0 0 {name=l20 lab=vss}
N 440 -100 520 -100 {lab=vbn}
C {lab_pin.sym} 520 -100 0 1 {name=l21 lab=vbn}
T {24 units, 0.45 mA} 460 -60 0 0 0.2 0.2 {}
N -300 -400 -300 -330 {lab=sump}
C {sky130_fd_pr/nfet_01v8.sym} -320 -300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -300 0 1 {name=l22 lab=vss}
N -420 -300 -340 -300 {lab=tapp}
C {lab_pin.sym} -420 -300 0 0 {name=l23 lab=tapp}
T {W=2: a switch at full swing, small kick into the loads} -560 -250 0 0 0.2 0.2 {}
N 700 -400 700 -330 {lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 1 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l24 lab=vss}
N 740 -300 820 -300 {lab=tapn}
C {lab_pin.sym} 820 -300 0 1 {name=l25 lab=tapn}
T {mirror of M5} 740 -250 0 0 0.2 0.2 {}
N -300 -270 -300 150 {lab=tap_s}
N 700 -270 700 150 {lab=tap_s}
N -300 150 200 150 {lab=tap_s}
N 200 150 700 150 {lab=tap_s}
C {lab_pin.sym} 200 150 0 0 {name=l26 lab=tap_s}
N 1220 -360 1420 -360 {lab=tap_s}
N 1420 -360 1620 -360 {lab=tap_s}
N 1620 -360 1820 -360 {lab=tap_s}
N 1820 -360 2020 -360 {lab=tap_s}
N 1220 -360 1220 -330 {lab=tap_s}
N 1420 -360 1420 -330 {lab=tap_s}
N 1620 -360 1620 -330 {lab=tap_s}
N 1820 -360 1820 -330 {lab=tap_s}
N 2020 -360 2020 -330 {lab=tap_s}
C {lab_pin.sym} 1220 -360 0 0 {name=l27 lab=tap_s}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vss}
N 1220 -270 1220 -250 {lab=stack0a}
C {lab_pin.sym} 1220 -270 0 1 {name=l29 lab=stack0a}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 1 {name=l30 lab=vss}
N 1220 -190 1220 -170 {lab=stack0b}
C {lab_pin.sym} 1220 -190 0 1 {name=l31 lab=stack0b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -140 0 1 {name=l32 lab=vss}
N 1220 -110 1220 -90 {lab=stack0c}
C {lab_pin.sym} 1220 -110 0 1 {name=l33 lab=stack0c}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 lab=vss}
N 1140 -340 1140 -300 {lab=gate0}
N 1140 -300 1140 -220 {lab=gate0}
N 1140 -220 1140 -140 {lab=gate0}
N 1140 -140 1140 -60 {lab=gate0}
N 1140 -300 1180 -300 {lab=gate0}
N 1140 -220 1180 -220 {lab=gate0}
N 1140 -140 1180 -140 {lab=gate0}
N 1140 -60 1180 -60 {lab=gate0}
C {lab_pin.sym} 1140 -340 0 0 {name=l36 lab=gate0}
T {bit 0: four half units in series, 2.5 uA; tap range 75 mV at ss, below the data level} 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 1 {name=l37 lab=vss}
N 1420 -270 1420 -250 {lab=stack1}
C {lab_pin.sym} 1420 -270 0 1 {name=l38 lab=stack1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -190 0 1 {name=l40 lab=vss}
N 1340 -340 1340 -300 {lab=gate1}
N 1340 -300 1340 -220 {lab=gate1}
N 1340 -300 1380 -300 {lab=gate1}
N 1340 -220 1380 -220 {lab=gate1}
C {lab_pin.sym} 1340 -340 0 0 {name=l41 lab=gate1}
T {bit 1: two half units in series, 5 uA} 1320 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -300 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1620 -270 0 1 {name=l43 lab=vss}
N 1540 -300 1580 -300 {lab=gate2}
C {lab_pin.sym} 1540 -300 0 0 {name=l44 lab=gate2}
T {bit 2: one half unit, 10 uA} 1540 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M17 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1820 -270 0 1 {name=l46 lab=vss}
N 1740 -300 1780 -300 {lab=gate3}
C {lab_pin.sym} 1740 -300 0 0 {name=l47 lab=gate3}
T {bit 3: two half units, 20 uA} 1740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M18 L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -300 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2020 -270 0 1 {name=l49 lab=vss}
N 1940 -300 1980 -300 {lab=gate4}
C {lab_pin.sym} 1940 -300 0 0 {name=l50 lab=gate4}
T {bit 4: four half units, 40 uA} 1940 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 300 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l54 lab=vss}
N 1180 200 1180 250 {lab=tap0}
N 1180 250 1180 300 {lab=tap0}
N 1120 250 1180 250 {lab=tap0}
C {lab_pin.sym} 1120 250 0 0 {name=l55 lab=tap0}
N 1220 230 1220 250 {lab=tapb0}
N 1220 250 1220 270 {lab=tapb0}
N 1220 250 1280 250 {lab=tapb0}
C {lab_pin.sym} 1280 250 0 1 {name=l56 lab=tapb0}
T {bit 0 inverter, minimum} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l57 lab=vss}
N 1340 200 1380 200 {lab=tap0}
C {lab_pin.sym} 1340 200 0 0 {name=l58 lab=tap0}
C {sky130_fd_pr/pfet_01v8.sym} 1540 200 0 1 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 200 0 0 {name=l59 lab=vdd}
N 1560 200 1600 200 {lab=tapb0}
C {lab_pin.sym} 1600 200 0 1 {name=l60 lab=tapb0}
N 1420 170 1420 140 {lab=vbn}
N 1420 140 1520 140 {lab=vbn}
N 1520 140 1520 170 {lab=vbn}
C {lab_pin.sym} 1420 140 0 0 {name=l61 lab=vbn}
N 1420 230 1420 260 {lab=gate0}
N 1420 260 1520 260 {lab=gate0}
N 1520 230 1520 260 {lab=gate0}
N 1420 260 1420 310 {lab=gate0}
C {lab_pin.sym} 1520 260 0 1 {name=l62 lab=gate0}
C {sky130_fd_pr/nfet_01v8.sym} 1400 340 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 340 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 370 0 1 {name=l64 lab=vss}
N 1340 340 1380 340 {lab=tapb0}
C {lab_pin.sym} 1340 340 0 0 {name=l65 lab=tapb0}
T {passes vbn to the tail gates, static; pulls them to vss when off} 1300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 300 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1820 330 0 1 {name=l69 lab=vss}
N 1780 200 1780 250 {lab=tap1}
N 1780 250 1780 300 {lab=tap1}
N 1720 250 1780 250 {lab=tap1}
C {lab_pin.sym} 1720 250 0 0 {name=l70 lab=tap1}
N 1820 230 1820 250 {lab=tapb1}
N 1820 250 1820 270 {lab=tapb1}
N 1820 250 1880 250 {lab=tapb1}
C {lab_pin.sym} 1880 250 0 1 {name=l71 lab=tapb1}
T {bit 1 inverter, minimum} 1700 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 200 0 1 {name=l72 lab=vss}
N 1940 200 1980 200 {lab=tap1}
C {lab_pin.sym} 1940 200 0 0 {name=l73 lab=tap1}
C {sky130_fd_pr/pfet_01v8.sym} 2140 200 0 1 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 200 0 0 {name=l74 lab=vdd}
N 2160 200 2200 200 {lab=tapb1}
C {lab_pin.sym} 2200 200 0 1 {name=l75 lab=tapb1}
N 2020 170 2020 140 {lab=vbn}
N 2020 140 2120 140 {lab=vbn}
N 2120 140 2120 170 {lab=vbn}
C {lab_pin.sym} 2020 140 0 0 {name=l76 lab=vbn}
N 2020 230 2020 260 {lab=gate1}
N 2020 260 2120 260 {lab=gate1}
N 2120 230 2120 260 {lab=gate1}
N 2020 260 2020 310 {lab=gate1}
C {lab_pin.sym} 2120 260 0 1 {name=l77 lab=gate1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 340 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 340 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2020 370 0 1 {name=l79 lab=vss}
N 1940 340 1980 340 {lab=tapb1}
C {lab_pin.sym} 1940 340 0 0 {name=l80 lab=tapb1}
T {as bit 0} 1900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 300 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2420 330 0 1 {name=l84 lab=vss}
N 2380 200 2380 250 {lab=tap2}
N 2380 250 2380 300 {lab=tap2}
N 2320 250 2380 250 {lab=tap2}
C {lab_pin.sym} 2320 250 0 0 {name=l85 lab=tap2}
N 2420 230 2420 250 {lab=tapb2}
N 2420 250 2420 270 {lab=tapb2}
N 2420 250 2480 250 {lab=tapb2}
C {lab_pin.sym} 2480 250 0 1 {name=l86 lab=tapb2}
T {bit 2 inverter, minimum} 2300 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 200 0 1 {name=l87 lab=vss}
N 2540 200 2580 200 {lab=tap2}
C {lab_pin.sym} 2540 200 0 0 {name=l88 lab=tap2}
C {sky130_fd_pr/pfet_01v8.sym} 2740 200 0 1 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 200 0 0 {name=l89 lab=vdd}
N 2760 200 2800 200 {lab=tapb2}
C {lab_pin.sym} 2800 200 0 1 {name=l90 lab=tapb2}
N 2620 170 2620 140 {lab=vbn}
N 2620 140 2720 140 {lab=vbn}
N 2720 140 2720 170 {lab=vbn}
C {lab_pin.sym} 2620 140 0 0 {name=l91 lab=vbn}
N 2620 230 2620 260 {lab=gate2}
N 2620 260 2720 260 {lab=gate2}
N 2720 230 2720 260 {lab=gate2}
N 2620 260 2620 310 {lab=gate2}
C {lab_pin.sym} 2720 260 0 1 {name=l92 lab=gate2}
C {sky130_fd_pr/nfet_01v8.sym} 2600 340 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 340 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2620 370 0 1 {name=l94 lab=vss}
N 2540 340 2580 340 {lab=tapb2}
C {lab_pin.sym} 2540 340 0 0 {name=l95 lab=tapb2}
T {as bit 0} 2500 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 3020 200 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 300 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3020 330 0 1 {name=l99 lab=vss}
N 2980 200 2980 250 {lab=tap3}
N 2980 250 2980 300 {lab=tap3}
N 2920 250 2980 250 {lab=tap3}
C {lab_pin.sym} 2920 250 0 0 {name=l100 lab=tap3}
N 3020 230 3020 250 {lab=tapb3}
N 3020 250 3020 270 {lab=tapb3}
N 3020 250 3080 250 {lab=tapb3}
C {lab_pin.sym} 3080 250 0 1 {name=l101 lab=tapb3}
T {bit 3 inverter, minimum} 2900 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 200 0 1 {name=l102 lab=vss}
N 3140 200 3180 200 {lab=tap3}
C {lab_pin.sym} 3140 200 0 0 {name=l103 lab=tap3}
C {sky130_fd_pr/pfet_01v8.sym} 3340 200 0 1 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 200 0 0 {name=l104 lab=vdd}
N 3360 200 3400 200 {lab=tapb3}
C {lab_pin.sym} 3400 200 0 1 {name=l105 lab=tapb3}
N 3220 170 3220 140 {lab=vbn}
N 3220 140 3320 140 {lab=vbn}
N 3320 140 3320 170 {lab=vbn}
C {lab_pin.sym} 3220 140 0 0 {name=l106 lab=vbn}
N 3220 230 3220 260 {lab=gate3}
N 3220 260 3320 260 {lab=gate3}
N 3320 230 3320 260 {lab=gate3}
N 3220 260 3220 310 {lab=gate3}
C {lab_pin.sym} 3320 260 0 1 {name=l107 lab=gate3}
C {sky130_fd_pr/nfet_01v8.sym} 3200 340 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 340 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 3220 370 0 1 {name=l109 lab=vss}
N 3140 340 3180 340 {lab=tapb3}
C {lab_pin.sym} 3140 340 0 0 {name=l110 lab=tapb3}
T {as bit 0} 3100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3620 200 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 300 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 3620 330 0 1 {name=l114 lab=vss}
N 3580 200 3580 250 {lab=tap4}
N 3580 250 3580 300 {lab=tap4}
N 3520 250 3580 250 {lab=tap4}
C {lab_pin.sym} 3520 250 0 0 {name=l115 lab=tap4}
N 3620 230 3620 250 {lab=tapb4}
N 3620 250 3620 270 {lab=tapb4}
N 3620 250 3680 250 {lab=tapb4}
C {lab_pin.sym} 3680 250 0 1 {name=l116 lab=tapb4}
T {bit 4 inverter, minimum} 3500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 200 0 1 {name=l117 lab=vss}
N 3740 200 3780 200 {lab=tap4}
C {lab_pin.sym} 3740 200 0 0 {name=l118 lab=tap4}
C {sky130_fd_pr/pfet_01v8.sym} 3940 200 0 1 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 200 0 0 {name=l119 lab=vdd}
N 3960 200 4000 200 {lab=tapb4}
C {lab_pin.sym} 4000 200 0 1 {name=l120 lab=tapb4}
N 3820 170 3820 140 {lab=vbn}
N 3820 140 3920 140 {lab=vbn}
N 3920 140 3920 170 {lab=vbn}
C {lab_pin.sym} 3820 140 0 0 {name=l121 lab=vbn}
N 3820 230 3820 260 {lab=gate4}
N 3820 260 3920 260 {lab=gate4}
N 3920 230 3920 260 {lab=gate4}
N 3820 260 3820 310 {lab=gate4}
C {lab_pin.sym} 3920 260 0 1 {name=l122 lab=gate4}
C {sky130_fd_pr/nfet_01v8.sym} 3800 340 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 340 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3820 370 0 1 {name=l124 lab=vss}
N 3740 340 3780 340 {lab=tapb4}
C {lab_pin.sym} 3740 340 0 0 {name=l125 lab=tapb4}
T {as bit 0} 3700 400 0 0 0.2 0.2 {}
