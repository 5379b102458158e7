v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4.sch   divide-by-4 and load enable for the deserialisers} -300 -400 0 0 0.4 0.4 {}
T {The Johnson counter needs no reset because all four states lie on its loop} -300 -360 0 0 0.2 0.2 {}
T {dfxtp_1: count0, feeds three gate inputs only} -90 30 0 0 0.2 0.2 {}
T {dfxbp_1: count1, Q_N closes the Johnson loop without an inverter} 210 30 0 0 0.2 0.2 {}
T {clkbuf_2: balanced edges keep 50% duty into 20 fF} -90 180 0 0 0.2 0.2 {}
T {nor2_1: decodes state 00, the cycle before count0 rises} 210 180 0 0 0.2 0.2 {}
T {dfxtp_4: ld straight from a flop output into 200 um, fastest launch for the clk_o crossing} 510 180 0 0 0.2 0.2 {}
T {100 um to the logic} 920 -5 0 0 0.2 0.2 {}
T {200 um to both halves} 920 145 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -270 0 0 {name=p2 lab=clk_div}
C {opin.sym} -300 -240 0 0 {name=p3 lab=ld}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=count1_b}
C {lab_pin.sym} 90 -10 0 0 {name=l3 lab=count0}
C {sky130_stdcells/dfxbp_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -10 0 0 {name=l4 lab=clk}
C {lab_pin.sym} 210 10 0 0 {name=l5 lab=count0}
C {lab_pin.sym} 390 -10 0 0 {name=l6 lab=count1}
C {lab_pin.sym} 390 10 0 0 {name=l7 lab=count1_b}
C {sky130_stdcells/clkbuf_2.sym} 0 150 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 150 0 0 {name=l8 lab=count0}
C {lab_pin.sym} 40 150 0 0 {name=l9 lab=clk_div}
C {sky130_stdcells/nor2_1.sym} 300 150 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 130 0 0 {name=l10 lab=count0}
C {lab_pin.sym} 240 170 0 0 {name=l11 lab=count1}
C {lab_pin.sym} 360 150 0 0 {name=l12 lab=ld_next}
C {sky130_stdcells/dfxtp_4.sym} 600 150 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 140 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 510 160 0 0 {name=l14 lab=ld_next}
C {lab_pin.sym} 690 140 0 0 {name=l15 lab=ld}
C {capa.sym} 900 0 0 0 {name=Cw1 value=15f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l16 lab=clk_div}
C {lab_pin.sym} 900 30 0 0 {name=l17 lab=vss}
C {capa.sym} 900 150 0 0 {name=Cw2 value=30f m=1}
C {lab_pin.sym} 900 120 0 0 {name=l18 lab=ld}
C {lab_pin.sym} 900 180 0 0 {name=l19 lab=vss}
