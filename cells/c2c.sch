v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c.sch   CML to CMOS clock converter, AC-coupled} -600 -400 0 0 0.4 0.4 {}
T {Each input stage is biased around its own inversion by R1 or R2, so no loop holds an odd
number of inversions and the converter can't run by itself. With the clocks stopped, ga and gb
settle at their trip points and the cross-coupled pair holds a2 and b2 in their last state.} -600 -340 0 0 0.2 0.2 {}
C {ipin.sym} -280 -90 0 0 {name=p1 lab=inp}
C {ipin.sym} -280 310 0 0 {name=p2 lab=inn}
C {opin.sym} 600 400 0 0 {name=p3 lab=clk}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vss}
N -280 -90 -200 -90 {lab=inp}
N -200 -30 -200 0 {lab=ga}
N -200 0 -100 0 {lab=ga}
N -100 0 -20 0 {lab=ga}
N -100 -60 -100 0 {lab=ga}
N -100 -140 -100 -120 {lab=a1}
N -20 -60 -20 0 {lab=ga}
N -20 0 -20 60 {lab=ga}
N 20 -30 20 0 {lab=a1}
N 20 0 20 30 {lab=a1}
N 20 0 140 0 {lab=a1}
N 140 -60 140 0 {lab=a1}
N 140 0 140 60 {lab=a1}
N 180 -30 180 0 {lab=a2}
N 180 0 180 30 {lab=a2}
N 180 0 240 0 {lab=a2}
N 240 0 300 0 {lab=a2}
N 240 -130 240 0 {lab=a2}
N 300 -60 300 0 {lab=a2}
N 300 0 300 60 {lab=a2}
N 340 -30 340 0 {lab=b2}
N 340 0 340 30 {lab=b2}
N 340 0 380 0 {lab=b2}
N 440 0 460 0 {lab=a2}
N 460 -60 460 0 {lab=a2}
N 460 0 460 60 {lab=a2}
N -280 310 -200 310 {lab=inn}
N -200 370 -200 400 {lab=gb}
N -200 400 -100 400 {lab=gb}
N -100 400 -20 400 {lab=gb}
N -100 340 -100 400 {lab=gb}
N -100 260 -100 280 {lab=b1}
N -20 340 -20 400 {lab=gb}
N -20 400 -20 460 {lab=gb}
N 20 370 20 400 {lab=b1}
N 20 400 20 430 {lab=b1}
N 20 400 140 400 {lab=b1}
N 140 340 140 400 {lab=b1}
N 140 400 140 460 {lab=b1}
N 180 370 180 400 {lab=b2}
N 180 400 180 430 {lab=b2}
N 180 400 240 400 {lab=b2}
N 240 400 300 400 {lab=b2}
N 240 270 240 400 {lab=b2}
N 300 340 300 400 {lab=b2}
N 300 400 300 460 {lab=b2}
N 340 370 340 400 {lab=a2}
N 340 400 340 430 {lab=a2}
N 340 400 380 400 {lab=a2}
N 440 400 460 400 {lab=b2}
N 460 340 460 400 {lab=b2}
N 460 400 460 460 {lab=b2}
N 500 370 500 400 {lab=clk}
N 500 400 500 430 {lab=clk}
N 500 400 600 400 {lab=clk}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -60 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {C1 7x7: 0.1 pF, 68% of the swing on ga at tt;
with R1 sets the bias time constant} -360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -90 0 0 {name=R1 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -90 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 -140 0 0 {name=l2 lab=a1}
T {R1 W=0.35 L=24: 22 k from a1; no DC current, so its
drift and match move no edge. Lower settles faster but
loads the interpolator through C1 and costs supply} -80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1a L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1a L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=vss}
T {MN1a 4/0.2, MP1a lvt 12/0.35: biased at its own trip point.
With a standard pfet Vtn+|Vtp| nearly filled 1.71 V at ss, -40 C,
and the starved stage turned Vt mismatch into 20 ps of skew; the
lvt pfet keeps its overdrive there. L=0.2 lowers the nfet's
mismatch at the same current} -40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -60 0 0 {name=MP2a L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -60 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=MN2a L=0.2 W=5.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 90 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 180 60 0 1 {name=l10 lab=vss}
T {MN2a 5.3/0.2, MP2a 10/0.15: the nfet pulls a2 down on
a1's rising slope, where its mismatch was the largest
term at ss; L=0.2 and the width lower that mismatch} 120 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MPXa L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 340 -60 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 60 0 0 {name=MNXa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 340 60 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l15 lab=b2}
C {lab_pin.sym} 240 -130 0 1 {name=l42 lab=a2}
T {MNXa/MPXa 2/4.8: about half of stage 2, so the pair
holds a rail at rest but flips on every clock edge} 280 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 0 0 0 {name=l16 lab=a2}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=MP3a L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 -60 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MN3a L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 500 60 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 500 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=l62 lab=vss}
T {MN3a/MP3a 4/10: gates of the clk stage, loads a2
like b2; drains on their rails, so no switching current} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 340 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {C2 7x7: matches C1} -360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 310 0 0 {name=R2 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -120 310 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -100 260 0 0 {name=l23 lab=b1}
T {R2 W=0.35 L=24: matches R1, from b1} -80 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 340 0 0 {name=MP1b L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN1b L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l27 lab=vss}
T {MN1b/MP1b: match MN1a/MP1a} -40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 340 0 0 {name=MP2b L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 310 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 180 340 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 460 0 0 {name=MN2b L=0.2 W=5.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 180 460 0 1 {name=l31 lab=vss}
T {MN2b/MP2b: match MN2a/MP2a} 120 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 340 0 0 {name=MPXb L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 310 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 340 340 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 460 0 0 {name=MNXb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 340 460 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l36 lab=a2}
C {lab_pin.sym} 240 270 0 1 {name=l43 lab=b2}
T {MNXb/MPXb 2/4.8: match MNXa/MPXa} 280 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 400 0 0 {name=l37 lab=b2}
C {sky130_fd_pr/pfet_01v8.sym} 480 340 0 0 {name=MP3b L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 500 340 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 460 0 0 {name=MN3b L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 500 460 0 1 {name=l41 lab=vss}
T {MN3b/MP3b 4/10: drives clkbuf} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 0 0 0 {name=l44 lab=ga}
C {lab_pin.sym} 140 0 0 1 {name=l45 lab=a1}
C {lab_pin.sym} -200 400 0 0 {name=l46 lab=gb}
C {lab_pin.sym} 140 400 0 1 {name=l47 lab=b1}
C {capa.sym} -160 -620 0 0 {name=Cw1 value=1.5f m=1}
C {lab_pin.sym} -160 -650 0 0 {name=l48 lab=ga}
C {lab_pin.sym} -160 -590 0 0 {name=l49 lab=vss}
C {capa.sym} -80 -620 0 0 {name=Cw2 value=1.5f m=1}
C {lab_pin.sym} -80 -650 0 0 {name=l50 lab=gb}
C {lab_pin.sym} -80 -590 0 0 {name=l51 lab=vss}
C {capa.sym} 0 -620 0 0 {name=Cw3 value=1.5f m=1}
C {lab_pin.sym} 0 -650 0 0 {name=l52 lab=a1}
C {lab_pin.sym} 0 -590 0 0 {name=l53 lab=vss}
C {capa.sym} 80 -620 0 0 {name=Cw4 value=1.5f m=1}
C {lab_pin.sym} 80 -650 0 0 {name=l54 lab=b1}
C {lab_pin.sym} 80 -590 0 0 {name=l55 lab=vss}
C {capa.sym} 160 -620 0 0 {name=Cw5 value=2.3f m=1}
C {lab_pin.sym} 160 -650 0 0 {name=l56 lab=a2}
C {lab_pin.sym} 160 -590 0 0 {name=l57 lab=vss}
C {capa.sym} 240 -620 0 0 {name=Cw6 value=2.3f m=1}
C {lab_pin.sym} 240 -650 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 240 -590 0 0 {name=l59 lab=vss}
T {wire loads at 0.15 fF/um: ga, gb, a1, b1 10 um;
a2, b2 15 um across the pair} -160 -720 0 0 0.2 0.2 {}
