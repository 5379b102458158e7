v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   tail bias from the 20 uA reference} -200 -300 0 0 0.4 0.4 {}
T {unit of every tail: W=2 L=0.5 at vbn carries 20 uA} -200 -260 0 0 0.25 0.25 {}
T {one unit, so tails are whole multiples of the reference} 60 -60 0 0 0.2 0.2 {}
T {10 k with C1 filters the tail gates from the reference} 60 40 0 0 0.2 0.2 {}
T {L=0.5 keeps Vgs near 0.83 V, leaving tail headroom} 60 -40 0 0 0.2 0.2 {}
T {decoupling, 4 pF against tail kickback} 260 -60 0 0 0.2 0.2 {}
T {wire to the furthest tail, 400 um} 460 -60 0 0 0.2 0.2 {}
C {ipin.sym} -180 -180 0 0 {name=p1 lab=iref}
C {iopin.sym} -180 -150 0 0 {name=p2 lab=vbn}
C {iopin.sym} -180 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -180 -90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 0 0 0 {name=R1 W=0.35 L=1.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 100 30 0 0 {name=l6 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=vss}
C {capa.sym} 500 0 0 0 {name=Cw1 value=60f m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=vss}
