v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf.sch   CMOS clock driver for slicers and deserialisers} -600 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {opin.sym} -600 40 0 0 {name=p2 lab=out}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {fan-out 4.5 into the output stage} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1 L=0.15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {Wp=15: trip point near vdd/2} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {edges near 50 ps into 165 fF} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
T {Wp=50: trip point near vdd/2} -80 650 0 0 0.2 0.2 {}
