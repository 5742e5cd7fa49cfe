v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1000 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -1000 -360 0 0 {name=p3 lab=IOS}
C {ipin.sym} -1000 -340 0 0 {name=p4 lab=TRK}
C {ipin.sym} -1000 -320 0 0 {name=p5 lab=LCK}
C {ipin.sym} -1000 -300 0 0 {name=p6 lab=FFSEL}
C {ipin.sym} -1000 -280 0 0 {name=p7 lab=THR0}
C {ipin.sym} -1000 -260 0 0 {name=p8 lab=THR1}
C {ipin.sym} -1000 -240 0 0 {name=p9 lab=THR2}
C {ipin.sym} -1000 -220 0 0 {name=p10 lab=THR3}
C {ipin.sym} -1000 -200 0 0 {name=p11 lab=THR4}
C {ipin.sym} -1000 -180 0 0 {name=p12 lab=THR5}
C {ipin.sym} -1000 -160 0 0 {name=p13 lab=THR6}
C {ipin.sym} -1000 -140 0 0 {name=p14 lab=THR7}
C {ipin.sym} -1000 -120 0 0 {name=p15 lab=THR8}
C {ipin.sym} -1000 -100 0 0 {name=p16 lab=THR9}
C {ipin.sym} -1000 -80 0 0 {name=p17 lab=THR10}
C {ipin.sym} -1000 -60 0 0 {name=p18 lab=THR11}
C {ipin.sym} -1000 -40 0 0 {name=p19 lab=THR12}
C {ipin.sym} -1000 -20 0 0 {name=p20 lab=THR13}
C {ipin.sym} -1000 0 0 0 {name=p21 lab=THR14}
C {ipin.sym} -1000 20 0 0 {name=p22 lab=THR15}
C {opin.sym} -900 -400 0 0 {name=p23 lab=IOSS}
C {opin.sym} -900 -380 0 0 {name=p24 lab=IOS1}
C {opin.sym} -900 -360 0 0 {name=p25 lab=IOS1B}
C {opin.sym} -900 -340 0 0 {name=p26 lab=IOS2}
C {opin.sym} -900 -320 0 0 {name=p27 lab=IOS2B}
C {opin.sym} -900 -300 0 0 {name=p28 lab=APPLY}
C {opin.sym} -900 -280 0 0 {name=p29 lab=APPLYB}
C {opin.sym} -900 -260 0 0 {name=p30 lab=TRKE}
C {opin.sym} -900 -240 0 0 {name=p31 lab=TRKEB}
C {opin.sym} -900 -220 0 0 {name=p32 lab=SUM0}
C {opin.sym} -900 -200 0 0 {name=p33 lab=SUM1}
C {opin.sym} -900 -180 0 0 {name=p34 lab=CA0}
C {opin.sym} -900 -160 0 0 {name=p35 lab=CA0B}
C {opin.sym} -900 -140 0 0 {name=p36 lab=CA1}
C {opin.sym} -900 -120 0 0 {name=p37 lab=CA1B}
C {opin.sym} -900 -100 0 0 {name=p38 lab=RST}
C {opin.sym} -900 -80 0 0 {name=p39 lab=RSTB}
C {opin.sym} -900 -60 0 0 {name=p40 lab=LCKI}
C {opin.sym} -900 -40 0 0 {name=p41 lab=DP0}
C {opin.sym} -900 -20 0 0 {name=p42 lab=DP1}
C {opin.sym} -900 0 0 0 {name=p43 lab=DP2}
C {opin.sym} -900 20 0 0 {name=p44 lab=DP3}
C {opin.sym} -900 40 0 0 {name=p45 lab=DP4}
C {opin.sym} -900 60 0 0 {name=p46 lab=DP5}
C {opin.sym} -900 80 0 0 {name=p47 lab=DP6}
C {opin.sym} -900 100 0 0 {name=p48 lab=DP7}
C {opin.sym} -900 120 0 0 {name=p49 lab=DP8}
C {opin.sym} -900 140 0 0 {name=p50 lab=DP9}
C {opin.sym} -900 160 0 0 {name=p51 lab=DP10}
C {opin.sym} -900 180 0 0 {name=p52 lab=DP11}
C {opin.sym} -900 200 0 0 {name=p53 lab=DP12}
C {opin.sym} -900 220 0 0 {name=p54 lab=DP13}
C {opin.sym} -900 240 0 0 {name=p55 lab=DP14}
C {opin.sym} -900 260 0 0 {name=p56 lab=DP15}
C {opin.sym} -900 280 0 0 {name=p57 lab=DN0}
C {opin.sym} -900 300 0 0 {name=p58 lab=DN1}
C {opin.sym} -900 320 0 0 {name=p59 lab=DN2}
C {opin.sym} -900 340 0 0 {name=p60 lab=DN3}
C {opin.sym} -900 360 0 0 {name=p61 lab=DN4}
C {opin.sym} -900 380 0 0 {name=p62 lab=DN5}
C {opin.sym} -900 400 0 0 {name=p63 lab=DN6}
C {opin.sym} -900 420 0 0 {name=p64 lab=DN7}
C {opin.sym} -900 440 0 0 {name=p65 lab=DN8}
C {opin.sym} -900 460 0 0 {name=p66 lab=DN9}
C {opin.sym} -900 480 0 0 {name=p67 lab=DN10}
C {opin.sym} -900 500 0 0 {name=p68 lab=DN11}
C {opin.sym} -900 520 0 0 {name=p69 lab=DN12}
C {opin.sym} -900 540 0 0 {name=p70 lab=DN13}
C {opin.sym} -900 560 0 0 {name=p71 lab=DN14}
C {opin.sym} -900 580 0 0 {name=p72 lab=DN15}
T {sequencing} -600 -500 0 0 0.3 0.3 {}
C {q_ctrl.sym} -600 -300 0 0 {name=XC}
C {lab_pin.sym} -600 -380 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -600 60 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} -680 -340 0 0 {name=l3 lab=IOS}
C {lab_pin.sym} -680 -320 0 0 {name=l4 lab=TRK}
C {lab_pin.sym} -680 -300 0 0 {name=l5 lab=LCK}
C {lab_pin.sym} -680 -280 0 0 {name=l6 lab=FFSEL}
C {lab_pin.sym} -520 -340 0 0 {name=l7 lab=IOSS}
C {lab_pin.sym} -520 -320 0 0 {name=l8 lab=IOS1}
C {lab_pin.sym} -520 -300 0 0 {name=l9 lab=IOS1B}
C {lab_pin.sym} -520 -280 0 0 {name=l10 lab=IOS2}
C {lab_pin.sym} -520 -260 0 0 {name=l11 lab=IOS2B}
C {lab_pin.sym} -520 -240 0 0 {name=l12 lab=APPLY}
C {lab_pin.sym} -520 -220 0 0 {name=l13 lab=APPLYB}
C {lab_pin.sym} -520 -200 0 0 {name=l14 lab=TRKE}
C {lab_pin.sym} -520 -180 0 0 {name=l15 lab=TRKEB}
C {lab_pin.sym} -520 -160 0 0 {name=l16 lab=SUM0}
C {lab_pin.sym} -520 -140 0 0 {name=l17 lab=SUM1}
C {lab_pin.sym} -520 -120 0 0 {name=l18 lab=CA0}
C {lab_pin.sym} -520 -100 0 0 {name=l19 lab=CA0B}
C {lab_pin.sym} -520 -80 0 0 {name=l20 lab=CA1}
C {lab_pin.sym} -520 -60 0 0 {name=l21 lab=CA1B}
C {lab_pin.sym} -520 -40 0 0 {name=l22 lab=RST}
C {lab_pin.sym} -520 -20 0 0 {name=l23 lab=RSTB}
C {lab_pin.sym} -520 0 0 0 {name=l24 lab=LCKI}
C {lab_pin.sym} -520 20 0 0 {name=l200 lab=THE}
C {lab_pin.sym} -520 40 0 0 {name=l201 lab=THEB}
T {threshold drive: THR0 to THR7 read high and THR8 to THR15 low until THE rises} -600 100 0 0 0.3 0.3 {}
C {q_thlo.sym} -700 220 0 0 {name=XG0}
C {lab_pin.sym} -700 180 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} -700 260 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} -740 210 0 0 {name=l27 lab=THR0}
C {lab_pin.sym} -740 230 0 0 {name=l28 lab=THEB}
C {lab_pin.sym} -660 210 0 0 {name=l29 lab=DP0}
C {lab_pin.sym} -660 230 0 0 {name=l30 lab=DN0}
C {q_thlo.sym} -550 220 0 0 {name=XG1}
C {lab_pin.sym} -550 180 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} -550 260 0 0 {name=l32 lab=VSSA}
C {lab_pin.sym} -590 210 0 0 {name=l33 lab=THR1}
C {lab_pin.sym} -590 230 0 0 {name=l34 lab=THEB}
C {lab_pin.sym} -510 210 0 0 {name=l35 lab=DP1}
C {lab_pin.sym} -510 230 0 0 {name=l36 lab=DN1}
C {q_thlo.sym} -400 220 0 0 {name=XG2}
C {lab_pin.sym} -400 180 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} -400 260 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} -440 210 0 0 {name=l39 lab=THR2}
C {lab_pin.sym} -440 230 0 0 {name=l40 lab=THEB}
C {lab_pin.sym} -360 210 0 0 {name=l41 lab=DP2}
C {lab_pin.sym} -360 230 0 0 {name=l42 lab=DN2}
C {q_thlo.sym} -250 220 0 0 {name=XG3}
C {lab_pin.sym} -250 180 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} -250 260 0 0 {name=l44 lab=VSSA}
C {lab_pin.sym} -290 210 0 0 {name=l45 lab=THR3}
C {lab_pin.sym} -290 230 0 0 {name=l46 lab=THEB}
C {lab_pin.sym} -210 210 0 0 {name=l47 lab=DP3}
C {lab_pin.sym} -210 230 0 0 {name=l48 lab=DN3}
C {q_thlo.sym} -100 220 0 0 {name=XG4}
C {lab_pin.sym} -100 180 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} -100 260 0 0 {name=l50 lab=VSSA}
C {lab_pin.sym} -140 210 0 0 {name=l51 lab=THR4}
C {lab_pin.sym} -140 230 0 0 {name=l52 lab=THEB}
C {lab_pin.sym} -60 210 0 0 {name=l53 lab=DP4}
C {lab_pin.sym} -60 230 0 0 {name=l54 lab=DN4}
C {q_thlo.sym} 50 220 0 0 {name=XG5}
C {lab_pin.sym} 50 180 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 50 260 0 0 {name=l56 lab=VSSA}
C {lab_pin.sym} 10 210 0 0 {name=l57 lab=THR5}
C {lab_pin.sym} 10 230 0 0 {name=l58 lab=THEB}
C {lab_pin.sym} 90 210 0 0 {name=l59 lab=DP5}
C {lab_pin.sym} 90 230 0 0 {name=l60 lab=DN5}
C {q_thlo.sym} 200 220 0 0 {name=XG6}
C {lab_pin.sym} 200 180 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 200 260 0 0 {name=l62 lab=VSSA}
C {lab_pin.sym} 160 210 0 0 {name=l63 lab=THR6}
C {lab_pin.sym} 160 230 0 0 {name=l64 lab=THEB}
C {lab_pin.sym} 240 210 0 0 {name=l65 lab=DP6}
C {lab_pin.sym} 240 230 0 0 {name=l66 lab=DN6}
C {q_thlo.sym} 350 220 0 0 {name=XG7}
C {lab_pin.sym} 350 180 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 350 260 0 0 {name=l68 lab=VSSA}
C {lab_pin.sym} 310 210 0 0 {name=l69 lab=THR7}
C {lab_pin.sym} 310 230 0 0 {name=l70 lab=THEB}
C {lab_pin.sym} 390 210 0 0 {name=l71 lab=DP7}
C {lab_pin.sym} 390 230 0 0 {name=l72 lab=DN7}
C {q_thhi.sym} -700 370 0 0 {name=XG8}
C {lab_pin.sym} -700 330 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} -700 410 0 0 {name=l74 lab=VSSA}
C {lab_pin.sym} -740 360 0 0 {name=l75 lab=THR8}
C {lab_pin.sym} -740 380 0 0 {name=l76 lab=THE}
C {lab_pin.sym} -660 360 0 0 {name=l77 lab=DP8}
C {lab_pin.sym} -660 380 0 0 {name=l78 lab=DN8}
C {q_thhi.sym} -550 370 0 0 {name=XG9}
C {lab_pin.sym} -550 330 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} -550 410 0 0 {name=l80 lab=VSSA}
C {lab_pin.sym} -590 360 0 0 {name=l81 lab=THR9}
C {lab_pin.sym} -590 380 0 0 {name=l82 lab=THE}
C {lab_pin.sym} -510 360 0 0 {name=l83 lab=DP9}
C {lab_pin.sym} -510 380 0 0 {name=l84 lab=DN9}
C {q_thhi.sym} -400 370 0 0 {name=XG10}
C {lab_pin.sym} -400 330 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} -400 410 0 0 {name=l86 lab=VSSA}
C {lab_pin.sym} -440 360 0 0 {name=l87 lab=THR10}
C {lab_pin.sym} -440 380 0 0 {name=l88 lab=THE}
C {lab_pin.sym} -360 360 0 0 {name=l89 lab=DP10}
C {lab_pin.sym} -360 380 0 0 {name=l90 lab=DN10}
C {q_thhi.sym} -250 370 0 0 {name=XG11}
C {lab_pin.sym} -250 330 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} -250 410 0 0 {name=l92 lab=VSSA}
C {lab_pin.sym} -290 360 0 0 {name=l93 lab=THR11}
C {lab_pin.sym} -290 380 0 0 {name=l94 lab=THE}
C {lab_pin.sym} -210 360 0 0 {name=l95 lab=DP11}
C {lab_pin.sym} -210 380 0 0 {name=l96 lab=DN11}
C {q_thhi.sym} -100 370 0 0 {name=XG12}
C {lab_pin.sym} -100 330 0 0 {name=l97 lab=VDDA}
C {lab_pin.sym} -100 410 0 0 {name=l98 lab=VSSA}
C {lab_pin.sym} -140 360 0 0 {name=l99 lab=THR12}
C {lab_pin.sym} -140 380 0 0 {name=l100 lab=THE}
C {lab_pin.sym} -60 360 0 0 {name=l101 lab=DP12}
C {lab_pin.sym} -60 380 0 0 {name=l102 lab=DN12}
C {q_thhi.sym} 50 370 0 0 {name=XG13}
C {lab_pin.sym} 50 330 0 0 {name=l103 lab=VDDA}
C {lab_pin.sym} 50 410 0 0 {name=l104 lab=VSSA}
C {lab_pin.sym} 10 360 0 0 {name=l105 lab=THR13}
C {lab_pin.sym} 10 380 0 0 {name=l106 lab=THE}
C {lab_pin.sym} 90 360 0 0 {name=l107 lab=DP13}
C {lab_pin.sym} 90 380 0 0 {name=l108 lab=DN13}
C {q_thhi.sym} 200 370 0 0 {name=XG14}
C {lab_pin.sym} 200 330 0 0 {name=l109 lab=VDDA}
C {lab_pin.sym} 200 410 0 0 {name=l110 lab=VSSA}
C {lab_pin.sym} 160 360 0 0 {name=l111 lab=THR14}
C {lab_pin.sym} 160 380 0 0 {name=l112 lab=THE}
C {lab_pin.sym} 240 360 0 0 {name=l113 lab=DP14}
C {lab_pin.sym} 240 380 0 0 {name=l114 lab=DN14}
C {q_thhi.sym} 350 370 0 0 {name=XG15}
C {lab_pin.sym} 350 330 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 350 410 0 0 {name=l116 lab=VSSA}
C {lab_pin.sym} 310 360 0 0 {name=l117 lab=THR15}
C {lab_pin.sym} 310 380 0 0 {name=l118 lab=THE}
C {lab_pin.sym} 390 360 0 0 {name=l119 lab=DP15}
C {lab_pin.sym} 390 380 0 0 {name=l120 lab=DN15}
