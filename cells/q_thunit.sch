v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -200 -20 0 0 {name=p5 lab=D}
C {iopin.sym} -200 0 0 0 {name=p6 lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=BOT}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VREFN}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CTH model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=S}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=BOT}
T {a few kohm is plenty for 5.9 fF} 60 -70 0 0 0.2 0.2 {}
T {summation unit, Cff / 17: every summation capacitor is built of copies of it; 3.7 um2 is above the kit's 1.3 um2 minimum} 230 -10 0 0 0.2 0.2 {}
T {Both references are inside the gate swing, so neither device conducts when it should be off.} -200 140 0 0 0.2 0.2 {}
