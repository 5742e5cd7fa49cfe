v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=A}
C {opin.sym} -140 -60 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=2.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 180 -60 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2 l=2.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=VSSA}
T {The reset pulse after each decision and after APPLY rises, in one pair of long-channel inverters: 2.8 ns rising and 3.2 ns falling at tt, 1.9 to 4.6 ns across corners, a little over the four short pairs it replaces (2.6 to 2.7 ns at tt, 1.8 to 4.0 ns). One slow pair switches two nodes where four pairs switched eight, which takes about an eighth off each whole-circuit frame. The NMOS is longer than the PMOS so that the rise is not the shorter edge.} 0 130 0 0 0.2 0.2 {}
