v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser4.sch   1:4 shift register and parallel load} -300 -400 0 0 0.4 0.4 {}
T {ld comes from the clk_e divider, so in the clk_o half x5 has half a period to catch it} -300 -360 0 0 0.2 0.2 {}
T {dfxtp_1: shift stage 0, one D load} -90 30 0 0 0.2 0.2 {}
T {dfxtp_1: shift stage 1, one D load} 210 30 0 0 0.2 0.2 {}
T {dfxtp_1: shift stage 2, one D load} 510 30 0 0 0.2 0.2 {}
T {dfxtp_1: shift stage 3, one D load} 810 30 0 0 0.2 0.2 {}
T {dfxtp_1: retimes ld, since a D pin sets up faster than DE} -90 330 0 0 0.2 0.2 {}
T {edfxtp_1: word bit 0, enable flop holds the word between loads} -90 630 0 0 0.2 0.2 {}
T {edfxtp_1: word bit 1, enable flop holds the word between loads} 210 630 0 0 0.2 0.2 {}
T {edfxtp_1: word bit 2, enable flop holds the word between loads} 510 630 0 0 0.2 0.2 {}
T {edfxtp_1: word bit 3, enable flop holds the word between loads} 810 630 0 0 0.2 0.2 {}
T {clock spine past 9 flops, 60 um} 1320 -5 0 0 0.2 0.2 {}
T {40 um to four enables} 1320 295 0 0 0.2 0.2 {}
T {100 um to the logic} 1320 595 0 0 0.2 0.2 {}
T {100 um to the logic} 1520 595 0 0 0.2 0.2 {}
T {100 um to the logic} 1720 595 0 0 0.2 0.2 {}
T {100 um to the logic} 1920 595 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=ld}
C {opin.sym} -300 -210 0 0 {name=p4 lab=q0}
C {opin.sym} -300 -180 0 0 {name=p5 lab=q1}
C {opin.sym} -300 -150 0 0 {name=p6 lab=q2}
C {opin.sym} -300 -120 0 0 {name=p7 lab=q3}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=d}
C {lab_pin.sym} 90 -10 0 0 {name=l3 lab=shift0}
C {sky130_stdcells/dfxtp_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -10 0 0 {name=l4 lab=clk}
C {lab_pin.sym} 210 10 0 0 {name=l5 lab=shift0}
C {lab_pin.sym} 390 -10 0 0 {name=l6 lab=shift1}
C {sky130_stdcells/dfxtp_1.sym} 600 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -10 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 510 10 0 0 {name=l8 lab=shift1}
C {lab_pin.sym} 690 -10 0 0 {name=l9 lab=shift2}
C {sky130_stdcells/dfxtp_1.sym} 900 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 -10 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 810 10 0 0 {name=l11 lab=shift2}
C {lab_pin.sym} 990 -10 0 0 {name=l12 lab=shift3}
C {sky130_stdcells/dfxtp_1.sym} 0 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 290 0 0 {name=l13 lab=clk}
C {lab_pin.sym} -90 310 0 0 {name=l14 lab=ld}
C {lab_pin.sym} 90 290 0 0 {name=l15 lab=load}
C {sky130_stdcells/edfxtp_1.sym} 0 600 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 580 0 0 {name=l16 lab=clk}
C {lab_pin.sym} -90 600 0 0 {name=l17 lab=shift3}
C {lab_pin.sym} -90 620 0 0 {name=l18 lab=load}
C {lab_pin.sym} 90 580 0 0 {name=l19 lab=q0}
C {sky130_stdcells/edfxtp_1.sym} 300 600 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 580 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 210 600 0 0 {name=l21 lab=shift2}
C {lab_pin.sym} 210 620 0 0 {name=l22 lab=load}
C {lab_pin.sym} 390 580 0 0 {name=l23 lab=q1}
C {sky130_stdcells/edfxtp_1.sym} 600 600 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 580 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 510 600 0 0 {name=l25 lab=shift1}
C {lab_pin.sym} 510 620 0 0 {name=l26 lab=load}
C {lab_pin.sym} 690 580 0 0 {name=l27 lab=q2}
C {sky130_stdcells/edfxtp_1.sym} 900 600 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 580 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 810 600 0 0 {name=l29 lab=shift0}
C {lab_pin.sym} 810 620 0 0 {name=l30 lab=load}
C {lab_pin.sym} 990 580 0 0 {name=l31 lab=q3}
C {capa.sym} 1300 0 0 0 {name=Cw1 value=9f m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 1300 30 0 0 {name=l33 lab=vss}
C {capa.sym} 1300 300 0 0 {name=Cw2 value=6f m=1}
C {lab_pin.sym} 1300 270 0 0 {name=l34 lab=load}
C {lab_pin.sym} 1300 330 0 0 {name=l35 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cw3 value=15f m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l36 lab=q0}
C {lab_pin.sym} 1300 630 0 0 {name=l37 lab=vss}
C {capa.sym} 1500 600 0 0 {name=Cw4 value=15f m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 1500 630 0 0 {name=l39 lab=vss}
C {capa.sym} 1700 600 0 0 {name=Cw5 value=15f m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l40 lab=q2}
C {lab_pin.sym} 1700 630 0 0 {name=l41 lab=vss}
C {capa.sym} 1900 600 0 0 {name=Cw6 value=15f m=1}
C {lab_pin.sym} 1900 570 0 0 {name=l42 lab=q3}
C {lab_pin.sym} 1900 630 0 0 {name=l43 lab=vss}
