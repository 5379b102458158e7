v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4.sch   divide-by-4 and the deserialisers' load enables} -300 -400 0 0 0.4 0.4 {}
T {The Johnson counter needs no reset because all four states lie on its loop.
Both outputs are high for two clk periods. clk_div leaves on the rising edge and
enables the even half. ld leaves on the falling edge through the latch x4 and
enables the odd half, whose clock rises at that edge.} -300 -330 0 0 0.22 0.22 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=clk}
C {opin.sym} 460 200 0 0 {name=p2 lab=clk_div}
C {opin.sym} 660 390 0 0 {name=p3 lab=ld}
C {iopin.sym} -300 600 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 640 0 0 {name=p5 lab=vss}
N -300 -60 -250 -60 {lab=clk}
N -250 -60 -90 -60 {lab=clk}
N -90 -60 310 -60 {lab=clk}
N -90 -60 -90 -10 {lab=clk}
N 310 -60 310 -10 {lab=clk}
N -250 -60 -250 410 {lab=clk}
N -250 410 210 410 {lab=clk}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {count0, size 1: three gate loads} -80 40 0 0 0.2 0.2 {}
N 90 -10 150 -10 {lab=count0}
N 150 -10 150 10 {lab=count0}
N 150 10 310 10 {lab=count0}
N 150 10 150 200 {lab=count0}
N 150 200 260 200 {lab=count0}
N 150 200 150 390 {lab=count0}
N 150 390 210 390 {lab=count0}
C {lab_pin.sym} 150 -10 0 1 {name=l1 lab=count0}
C {sky130_stdcells/dfxbp_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {count1, Q_N closes the Johnson loop
without an inverter} 320 40 0 0 0.2 0.2 {}
N 490 -10 530 -10 {lab=count1}
C {lab_pin.sym} 530 -10 0 1 {name=l2 lab=count1}
N 490 10 550 10 {lab=count1_b}
N 550 10 550 100 {lab=count1_b}
N 550 100 -150 100 {lab=count1_b}
N -150 100 -150 10 {lab=count1_b}
N -150 10 -90 10 {lab=count1_b}
C {lab_pin.sym} 550 10 0 1 {name=l3 lab=count1_b}
C {sky130_stdcells/clkbuf_4.sym} 300 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clkbuf_4: balanced edges keep 50% duty, and size 4
moves clk_div within 600 ps at ss cold into 85 fF} 240 240 0 0 0.2 0.2 {}
N 340 200 400 200 {lab=clk_div}
N 400 200 460 200 {lab=clk_div}
C {capa.sym} 400 230 0 0 {name=Cw1 value=15f m=1}
C {lab_pin.sym} 400 260 0 0 {name=l4 lab=vss}
T {100 um to the logic} 420 250 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} 300 400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {passes count0 while clk is low, size 1:
one buffer input. count0 is there before
the falling edge, so held moves on it} 220 440 0 0 0.2 0.2 {}
N 390 390 425 390 {lab=held}
N 425 390 460 390 {lab=held}
C {lab_pin.sym} 425 390 0 1 {name=l5 lab=held}
C {sky130_stdcells/clkbuf_4.sym} 500 390 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clkbuf_4 as for clk_div; with the latch
it keeps ld 200 ps clear of the odd edge at ff} 440 480 0 0 0.2 0.2 {}
N 540 390 600 390 {lab=ld}
N 600 390 660 390 {lab=ld}
C {capa.sym} 600 420 0 0 {name=Cw2 value=15f m=1}
C {lab_pin.sym} 600 450 0 0 {name=l6 lab=vss}
T {100 um toward the odd half} 620 440 0 0 0.2 0.2 {}
