v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4.sch   divide-by-4 and load enable for the deserialisers} -600 -400 0 0 0.4 0.4 {}
T {The Johnson counter needs no reset because all four states lie on its loop} -600 -320 0 0 0.25 0.25 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {opin.sym} -600 40 0 0 {name=p2 lab=clk_div}
C {opin.sym} -600 80 0 0 {name=p3 lab=ld}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=count1_b}
C {lab_pin.sym} 90 -10 0 1 {name=l3 lab=count0}
T {count0, feeds three gate inputs only} -80 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 190 0 0 {name=l4 lab=clk}
C {lab_pin.sym} -90 210 0 0 {name=l5 lab=count0}
C {lab_pin.sym} 90 190 0 1 {name=l6 lab=count1}
C {lab_pin.sym} 90 210 0 1 {name=l7 lab=count1_b}
T {count1, Q_N closes the Johnson loop without an inverter} -80 250 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 0 0 0 {name=l8 lab=count0}
C {lab_pin.sym} 840 0 0 1 {name=l9 lab=clk_div}
T {balanced edges keep 50% duty into 20 fF} 720 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 180 0 0 {name=l10 lab=count0}
C {lab_pin.sym} 740 220 0 0 {name=l11 lab=count1}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=ld_next}
T {decodes state 00, the cycle before count0 rises} 720 250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_4.sym} 800 400 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 390 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 710 410 0 0 {name=l14 lab=ld_next}
C {lab_pin.sym} 890 390 0 1 {name=l15 lab=ld}
T {ld straight from a flop output into 200 um, fastest launch for the clk_o crossing} 720 450 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 value=15f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l16 lab=clk_div}
C {lab_pin.sym} 1600 30 0 0 {name=l17 lab=vss}
T {100 um to the logic} 1520 50 0 0 0.2 0.2 {}
C {capa.sym} 1600 200 0 0 {name=Cw2 value=30f m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l18 lab=ld}
C {lab_pin.sym} 1600 230 0 0 {name=l19 lab=vss}
T {200 um to both halves} 1520 250 0 0 0.2 0.2 {}
