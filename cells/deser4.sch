v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser4.sch   1:4 shift register and parallel load} -300 -400 0 0 0.4 0.4 {}
T {ld is a load enable two clk periods wide. x5 samples it on this half's own rising edge,
and x10 and x11 turn the first sample into a load of one period. The even half takes
clk_div and the odd half the divider's ld, launched half a period later, so each enable
moves well away from the edges that sample it.} -300 -330 0 0 0.22 0.22 {}
C {ipin.sym} -300 10 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 510 0 0 {name=p3 lab=ld}
C {opin.sym} 1650 230 0 0 {name=p4 lab=q0}
C {opin.sym} 1250 230 0 0 {name=p5 lab=q1}
C {opin.sym} 850 230 0 0 {name=p6 lab=q2}
C {opin.sym} 450 230 0 0 {name=p7 lab=q3}
C {iopin.sym} -300 700 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 740 0 0 {name=p9 lab=vss}
N -300 -100 -250 -100 {lab=clk}
N -250 -100 -150 -100 {lab=clk}
N -150 -100 -90 -100 {lab=clk}
N -90 -100 310 -100 {lab=clk}
N 310 -100 710 -100 {lab=clk}
N 710 -100 1110 -100 {lab=clk}
N -90 -100 -90 -10 {lab=clk}
N 310 -100 310 -10 {lab=clk}
N 710 -100 710 -10 {lab=clk}
N 1110 -100 1110 -10 {lab=clk}
N -150 -100 -150 190 {lab=clk}
N -150 190 -150 440 {lab=clk}
N -150 190 210 190 {lab=clk}
N 210 190 610 190 {lab=clk}
N 610 190 1010 190 {lab=clk}
N 1010 190 1410 190 {lab=clk}
N 210 190 210 230 {lab=clk}
N 610 190 610 230 {lab=clk}
N 1010 190 1010 230 {lab=clk}
N 1410 190 1410 230 {lab=clk}
N -150 440 -90 440 {lab=clk}
N -90 440 210 440 {lab=clk}
N -90 440 -90 490 {lab=clk}
N 210 440 210 490 {lab=clk}
C {capa.sym} -250 -130 2 0 {name=Cw1 value=12f m=1}
C {lab_pin.sym} -250 -160 0 0 {name=l1 lab=vss}
T {clock spine past 11 flops, 80 um} -420 -210 0 0 0.2 0.2 {}
N -300 10 -90 10 {lab=d}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {shift 0, size 1: one D pin and one word flop} -80 40 0 0 0.2 0.2 {}
N 90 -10 150 -10 {lab=shift0}
N 150 -10 150 10 {lab=shift0}
N 150 10 310 10 {lab=shift0}
N 150 10 150 250 {lab=shift0}
N 150 250 210 250 {lab=shift0}
C {lab_pin.sym} 150 -10 0 1 {name=l2 lab=shift0}
C {sky130_stdcells/dfxtp_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {shift 1, size 1: one D pin and one word flop} 320 40 0 0 0.2 0.2 {}
N 490 -10 550 -10 {lab=shift1}
N 550 -10 550 10 {lab=shift1}
N 550 10 710 10 {lab=shift1}
N 550 10 550 250 {lab=shift1}
N 550 250 610 250 {lab=shift1}
C {lab_pin.sym} 550 -10 0 1 {name=l3 lab=shift1}
C {sky130_stdcells/dfxtp_1.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {shift 2, size 1: one D pin and one word flop} 720 40 0 0 0.2 0.2 {}
N 890 -10 950 -10 {lab=shift2}
N 950 -10 950 10 {lab=shift2}
N 950 10 1110 10 {lab=shift2}
N 950 10 950 250 {lab=shift2}
N 950 250 1010 250 {lab=shift2}
C {lab_pin.sym} 950 -10 0 1 {name=l4 lab=shift2}
C {sky130_stdcells/dfxtp_1.sym} 1200 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {shift 3, size 1: one word flop} 1120 40 0 0 0.2 0.2 {}
N 1290 -10 1350 -10 {lab=shift3}
N 1350 -10 1350 250 {lab=shift3}
N 1350 250 1410 250 {lab=shift3}
C {lab_pin.sym} 1350 -10 0 1 {name=l5 lab=shift3}
C {sky130_stdcells/edfxtp_1.sym} 300 250 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {word bit 3, holds between loads;
size 1 drives 100 um to the logic} 220 300 0 0 0.2 0.2 {}
N 390 230 450 230 {lab=q3}
N 450 230 450 260 {lab=q3}
C {capa.sym} 450 290 0 0 {name=Cw6 value=15f m=1}
C {lab_pin.sym} 450 320 0 0 {name=l6 lab=vss}
C {sky130_stdcells/edfxtp_1.sym} 700 250 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {word bit 2, holds between loads;
size 1 drives 100 um to the logic} 620 300 0 0 0.2 0.2 {}
N 790 230 850 230 {lab=q2}
N 850 230 850 260 {lab=q2}
C {capa.sym} 850 290 0 0 {name=Cw5 value=15f m=1}
C {lab_pin.sym} 850 320 0 0 {name=l7 lab=vss}
C {sky130_stdcells/edfxtp_1.sym} 1100 250 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {word bit 1, holds between loads;
size 1 drives 100 um to the logic} 1020 300 0 0 0.2 0.2 {}
N 1190 230 1250 230 {lab=q1}
N 1250 230 1250 260 {lab=q1}
C {capa.sym} 1250 290 0 0 {name=Cw4 value=15f m=1}
C {lab_pin.sym} 1250 320 0 0 {name=l8 lab=vss}
C {sky130_stdcells/edfxtp_1.sym} 1500 250 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {word bit 0, the earliest;
size 1 drives 100 um to the logic} 1420 300 0 0 0.2 0.2 {}
N 1590 230 1650 230 {lab=q0}
N 1650 230 1650 260 {lab=q0}
C {capa.sym} 1650 290 0 0 {name=Cw3 value=15f m=1}
C {lab_pin.sym} 1650 320 0 0 {name=l9 lab=vss}
T {100 um to the logic, each word bit} 1420 340 0 0 0.2 0.2 {}
N -300 510 -90 510 {lab=ld}
C {sky130_stdcells/dfxtp_1.sym} 0 500 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {samples ld on this half's edge, size 1:
ld moves half a period or more from it} -80 540 0 0 0.2 0.2 {}
N 90 490 150 490 {lab=enable}
N 150 490 150 510 {lab=enable}
N 150 510 210 510 {lab=enable}
N 150 510 150 540 {lab=enable}
N 150 540 540 540 {lab=enable}
C {lab_pin.sym} 150 490 0 1 {name=l10 lab=enable}
C {sky130_stdcells/dfxtp_1.sym} 300 500 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {enable one period later, size 1:
one gate input} 220 540 0 0 0.2 0.2 {}
N 390 490 450 490 {lab=enabled}
N 450 490 450 500 {lab=enabled}
N 450 500 540 500 {lab=enabled}
C {lab_pin.sym} 450 490 0 1 {name=l11 lab=enabled}
C {sky130_stdcells/and2b_1.sym} 600 520 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {load for the first period only; size 1
drives four DE pins within a period} 540 580 0 0 0.2 0.2 {}
N 660 520 720 520 {lab=load}
N 720 520 720 360 {lab=load}
N 720 520 720 560 {lab=load}
C {capa.sym} 720 590 0 0 {name=Cw2 value=6f m=1}
C {lab_pin.sym} 720 620 0 0 {name=l12 lab=vss}
T {40 um to four enables} 760 600 0 0 0.2 0.2 {}
N 210 360 610 360 {lab=load}
N 610 360 720 360 {lab=load}
N 720 360 1010 360 {lab=load}
N 1010 360 1410 360 {lab=load}
N 210 360 210 270 {lab=load}
N 610 360 610 270 {lab=load}
N 1010 360 1010 270 {lab=load}
N 1410 360 1410 270 {lab=load}
C {lab_pin.sym} 720 360 0 1 {name=l13 lab=load}
