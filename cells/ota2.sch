v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator OTA: OTA1 scaled to about 40 uA} -400 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -400 -540 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -400 -460 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -400 -420 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -400 -380 0 0 {name=p9 lab=PHI1}
C {devices/ipin.sym} -400 -340 0 0 {name=p10 lab=PHI1B}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=PHI2}
C {devices/ipin.sym} -400 -260 0 0 {name=p12 lab=PHI2B}

T {Bias} 0 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MB1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=VSSA}
T {unit sink, long for gds} -40 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MB2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l8 lab=VSSA}
T {one unit} 160 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l12 lab=VDDA}
T {PMOS unit, 5 uA} 360 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MB4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l13 lab=pcas}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l16 lab=VSSA}
T {half unit, cascode bias only} 560 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPC2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l17 lab=py}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l18 lab=pcas}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l19 lab=pcas}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l20 lab=VDDA}
T {cascode replica} 760 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPC1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l22 lab=pcas}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l23 lab=py}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l24 lab=VDDA}
T {triode, sets source headroom} 960 -540 0 0 0.2 0.2 {}

T {Input pair and PMOS sources} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MT l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l28 lab=VDDA}
T {3 units, 15 uA} -40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l31 lab=f1}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l32 lab=VDDA}
T {small, for the 250 fF feedback factor} 160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M2 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l35 lab=f2}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l36 lab=VDDA}
T {matches M1} 360 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP5 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l39 lab=p1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l40 lab=VDDA}
T {one unit, output branch} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP6 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l42 lab=pb}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l43 lab=p2}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l44 lab=VDDA}
T {matches MP5} 760 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l45 lab=p1}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l46 lab=pcas}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l47 lab=OUTN}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l48 lab=VDDA}
T {PMOS cascode} 960 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l49 lab=p2}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l50 lab=pcas}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l51 lab=OUTP}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l52 lab=VDDA}
T {PMOS cascode} 1160 -240 0 0 0.2 0.2 {}

T {NMOS cascodes and their boosters} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l53 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l54 lab=g1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l55 lab=f1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l56 lab=VSSA}
T {one unit of output current} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l58 lab=g2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l59 lab=f2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l60 lab=VSSA}
T {matches MC1} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MG1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l61 lab=g1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l62 lab=f1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l64 lab=VSSA}
T {Vgs sets the fold node} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MG2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l65 lab=g2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l66 lab=f2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l68 lab=VSSA}
T {matches MG1} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MG3 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l70 lab=pb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l71 lab=g1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l72 lab=VDDA}
T {quarter unit} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MG4 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l74 lab=pb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l75 lab=g2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l76 lab=VDDA}
T {quarter unit} 960 60 0 0 0.2 0.2 {}

T {Fold sinks} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l77 lab=f1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l78 lab=IB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l80 lab=VSSA}
T {2 units, fixed} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MS2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l81 lab=f2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l82 lab=IB}
C {devices/lab_pin.sym} 220 330 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 220 300 0 0 {name=l84 lab=VSSA}
T {matches MS1} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MS3 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l85 lab=f1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l86 lab=cmfbg}
C {devices/lab_pin.sym} 420 330 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 420 300 0 0 {name=l88 lab=VSSA}
T {1.5 units under CMFB control} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MS4 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l89 lab=f2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l90 lab=cmfbg}
C {devices/lab_pin.sym} 620 330 0 0 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 620 300 0 0 {name=l92 lab=VSSA}
T {matches MS3} 560 360 0 0 0.2 0.2 {}

T {Compensation and CMFB capacitors} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CM model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l94 lab=OUTN}
T {150 fF, phase-1 margin with the light load} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CC1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l95 lab=OUTP}
C {devices/lab_pin.sym} 200 630 0 0 {name=l96 lab=cmfb}
T {Cc, 50 fF} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CC2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 400 630 0 0 {name=l98 lab=cmfb}
T {Cc, 50 fF} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CS1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l99 lab=a1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l100 lab=b1}
T {Cs, 25 fF} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CS2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l101 lab=a2}
C {devices/lab_pin.sym} 800 630 0 0 {name=l102 lab=b2}
T {Cs, 25 fF} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l103 lab=cmfb}
C {devices/lab_pin.sym} 960 600 0 0 {name=l103g lab=VDDA}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l104 lab=cmfbg}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l104b lab=VSSA}
T {Always on. Splits the control node so that a testbench can open the CM loop.
A poly resistor here, with no current through it, stopped transient runs at trtol 7.} 960 660 0 0 0.2 0.2 {}

T {Cs across outputs and control node in phase 1} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} -20 900 0 0 {name=l106 lab=PHI1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l107 lab=a1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l108 lab=VSSA}
T {gate near VCM} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MSA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} 180 900 0 0 {name=l110 lab=PHI1B}
C {devices/lab_pin.sym} 220 930 0 0 {name=l111 lab=a1}
C {devices/lab_pin.sym} 220 900 0 0 {name=l112 lab=VDDA}
T {gate near VCM} 160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MSA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l113 lab=OUTN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l114 lab=PHI1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l115 lab=a2}
C {devices/lab_pin.sym} 420 900 0 0 {name=l116 lab=VSSA}
T {gate near VCM} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MSA2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l117 lab=OUTN}
C {devices/lab_pin.sym} 580 900 0 0 {name=l118 lab=PHI1B}
C {devices/lab_pin.sym} 620 930 0 0 {name=l119 lab=a2}
C {devices/lab_pin.sym} 620 900 0 0 {name=l120 lab=VDDA}
T {gate near VCM} 560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l121 lab=cmfb}
C {devices/lab_pin.sym} 780 900 0 0 {name=l122 lab=PHI1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l123 lab=b1}
C {devices/lab_pin.sym} 820 900 0 0 {name=l124 lab=VSSA}
T {low-side switch} 760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l125 lab=cmfb}
C {devices/lab_pin.sym} 980 900 0 0 {name=l126 lab=PHI1}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l127 lab=b2}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l128 lab=VSSA}
T {low-side switch} 960 960 0 0 0.2 0.2 {}

T {Cs refreshed to VCM and the bias level in phase 2} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MRA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=VCM}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=PHI2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 lab=a1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=VSSA}
T {gate at VCM} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MRA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l133 lab=VCM}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l134 lab=PHI2B}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l135 lab=a1}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l136 lab=VDDA}
T {gate at VCM} 160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MRA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l137 lab=VCM}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l138 lab=PHI2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l139 lab=a2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l140 lab=VSSA}
T {gate at VCM} 360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MRA2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l141 lab=VCM}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l142 lab=PHI2B}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l143 lab=a2}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l144 lab=VDDA}
T {gate at VCM} 560 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MRB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l145 lab=IB}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l146 lab=PHI2}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l147 lab=b1}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l148 lab=VSSA}
T {low-side switch} 760 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MRB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l149 lab=IB}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l150 lab=PHI2}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l151 lab=b2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l152 lab=VSSA}
T {low-side switch} 960 1260 0 0 0.2 0.2 {}
