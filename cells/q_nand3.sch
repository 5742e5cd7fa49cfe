v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=A}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=B}
C {ipin.sym} -200 -20 0 0 {name=p5 lab=C}
C {opin.sym} -140 -60 0 0 {name=p6 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -90 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 140 -60 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 100 -60 0 0 {name=l7 lab=B}
C {lab_pin.sym} 140 -30 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 260 -60 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=C}
C {lab_pin.sym} 260 -30 0 0 {name=l12 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 90 0 0 {name=l16 lab=MID1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l17 lab=MID1}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 180 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 210 0 0 {name=l20 lab=MID2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=MID2}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=C}
C {lab_pin.sym} 20 300 0 0 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=VSSA}
T {stacked NMOS at three times the inverter width} 60 100 0 0 0.2 0.2 {}
T {parallel PMOS as wide as the inverter's} 280 -70 0 0 0.2 0.2 {}
