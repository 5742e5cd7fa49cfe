v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -100 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -500 -60 0 0 {name=p3 lab=IB}
C {ipin.sym} -500 -20 0 0 {name=p4 lab=INP}
C {ipin.sym} -500 0 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -20 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 0 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 40 0 0 {name=p14 lab=O1P}
C {iopin.sym} -400 60 0 0 {name=p15 lab=O1N}
C {iopin.sym} -400 80 0 0 {name=p16 lab=FB1P}
C {iopin.sym} -400 100 0 0 {name=p17 lab=FB1N}
C {iopin.sym} -400 120 0 0 {name=p18 lab=FB2P}
C {iopin.sym} -400 140 0 0 {name=p19 lab=FB2N}
C {ipin.sym} -500 40 0 0 {name=p8 lab=IOS1}
C {ipin.sym} -500 60 0 0 {name=p9 lab=IOS1B}
C {ipin.sym} -500 80 0 0 {name=p10 lab=IOS2}
C {ipin.sym} -500 100 0 0 {name=p11 lab=IOS2B}
C {ipin.sym} -500 140 0 0 {name=p12 lab=RST}
C {ipin.sym} -500 160 0 0 {name=p13 lab=RSTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 400 0 0 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 430 0 0 {name=l4 lab=VSSA}
T {sinks IB, unit of every tail, long L to match} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MB1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 180 400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 400 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 220 430 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 220 250 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 180 250 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 220 280 0 0 {name=l12 lab=VBP}
T {one IB copied into the PMOS load reference} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CC1P model=cap_cmim w=8.12e-6 l=8.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l13 lab=G1P}
C {lab_pin.sym} -200 30 0 0 {name=l14 lab=INP}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=CC1N model=cap_cmim w=8.12e-6 l=8.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l15 lab=G1N}
C {lab_pin.sym} -100 30 0 0 {name=l16 lab=INN}
T {100 fF, ten times the stage input} -260 50 0 0 0.2 0.2 {}
C {q_pstage.sym} 200 0 0 0 {name=X1}
C {lab_pin.sym} 200 -80 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 200 140 0 0 {name=l18 lab=VSSA}
C {lab_pin.sym} 120 -40 0 0 {name=l19 lab=G1P}
C {lab_pin.sym} 120 -20 0 0 {name=l20 lab=G1N}
C {lab_pin.sym} 120 0 0 0 {name=l21 lab=IOS1}
C {lab_pin.sym} 120 20 0 0 {name=l22 lab=IOS1B}
C {lab_pin.sym} 120 40 0 0 {name=l23 lab=RST}
C {lab_pin.sym} 120 60 0 0 {name=l24 lab=RSTB}
C {lab_pin.sym} 120 80 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 120 100 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 280 -40 0 0 {name=l27 lab=O1P}
C {lab_pin.sym} 280 -20 0 0 {name=l28 lab=O1N}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=FB1P}
C {lab_pin.sym} 280 20 0 0 {name=l30 lab=FB1N}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CC2P model=cap_cmim w=8.12e-6 l=8.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l31 lab=G2P}
C {lab_pin.sym} 400 30 0 0 {name=l32 lab=O1P}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CC2N model=cap_cmim w=8.12e-6 l=8.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l33 lab=G2N}
C {lab_pin.sym} 500 30 0 0 {name=l34 lab=O1N}
T {stores the first stage's output offset} 380 50 0 0 0.2 0.2 {}
C {q_pstage.sym} 700 0 0 0 {name=X2}
C {lab_pin.sym} 700 -80 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 700 140 0 0 {name=l36 lab=VSSA}
C {lab_pin.sym} 620 -40 0 0 {name=l37 lab=G2P}
C {lab_pin.sym} 620 -20 0 0 {name=l38 lab=G2N}
C {lab_pin.sym} 620 0 0 0 {name=l39 lab=IOS2}
C {lab_pin.sym} 620 20 0 0 {name=l40 lab=IOS2B}
C {lab_pin.sym} 620 40 0 0 {name=l41 lab=RST}
C {lab_pin.sym} 620 60 0 0 {name=l42 lab=RSTB}
C {lab_pin.sym} 620 80 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 620 100 0 0 {name=l44 lab=VBP}
C {lab_pin.sym} 780 -40 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 780 -20 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l47 lab=FB2P}
C {lab_pin.sym} 780 20 0 0 {name=l48 lab=FB2N}
T {The storage loops are closed outside, FB1P to O1N and so on, so that a testbench can open them.} -500 200 0 0 0.2 0.2 {}
