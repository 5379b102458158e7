v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch   pad termination and input protection} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -180 -270 0 0 {name=p1 lab=rxp}
C {iopin.sym} -180 -240 0 0 {name=p2 lab=rxn}
C {opin.sym} -180 -210 0 0 {name=p3 lab=inp}
C {opin.sym} -180 -180 0 0 {name=p4 lab=inn}
C {iopin.sym} -180 -150 0 0 {name=p5 lab=vcm}
C {iopin.sym} -180 -120 0 0 {name=p6 lab=vdd}
C {iopin.sym} -180 -90 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1 W=5 L=5.13 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rxp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {L=5.13: measured 50 ohm leg} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=R2 W=5 L=5.13 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=rxn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vcm}
T {L=5.13: measured 50 ohm leg} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 400 0 0 0 {name=R3 W=2 L=1.21 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=rxp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=inp}
T {30 ohm secondary protection} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 400 200 0 0 {name=R4 W=2 L=1.21 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l7 lab=rxn}
C {lab_pin.sym} 400 230 0 0 {name=l8 lab=inn}
T {30 ohm secondary protection} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rxp}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {ESD, 40 um2 junction: 36 fF at 1.2 V} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 200 0 0 {name=D2 model=diode_pw2nd_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l11 lab=rxn}
C {lab_pin.sym} 800 230 0 0 {name=l12 lab=vss}
T {ESD, 40 um2 junction: 36 fF at 1.2 V} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 0 0 0 {name=D3 model=diode_pd2nw_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=rxp}
T {ESD, 40 um2 junction: 26 fF at 0.6 V} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 200 0 0 {name=D4 model=diode_pd2nw_05v5_esd area=26 perim=28 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1200 230 0 0 {name=l16 lab=rxn}
T {ESD, 40 um2 junction: 26 fF at 0.6 V} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=rxp}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=vss}
T {bond pad, 138 fF of the 200 fF} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C2 model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l19 lab=rxn}
C {lab_pin.sym} 1600 230 0 0 {name=l20 lab=vss}
T {bond pad, 138 fF of the 200 fF} 1640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 0 530 0 0 {name=l22 lab=vss}
T {1.8 pF centre tap bypass} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 500 0 0 {name=R5 model=res_xhigh_po_0p35 L=27 spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 530 0 0 {name=l24 lab=vcm}
C {lab_pin.sym} 380 500 0 0 {name=l25 lab=vss}
T {one unit up, two down: vcm = 2/3 vdd, 3 uA} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 700 0 0 {name=R6 model=res_xhigh_po_0p35 L=27 spiceprefix=X mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 400 730 0 0 {name=l27 lab=vmid}
C {lab_pin.sym} 380 700 0 0 {name=l28 lab=vss}
T {equal units track} 440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 900 0 0 {name=R7 model=res_xhigh_po_0p35 L=27 spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l29 lab=vmid}
C {lab_pin.sym} 400 930 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l31 lab=vss}
T {equal units track} 440 890 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=Cw1 value=7.5f m=1}
C {lab_pin.sym} 800 470 0 0 {name=l32 lab=inp}
C {lab_pin.sym} 800 530 0 0 {name=l33 lab=vss}
T {50 um to the CTLE gates} 840 490 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=Cw2 value=7.5f m=1}
C {lab_pin.sym} 800 670 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 800 730 0 0 {name=l35 lab=vss}
T {50 um to the CTLE gates} 840 690 0 0 0.2 0.2 {}
