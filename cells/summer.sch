v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer.sch   summer with first-tap pair on the same level} -200 -400 0 0 0.4 0.4 {}
T {data and tap pairs share one level and one pair of loads; tails are units of W=2 L=0.5 at vbn} -200 -360 0 0 0.25 0.25 {}
C {ipin.sym} -180 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -180 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} -180 -240 0 0 {name=p3 lab=tapp}
C {ipin.sym} -180 -210 0 0 {name=p4 lab=tapn}
C {opin.sym} -180 -180 0 0 {name=p5 lab=sump}
C {opin.sym} -180 -150 0 0 {name=p6 lab=sumn}
C {ipin.sym} -180 -120 0 0 {name=p7 lab=tap0}
C {ipin.sym} -180 -90 0 0 {name=p8 lab=tap1}
C {ipin.sym} -180 -60 0 0 {name=p9 lab=tap2}
C {ipin.sym} -180 -30 0 0 {name=p10 lab=tap3}
C {ipin.sym} -180 0 0 0 {name=p11 lab=tap4}
C {iopin.sym} -180 30 0 0 {name=p12 lab=vbn}
C {iopin.sym} -180 60 0 0 {name=p13 lab=vdd}
C {iopin.sym} -180 90 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sump}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {800 ohm: tap step 4.4 mV, output CM 1.35 V, 35 ps with 44 fF} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=R2 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 190 0 0 {name=l5 lab=sumn}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=vss}
T {mirror of R1} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=R3 L=3.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l7 lab=sdp}
C {lab_pin.sym} 0 350 0 0 {name=l8 lab=sdn}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=vss}
T {source degeneration sets gain 1 and keeps +-200 mV linear} 60 300 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=Cw1 value=15f m=1}
C {lab_pin.sym} 0 450 0 0 {name=l10 lab=sump}
C {lab_pin.sym} 0 510 0 0 {name=l11 lab=vss}
T {100 um to the data and error slicers} 60 460 0 0 0.2 0.2 {}
C {capa.sym} 0 640 0 0 {name=Cw2 value=15f m=1}
C {lab_pin.sym} 0 610 0 0 {name=l12 lab=sumn}
C {lab_pin.sym} 0 670 0 0 {name=l13 lab=vss}
T {mirror of Cw1} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l14 lab=sumn}
C {lab_pin.sym} 400 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 440 30 0 0 {name=l16 lab=sdp}
C {lab_pin.sym} 440 0 0 0 {name=l17 lab=vss}
T {W=16: gm 4 mS per side, small beside R3} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l18 lab=sump}
C {lab_pin.sym} 400 160 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 440 190 0 0 {name=l20 lab=sdn}
C {lab_pin.sym} 440 160 0 0 {name=l21 lab=vss}
T {mirror of M1} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=M3 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l22 lab=sdp}
C {lab_pin.sym} 400 320 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 440 350 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l25 lab=vss}
T {24 units, 0.45 mA} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=M4 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l26 lab=sdn}
C {lab_pin.sym} 400 480 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 440 510 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l29 lab=vss}
T {mirror of M3} 480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l30 lab=sump}
C {lab_pin.sym} 400 640 0 0 {name=l31 lab=tapp}
C {lab_pin.sym} 440 670 0 0 {name=l32 lab=tap_s}
C {lab_pin.sym} 440 640 0 0 {name=l33 lab=vss}
T {W=2: a switch at full swing, small kick into the loads} 480 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l34 lab=sumn}
C {lab_pin.sym} 400 800 0 0 {name=l35 lab=tapn}
C {lab_pin.sym} 440 830 0 0 {name=l36 lab=tap_s}
C {lab_pin.sym} 440 800 0 0 {name=l37 lab=vss}
T {mirror of M5} 480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l38 lab=tap_s}
C {lab_pin.sym} 820 0 0 0 {name=l39 lab=gate0}
C {lab_pin.sym} 860 30 0 0 {name=l40 lab=stack0a}
C {lab_pin.sym} 860 0 0 0 {name=l41 lab=vss}
T {four units in series: a quarter unit, 5 uA} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l42 lab=stack0a}
C {lab_pin.sym} 820 160 0 0 {name=l43 lab=gate0}
C {lab_pin.sym} 860 190 0 0 {name=l44 lab=stack0b}
C {lab_pin.sym} 860 160 0 0 {name=l45 lab=vss}
T {stack of bit 0} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l46 lab=stack0b}
C {lab_pin.sym} 820 320 0 0 {name=l47 lab=gate0}
C {lab_pin.sym} 860 350 0 0 {name=l48 lab=stack0c}
C {lab_pin.sym} 860 320 0 0 {name=l49 lab=vss}
T {stack of bit 0} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l50 lab=stack0c}
C {lab_pin.sym} 820 480 0 0 {name=l51 lab=gate0}
C {lab_pin.sym} 860 510 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l53 lab=vss}
T {stack of bit 0} 900 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l54 lab=tap_s}
C {lab_pin.sym} 820 640 0 0 {name=l55 lab=gate1}
C {lab_pin.sym} 860 670 0 0 {name=l56 lab=stack1}
C {lab_pin.sym} 860 640 0 0 {name=l57 lab=vss}
T {two units in series: half a unit, 10 uA} 900 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l58 lab=stack1}
C {lab_pin.sym} 820 800 0 0 {name=l59 lab=gate1}
C {lab_pin.sym} 860 830 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l61 lab=vss}
T {stack of bit 1} 900 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l62 lab=tap_s}
C {lab_pin.sym} 820 960 0 0 {name=l63 lab=gate2}
C {lab_pin.sym} 860 990 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 860 960 0 0 {name=l65 lab=vss}
T {one unit, 20 uA} 900 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1120 0 0 {name=M17 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1090 0 0 {name=l66 lab=tap_s}
C {lab_pin.sym} 820 1120 0 0 {name=l67 lab=gate3}
C {lab_pin.sym} 860 1150 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 860 1120 0 0 {name=l69 lab=vss}
T {two units, 40 uA} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M18 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l70 lab=tap_s}
C {lab_pin.sym} 1240 0 0 0 {name=l71 lab=gate4}
C {lab_pin.sym} 1280 30 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l73 lab=vss}
T {four units, 80 uA} 1320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l74 lab=tapb0}
C {lab_pin.sym} 1660 0 0 0 {name=l75 lab=tap0}
C {lab_pin.sym} 1700 -30 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l77 lab=vdd}
T {bit 0 inverter, minimum} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l78 lab=tapb0}
C {lab_pin.sym} 1660 160 0 0 {name=l79 lab=tap0}
C {lab_pin.sym} 1700 190 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1700 160 0 0 {name=l81 lab=vss}
T {bit 0 inverter, minimum} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1660 320 0 0 {name=l83 lab=tap0}
C {lab_pin.sym} 1700 350 0 0 {name=l84 lab=gate0}
C {lab_pin.sym} 1700 320 0 0 {name=l85 lab=vss}
T {passes vbn to the tail gates, static} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l86 lab=gate0}
C {lab_pin.sym} 1660 480 0 0 {name=l87 lab=tapb0}
C {lab_pin.sym} 1700 450 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1700 480 0 0 {name=l89 lab=vdd}
T {p side of the vbn switch} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l90 lab=gate0}
C {lab_pin.sym} 1660 640 0 0 {name=l91 lab=tapb0}
C {lab_pin.sym} 1700 670 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l93 lab=vss}
T {holds the tail gates at vss when off} 1740 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l94 lab=tapb1}
C {lab_pin.sym} 1660 800 0 0 {name=l95 lab=tap1}
C {lab_pin.sym} 1700 770 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1700 800 0 0 {name=l97 lab=vdd}
T {bit 1 inverter, minimum} 1740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l98 lab=tapb1}
C {lab_pin.sym} 1660 960 0 0 {name=l99 lab=tap1}
C {lab_pin.sym} 1700 990 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1700 960 0 0 {name=l101 lab=vss}
T {bit 1 inverter, minimum} 1740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1120 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1660 1120 0 0 {name=l103 lab=tap1}
C {lab_pin.sym} 1700 1150 0 0 {name=l104 lab=gate1}
C {lab_pin.sym} 1700 1120 0 0 {name=l105 lab=vss}
T {passes vbn to the tail gates, static} 1740 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l106 lab=gate1}
C {lab_pin.sym} 2080 0 0 0 {name=l107 lab=tapb1}
C {lab_pin.sym} 2120 -30 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2120 0 0 0 {name=l109 lab=vdd}
T {p side of the vbn switch} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 0 {name=l110 lab=gate1}
C {lab_pin.sym} 2080 160 0 0 {name=l111 lab=tapb1}
C {lab_pin.sym} 2120 190 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2120 160 0 0 {name=l113 lab=vss}
T {holds the tail gates at vss when off} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l114 lab=tapb2}
C {lab_pin.sym} 2500 0 0 0 {name=l115 lab=tap2}
C {lab_pin.sym} 2540 -30 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l117 lab=vdd}
T {bit 2 inverter, minimum} 2580 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 160 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 130 0 0 {name=l118 lab=tapb2}
C {lab_pin.sym} 2500 160 0 0 {name=l119 lab=tap2}
C {lab_pin.sym} 2540 190 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2540 160 0 0 {name=l121 lab=vss}
T {bit 2 inverter, minimum} 2580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 320 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 290 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 2500 320 0 0 {name=l123 lab=tap2}
C {lab_pin.sym} 2540 350 0 0 {name=l124 lab=gate2}
C {lab_pin.sym} 2540 320 0 0 {name=l125 lab=vss}
T {passes vbn to the tail gates, static} 2580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 480 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 510 0 0 {name=l126 lab=gate2}
C {lab_pin.sym} 2500 480 0 0 {name=l127 lab=tapb2}
C {lab_pin.sym} 2540 450 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 2540 480 0 0 {name=l129 lab=vdd}
T {p side of the vbn switch} 2580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 640 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 610 0 0 {name=l130 lab=gate2}
C {lab_pin.sym} 2500 640 0 0 {name=l131 lab=tapb2}
C {lab_pin.sym} 2540 670 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2540 640 0 0 {name=l133 lab=vss}
T {holds the tail gates at vss when off} 2580 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 800 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 830 0 0 {name=l134 lab=tapb3}
C {lab_pin.sym} 2500 800 0 0 {name=l135 lab=tap3}
C {lab_pin.sym} 2540 770 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 2540 800 0 0 {name=l137 lab=vdd}
T {bit 3 inverter, minimum} 2580 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 960 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 930 0 0 {name=l138 lab=tapb3}
C {lab_pin.sym} 2500 960 0 0 {name=l139 lab=tap3}
C {lab_pin.sym} 2540 990 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2540 960 0 0 {name=l141 lab=vss}
T {bit 3 inverter, minimum} 2580 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1120 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1090 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 2500 1120 0 0 {name=l143 lab=tap3}
C {lab_pin.sym} 2540 1150 0 0 {name=l144 lab=gate3}
C {lab_pin.sym} 2540 1120 0 0 {name=l145 lab=vss}
T {passes vbn to the tail gates, static} 2580 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 30 0 0 {name=l146 lab=gate3}
C {lab_pin.sym} 2920 0 0 0 {name=l147 lab=tapb3}
C {lab_pin.sym} 2960 -30 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 2960 0 0 0 {name=l149 lab=vdd}
T {p side of the vbn switch} 3000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 160 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 130 0 0 {name=l150 lab=gate3}
C {lab_pin.sym} 2920 160 0 0 {name=l151 lab=tapb3}
C {lab_pin.sym} 2960 190 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 2960 160 0 0 {name=l153 lab=vss}
T {holds the tail gates at vss when off} 3000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 30 0 0 {name=l154 lab=tapb4}
C {lab_pin.sym} 3340 0 0 0 {name=l155 lab=tap4}
C {lab_pin.sym} 3380 -30 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=l157 lab=vdd}
T {bit 4 inverter, minimum} 3420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 160 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 130 0 0 {name=l158 lab=tapb4}
C {lab_pin.sym} 3340 160 0 0 {name=l159 lab=tap4}
C {lab_pin.sym} 3380 190 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 3380 160 0 0 {name=l161 lab=vss}
T {bit 4 inverter, minimum} 3420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 320 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 290 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 3340 320 0 0 {name=l163 lab=tap4}
C {lab_pin.sym} 3380 350 0 0 {name=l164 lab=gate4}
C {lab_pin.sym} 3380 320 0 0 {name=l165 lab=vss}
T {passes vbn to the tail gates, static} 3420 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 480 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 510 0 0 {name=l166 lab=gate4}
C {lab_pin.sym} 3340 480 0 0 {name=l167 lab=tapb4}
C {lab_pin.sym} 3380 450 0 0 {name=l168 lab=vbn}
C {lab_pin.sym} 3380 480 0 0 {name=l169 lab=vdd}
T {p side of the vbn switch} 3420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 640 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 610 0 0 {name=l170 lab=gate4}
C {lab_pin.sym} 3340 640 0 0 {name=l171 lab=tapb4}
C {lab_pin.sym} 3380 670 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 3380 640 0 0 {name=l173 lab=vss}
T {holds the tail gates at vss when off} 3420 620 0 0 0.2 0.2 {}
