v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer.sch   summer with first-tap pair on the same level} -600 -400 0 0 0.4 0.4 {}
T {data and tap pairs share one level and one pair of loads; tails are units of W=2 L=0.5 at vbn} -600 -320 0 0 0.25 0.25 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 80 0 0 {name=p3 lab=tapp}
C {ipin.sym} -600 120 0 0 {name=p4 lab=tapn}
C {opin.sym} -600 160 0 0 {name=p5 lab=sump}
C {opin.sym} -600 200 0 0 {name=p6 lab=sumn}
C {ipin.sym} -600 240 0 0 {name=p7 lab=tap0}
C {ipin.sym} -600 280 0 0 {name=p8 lab=tap1}
C {ipin.sym} -600 320 0 0 {name=p9 lab=tap2}
C {ipin.sym} -600 360 0 0 {name=p10 lab=tap3}
C {ipin.sym} -600 400 0 0 {name=p11 lab=tap4}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vbn}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sump}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {800 ohm: tap step 4.4 mV, output CM 1.35 V, 35 ps with 44 fF} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=R2 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l5 lab=sumn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
T {mirror of R1} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=R3 L=3.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=sdp}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=sdn}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=vss}
T {source degeneration sets gain 1 and keeps +-200 mV linear} -80 450 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw1 value=15f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l10 lab=sump}
C {lab_pin.sym} 0 630 0 0 {name=l11 lab=vss}
T {100 um to the data and error slicers} -80 650 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw2 value=15f m=1}
C {lab_pin.sym} 0 770 0 0 {name=l12 lab=sumn}
C {lab_pin.sym} 0 830 0 0 {name=l13 lab=vss}
T {mirror of Cw1} -80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l14 lab=sumn}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 820 30 0 1 {name=l16 lab=sdp}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=vss}
T {W=16: gm 4 mS per side, small beside R3} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l18 lab=sump}
C {lab_pin.sym} 780 200 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 820 230 0 1 {name=l20 lab=sdn}
C {lab_pin.sym} 820 200 0 1 {name=l21 lab=vss}
T {mirror of M1} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M3 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l22 lab=sdp}
C {lab_pin.sym} 780 400 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 820 430 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l25 lab=vss}
T {24 units, 0.45 mA} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M4 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l26 lab=sdn}
C {lab_pin.sym} 780 600 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 820 630 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l29 lab=vss}
T {mirror of M3} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l30 lab=sump}
C {lab_pin.sym} 780 800 0 0 {name=l31 lab=tapp}
C {lab_pin.sym} 820 830 0 1 {name=l32 lab=tap_s}
C {lab_pin.sym} 820 800 0 1 {name=l33 lab=vss}
T {W=2: a switch at full swing, small kick into the loads} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l34 lab=sumn}
C {lab_pin.sym} 780 1000 0 0 {name=l35 lab=tapn}
C {lab_pin.sym} 820 1030 0 1 {name=l36 lab=tap_s}
C {lab_pin.sym} 820 1000 0 1 {name=l37 lab=vss}
T {mirror of M5} 720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l38 lab=tap_s}
C {lab_pin.sym} 1580 0 0 0 {name=l39 lab=gate0}
C {lab_pin.sym} 1620 30 0 1 {name=l40 lab=stack0a}
C {lab_pin.sym} 1620 0 0 1 {name=l41 lab=vss}
T {four units in series: a quarter unit, 5 uA} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l42 lab=stack0a}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=gate0}
C {lab_pin.sym} 1620 230 0 1 {name=l44 lab=stack0b}
C {lab_pin.sym} 1620 200 0 1 {name=l45 lab=vss}
T {stack of bit 0} 1520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l46 lab=stack0b}
C {lab_pin.sym} 1580 400 0 0 {name=l47 lab=gate0}
C {lab_pin.sym} 1620 430 0 1 {name=l48 lab=stack0c}
C {lab_pin.sym} 1620 400 0 1 {name=l49 lab=vss}
T {stack of bit 0} 1520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l50 lab=stack0c}
C {lab_pin.sym} 1580 600 0 0 {name=l51 lab=gate0}
C {lab_pin.sym} 1620 630 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l53 lab=vss}
T {stack of bit 0} 1520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l54 lab=tap_s}
C {lab_pin.sym} 1580 800 0 0 {name=l55 lab=gate1}
C {lab_pin.sym} 1620 830 0 1 {name=l56 lab=stack1}
C {lab_pin.sym} 1620 800 0 1 {name=l57 lab=vss}
T {two units in series: half a unit, 10 uA} 1520 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l58 lab=stack1}
C {lab_pin.sym} 1580 1000 0 0 {name=l59 lab=gate1}
C {lab_pin.sym} 1620 1030 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l61 lab=vss}
T {stack of bit 1} 1520 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l62 lab=tap_s}
C {lab_pin.sym} 1580 1200 0 0 {name=l63 lab=gate2}
C {lab_pin.sym} 1620 1230 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l65 lab=vss}
T {one unit, 20 uA} 1520 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M17 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l66 lab=tap_s}
C {lab_pin.sym} 1580 1400 0 0 {name=l67 lab=gate3}
C {lab_pin.sym} 1620 1430 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l69 lab=vss}
T {two units, 40 uA} 1520 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M18 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l70 lab=tap_s}
C {lab_pin.sym} 2380 0 0 0 {name=l71 lab=gate4}
C {lab_pin.sym} 2420 30 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l73 lab=vss}
T {four units, 80 uA} 2320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l74 lab=tapb0}
C {lab_pin.sym} 3180 0 0 0 {name=l75 lab=tap0}
C {lab_pin.sym} 3220 -30 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l77 lab=vdd}
T {bit 0 inverter, minimum} 3120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l78 lab=tapb0}
C {lab_pin.sym} 3180 200 0 0 {name=l79 lab=tap0}
C {lab_pin.sym} 3220 230 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3220 200 0 1 {name=l81 lab=vss}
T {bit 0 inverter, minimum} 3120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l82 lab=vbn}
C {lab_pin.sym} 3180 400 0 0 {name=l83 lab=tap0}
C {lab_pin.sym} 3220 430 0 1 {name=l84 lab=gate0}
C {lab_pin.sym} 3220 400 0 1 {name=l85 lab=vss}
T {passes vbn to the tail gates, static} 3120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 630 0 1 {name=l86 lab=gate0}
C {lab_pin.sym} 3180 600 0 0 {name=l87 lab=tapb0}
C {lab_pin.sym} 3220 570 0 1 {name=l88 lab=vbn}
C {lab_pin.sym} 3220 600 0 1 {name=l89 lab=vdd}
T {p side of the vbn switch} 3120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l90 lab=gate0}
C {lab_pin.sym} 3180 800 0 0 {name=l91 lab=tapb0}
C {lab_pin.sym} 3220 830 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l93 lab=vss}
T {holds the tail gates at vss when off} 3120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1000 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1030 0 1 {name=l94 lab=tapb1}
C {lab_pin.sym} 3180 1000 0 0 {name=l95 lab=tap1}
C {lab_pin.sym} 3220 970 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 3220 1000 0 1 {name=l97 lab=vdd}
T {bit 1 inverter, minimum} 3120 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l98 lab=tapb1}
C {lab_pin.sym} 3180 1200 0 0 {name=l99 lab=tap1}
C {lab_pin.sym} 3220 1230 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l101 lab=vss}
T {bit 1 inverter, minimum} 3120 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l102 lab=vbn}
C {lab_pin.sym} 3180 1400 0 0 {name=l103 lab=tap1}
C {lab_pin.sym} 3220 1430 0 1 {name=l104 lab=gate1}
C {lab_pin.sym} 3220 1400 0 1 {name=l105 lab=vss}
T {passes vbn to the tail gates, static} 3120 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l106 lab=gate1}
C {lab_pin.sym} 3980 0 0 0 {name=l107 lab=tapb1}
C {lab_pin.sym} 4020 -30 0 1 {name=l108 lab=vbn}
C {lab_pin.sym} 4020 0 0 1 {name=l109 lab=vdd}
T {p side of the vbn switch} 3920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l110 lab=gate1}
C {lab_pin.sym} 3980 200 0 0 {name=l111 lab=tapb1}
C {lab_pin.sym} 4020 230 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 4020 200 0 1 {name=l113 lab=vss}
T {holds the tail gates at vss when off} 3920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l114 lab=tapb2}
C {lab_pin.sym} 4780 0 0 0 {name=l115 lab=tap2}
C {lab_pin.sym} 4820 -30 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 4820 0 0 1 {name=l117 lab=vdd}
T {bit 2 inverter, minimum} 4720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l118 lab=tapb2}
C {lab_pin.sym} 4780 200 0 0 {name=l119 lab=tap2}
C {lab_pin.sym} 4820 230 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 4820 200 0 1 {name=l121 lab=vss}
T {bit 2 inverter, minimum} 4720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l122 lab=vbn}
C {lab_pin.sym} 4780 400 0 0 {name=l123 lab=tap2}
C {lab_pin.sym} 4820 430 0 1 {name=l124 lab=gate2}
C {lab_pin.sym} 4820 400 0 1 {name=l125 lab=vss}
T {passes vbn to the tail gates, static} 4720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 600 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l126 lab=gate2}
C {lab_pin.sym} 4780 600 0 0 {name=l127 lab=tapb2}
C {lab_pin.sym} 4820 570 0 1 {name=l128 lab=vbn}
C {lab_pin.sym} 4820 600 0 1 {name=l129 lab=vdd}
T {p side of the vbn switch} 4720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 770 0 1 {name=l130 lab=gate2}
C {lab_pin.sym} 4780 800 0 0 {name=l131 lab=tapb2}
C {lab_pin.sym} 4820 830 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 4820 800 0 1 {name=l133 lab=vss}
T {holds the tail gates at vss when off} 4720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1000 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1030 0 1 {name=l134 lab=tapb3}
C {lab_pin.sym} 4780 1000 0 0 {name=l135 lab=tap3}
C {lab_pin.sym} 4820 970 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 4820 1000 0 1 {name=l137 lab=vdd}
T {bit 3 inverter, minimum} 4720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1200 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1170 0 1 {name=l138 lab=tapb3}
C {lab_pin.sym} 4780 1200 0 0 {name=l139 lab=tap3}
C {lab_pin.sym} 4820 1230 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 4820 1200 0 1 {name=l141 lab=vss}
T {bit 3 inverter, minimum} 4720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1400 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1370 0 1 {name=l142 lab=vbn}
C {lab_pin.sym} 4780 1400 0 0 {name=l143 lab=tap3}
C {lab_pin.sym} 4820 1430 0 1 {name=l144 lab=gate3}
C {lab_pin.sym} 4820 1400 0 1 {name=l145 lab=vss}
T {passes vbn to the tail gates, static} 4720 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l146 lab=gate3}
C {lab_pin.sym} 5580 0 0 0 {name=l147 lab=tapb3}
C {lab_pin.sym} 5620 -30 0 1 {name=l148 lab=vbn}
C {lab_pin.sym} 5620 0 0 1 {name=l149 lab=vdd}
T {p side of the vbn switch} 5520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 200 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l150 lab=gate3}
C {lab_pin.sym} 5580 200 0 0 {name=l151 lab=tapb3}
C {lab_pin.sym} 5620 230 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 5620 200 0 1 {name=l153 lab=vss}
T {holds the tail gates at vss when off} 5520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 30 0 1 {name=l154 lab=tapb4}
C {lab_pin.sym} 6380 0 0 0 {name=l155 lab=tap4}
C {lab_pin.sym} 6420 -30 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 6420 0 0 1 {name=l157 lab=vdd}
T {bit 4 inverter, minimum} 6320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 200 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 170 0 1 {name=l158 lab=tapb4}
C {lab_pin.sym} 6380 200 0 0 {name=l159 lab=tap4}
C {lab_pin.sym} 6420 230 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 6420 200 0 1 {name=l161 lab=vss}
T {bit 4 inverter, minimum} 6320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 400 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 370 0 1 {name=l162 lab=vbn}
C {lab_pin.sym} 6380 400 0 0 {name=l163 lab=tap4}
C {lab_pin.sym} 6420 430 0 1 {name=l164 lab=gate4}
C {lab_pin.sym} 6420 400 0 1 {name=l165 lab=vss}
T {passes vbn to the tail gates, static} 6320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 600 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 630 0 1 {name=l166 lab=gate4}
C {lab_pin.sym} 6380 600 0 0 {name=l167 lab=tapb4}
C {lab_pin.sym} 6420 570 0 1 {name=l168 lab=vbn}
C {lab_pin.sym} 6420 600 0 1 {name=l169 lab=vdd}
T {p side of the vbn switch} 6320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 800 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 770 0 1 {name=l170 lab=gate4}
C {lab_pin.sym} 6380 800 0 0 {name=l171 lab=tapb4}
C {lab_pin.sym} 6420 830 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 6420 800 0 1 {name=l173 lab=vss}
T {holds the tail gates at vss when off} 6320 850 0 0 0.2 0.2 {}
