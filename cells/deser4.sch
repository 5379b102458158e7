v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser4.sch   1:4 shift register and parallel load} -600 -400 0 0 0.4 0.4 {}
T {ld comes from the clk_e divider, so in the clk_o half x5 has half a period to catch it} -600 -320 0 0 0.25 0.25 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=d}
C {ipin.sym} -600 40 0 0 {name=p2 lab=clk}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ld}
C {opin.sym} -600 120 0 0 {name=p4 lab=q0}
C {opin.sym} -600 160 0 0 {name=p5 lab=q1}
C {opin.sym} -600 200 0 0 {name=p6 lab=q2}
C {opin.sym} -600 240 0 0 {name=p7 lab=q3}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p9 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=d}
C {lab_pin.sym} 90 -10 0 1 {name=l3 lab=shift0}
T {shift stage 0, one D load} -80 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 190 0 0 {name=l4 lab=clk}
C {lab_pin.sym} -90 210 0 0 {name=l5 lab=shift0}
C {lab_pin.sym} 90 190 0 1 {name=l6 lab=shift1}
T {shift stage 1, one D load} -80 250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 390 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -90 410 0 0 {name=l8 lab=shift1}
C {lab_pin.sym} 90 390 0 1 {name=l9 lab=shift2}
T {shift stage 2, one D load} -80 450 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 590 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -90 610 0 0 {name=l11 lab=shift2}
C {lab_pin.sym} 90 590 0 1 {name=l12 lab=shift3}
T {shift stage 3, one D load} -80 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 800 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 790 0 0 {name=l13 lab=clk}
C {lab_pin.sym} -90 810 0 0 {name=l14 lab=ld}
C {lab_pin.sym} 90 790 0 1 {name=l15 lab=load}
T {retimes ld, since a D pin sets up faster than DE} -80 850 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 800 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 -20 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 710 0 0 0 {name=l17 lab=shift3}
C {lab_pin.sym} 710 20 0 0 {name=l18 lab=load}
C {lab_pin.sym} 890 -20 0 1 {name=l19 lab=q0}
T {word bit 0, enable flop holds the word between loads} 720 50 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 800 200 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 180 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 710 200 0 0 {name=l21 lab=shift2}
C {lab_pin.sym} 710 220 0 0 {name=l22 lab=load}
C {lab_pin.sym} 890 180 0 1 {name=l23 lab=q1}
T {word bit 1, enable flop holds the word between loads} 720 250 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 800 400 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 380 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 710 400 0 0 {name=l25 lab=shift1}
C {lab_pin.sym} 710 420 0 0 {name=l26 lab=load}
C {lab_pin.sym} 890 380 0 1 {name=l27 lab=q2}
T {word bit 2, enable flop holds the word between loads} 720 450 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 800 600 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 580 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 710 600 0 0 {name=l29 lab=shift0}
C {lab_pin.sym} 710 620 0 0 {name=l30 lab=load}
C {lab_pin.sym} 890 580 0 1 {name=l31 lab=q3}
T {word bit 3, enable flop holds the word between loads} 720 650 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 value=9f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 1600 30 0 0 {name=l33 lab=vss}
T {clock spine past 9 flops, 60 um} 1520 50 0 0 0.2 0.2 {}
C {capa.sym} 1600 200 0 0 {name=Cw2 value=6f m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l34 lab=load}
C {lab_pin.sym} 1600 230 0 0 {name=l35 lab=vss}
T {40 um to four enables} 1520 250 0 0 0.2 0.2 {}
C {capa.sym} 1600 400 0 0 {name=Cw3 value=15f m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l36 lab=q0}
C {lab_pin.sym} 1600 430 0 0 {name=l37 lab=vss}
T {100 um to the logic} 1520 450 0 0 0.2 0.2 {}
C {capa.sym} 1600 600 0 0 {name=Cw4 value=15f m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 1600 630 0 0 {name=l39 lab=vss}
T {100 um to the logic} 1520 650 0 0 0.2 0.2 {}
C {capa.sym} 1600 800 0 0 {name=Cw5 value=15f m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l40 lab=q2}
C {lab_pin.sym} 1600 830 0 0 {name=l41 lab=vss}
T {100 um to the logic} 1520 850 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=Cw6 value=15f m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l42 lab=q3}
C {lab_pin.sym} 1600 1030 0 0 {name=l43 lab=vss}
T {100 um to the logic} 1520 1050 0 0 0.2 0.2 {}
