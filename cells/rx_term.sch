v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch   pad termination and input protection} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=rxp}
C {iopin.sym} -600 40 0 0 {name=p2 lab=rxn}
C {opin.sym} -600 80 0 0 {name=p3 lab=inp}
C {opin.sym} -600 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1 W=5 L=5.13 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rxp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {L=5.13: measured 50 ohm leg} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=R2 W=5 L=5.13 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=rxn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vcm}
T {L=5.13: measured 50 ohm leg} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 400 0 0 {name=R3 W=2 L=1.21 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=rxp}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=inp}
T {30 ohm secondary protection} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 600 0 0 {name=R4 W=2 L=1.21 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=rxn}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=inn}
T {30 ohm secondary protection} -80 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rxp}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {ESD, 40 um2 junction: 36 fF at 1.2 V} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 200 0 0 {name=D2 model=diode_pw2nd_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l11 lab=rxn}
C {lab_pin.sym} 800 230 0 0 {name=l12 lab=vss}
T {ESD, 40 um2 junction: 36 fF at 1.2 V} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 400 0 0 {name=D3 model=diode_pd2nw_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l14 lab=rxp}
T {ESD, 40 um2 junction: 26 fF at 0.6 V} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 600 0 0 {name=D4 model=diode_pd2nw_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l16 lab=rxn}
T {ESD, 40 um2 junction: 26 fF at 0.6 V} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=rxp}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=vss}
T {bond pad, 138 fF of the 200 fF} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C2 model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l19 lab=rxn}
C {lab_pin.sym} 1600 230 0 0 {name=l20 lab=vss}
T {bond pad, 138 fF of the 200 fF} 1520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 1600 430 0 0 {name=l22 lab=vss}
T {1.8 pF centre tap bypass} 1520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 0 0 0 {name=R5 L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=vcm}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vss}
T {one unit up, two down: vcm = 2/3 vdd, 3 uA} 2320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 200 0 0 {name=R6 L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 2400 230 0 0 {name=l27 lab=vmid}
C {lab_pin.sym} 2380 200 0 0 {name=l28 lab=vss}
T {equal units track} 2320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 400 0 0 {name=R7 L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 0 {name=l29 lab=vmid}
C {lab_pin.sym} 2400 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2380 400 0 0 {name=l31 lab=vss}
T {equal units track} 2320 450 0 0 0.2 0.2 {}
C {capa.sym} 3200 0 0 0 {name=Cw1 value=7.5f m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l32 lab=inp}
C {lab_pin.sym} 3200 30 0 0 {name=l33 lab=vss}
T {50 um to the CTLE gates} 3120 50 0 0 0.2 0.2 {}
C {capa.sym} 3200 200 0 0 {name=Cw2 value=7.5f m=1}
C {lab_pin.sym} 3200 170 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 3200 230 0 0 {name=l35 lab=vss}
T {50 um to the CTLE gates} 3120 250 0 0 0.2 0.2 {}
