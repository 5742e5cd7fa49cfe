v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=IOS}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=TRK}
C {ipin.sym} -400 -60 0 0 {name=p5 lab=LCK}
C {ipin.sym} -400 -40 0 0 {name=p6 lab=FFSEL}
C {opin.sym} -300 -100 0 0 {name=p7 lab=IOSS}
C {opin.sym} -300 -80 0 0 {name=p8 lab=IOS1}
C {opin.sym} -300 -60 0 0 {name=p9 lab=IOS1B}
C {opin.sym} -300 -40 0 0 {name=p10 lab=IOS2}
C {opin.sym} -300 -20 0 0 {name=p11 lab=IOS2B}
C {opin.sym} -300 0 0 0 {name=p12 lab=APPLY}
C {opin.sym} -300 20 0 0 {name=p13 lab=APPLYB}
C {opin.sym} -300 40 0 0 {name=p14 lab=TRKE}
C {opin.sym} -300 60 0 0 {name=p15 lab=TRKEB}
C {opin.sym} -300 80 0 0 {name=p16 lab=SUM0}
C {opin.sym} -300 100 0 0 {name=p17 lab=SUM1}
C {opin.sym} -300 120 0 0 {name=p18 lab=CA0}
C {opin.sym} -300 140 0 0 {name=p19 lab=CA0B}
C {opin.sym} -300 160 0 0 {name=p20 lab=CA1}
C {opin.sym} -300 180 0 0 {name=p21 lab=CA1B}
C {opin.sym} -300 200 0 0 {name=p22 lab=RST}
C {opin.sym} -300 220 0 0 {name=p23 lab=RSTB}
C {opin.sym} -300 240 0 0 {name=p24 lab=LCKI}
C {opin.sym} -300 260 0 0 {name=p25 lab=THE}
C {opin.sym} -300 280 0 0 {name=p26 lab=THEB}
T {offset storage release, input side first} 0 -80 0 0 0.3 0.3 {}
C {q_inv.sym} 0 0 0 0 {name=XI1}
C {lab_pin.sym} 0 -40 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 40 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=IOS}
C {lab_pin.sym} 40 0 0 0 {name=l4 lab=IOSN}
C {q_inv.sym} 200 0 0 0 {name=XI2}
C {lab_pin.sym} 200 -40 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 200 40 0 0 {name=l6 lab=VSSA}
C {lab_pin.sym} 160 0 0 0 {name=l7 lab=IOSN}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=IOSS}
C {q_dly.sym} 400 0 0 0 {name=XD1}
C {lab_pin.sym} 400 -40 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 400 40 0 0 {name=l10 lab=VSSA}
C {lab_pin.sym} 360 0 0 0 {name=l11 lab=IOSS}
C {lab_pin.sym} 440 0 0 0 {name=l12 lab=IOS1}
C {q_inv.sym} 600 0 0 0 {name=XI3}
C {lab_pin.sym} 600 -40 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 600 40 0 0 {name=l14 lab=VSSA}
C {lab_pin.sym} 560 0 0 0 {name=l15 lab=IOS1}
C {lab_pin.sym} 640 0 0 0 {name=l16 lab=IOS1B}
C {q_dly.sym} 800 0 0 0 {name=XD2}
C {lab_pin.sym} 800 -40 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 800 40 0 0 {name=l18 lab=VSSA}
C {lab_pin.sym} 760 0 0 0 {name=l19 lab=IOS1}
C {lab_pin.sym} 840 0 0 0 {name=l20 lab=IOS2}
C {q_inv.sym} 1000 0 0 0 {name=XI4}
C {lab_pin.sym} 1000 -40 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 1000 40 0 0 {name=l22 lab=VSSA}
C {lab_pin.sym} 960 0 0 0 {name=l23 lab=IOS2}
C {lab_pin.sym} 1040 0 0 0 {name=l24 lab=IOS2B}
T {The plates and thresholds move only after the last storage switch has opened and TRK is low, whatever the skew between IOS, TRK and THR.} 0 90 0 0 0.2 0.2 {}
C {q_nor2.sym} 0 200 0 0 {name=XN1}
C {lab_pin.sym} 0 160 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 0 240 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} -40 190 0 0 {name=l27 lab=IOS2}
C {lab_pin.sym} -40 210 0 0 {name=l28 lab=TRK}
C {lab_pin.sym} 40 200 0 0 {name=l29 lab=EN}
C {q_dly.sym} 200 200 0 0 {name=XD3}
C {lab_pin.sym} 200 160 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 200 240 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 160 200 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 240 200 0 0 {name=l33 lab=END}
C {q_nand2.sym} 400 200 0 0 {name=XA1}
C {lab_pin.sym} 400 160 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 400 240 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 360 190 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 360 210 0 0 {name=l37 lab=END}
C {lab_pin.sym} 440 200 0 0 {name=l38 lab=APPLYN}
C {q_invx4.sym} 600 200 0 0 {name=XB1}
C {lab_pin.sym} 600 160 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 600 240 0 0 {name=l40 lab=VSSA}
C {lab_pin.sym} 560 200 0 0 {name=l41 lab=APPLYN}
C {lab_pin.sym} 640 200 0 0 {name=l42 lab=APPLY}
C {q_invx4.sym} 800 200 0 0 {name=XB2}
C {lab_pin.sym} 800 160 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 800 240 0 0 {name=l44 lab=VSSA}
C {lab_pin.sym} 760 200 0 0 {name=l45 lab=APPLY}
C {lab_pin.sym} 840 200 0 0 {name=l46 lab=APPLYB}
T {tracking opens at once, and closes only once APPLY is low} 0 290 0 0 0.2 0.2 {}
C {q_nand2.sym} 0 350 0 0 {name=XA2}
C {lab_pin.sym} 0 310 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 0 390 0 0 {name=l48 lab=VSSA}
C {lab_pin.sym} -40 340 0 0 {name=l49 lab=TRK}
C {lab_pin.sym} -40 360 0 0 {name=l50 lab=APPLYB}
C {lab_pin.sym} 40 350 0 0 {name=l51 lab=TRKN}
C {q_invx4.sym} 200 350 0 0 {name=XB3}
C {lab_pin.sym} 200 310 0 0 {name=l52 lab=VDDA}
C {lab_pin.sym} 200 390 0 0 {name=l53 lab=VSSA}
C {lab_pin.sym} 160 350 0 0 {name=l54 lab=TRKN}
C {lab_pin.sym} 240 350 0 0 {name=l55 lab=TRKE}
C {q_invx4.sym} 400 350 0 0 {name=XB4}
C {lab_pin.sym} 400 310 0 0 {name=l56 lab=VDDA}
C {lab_pin.sym} 400 390 0 0 {name=l57 lab=VSSA}
C {lab_pin.sym} 360 350 0 0 {name=l58 lab=TRKE}
C {lab_pin.sym} 440 350 0 0 {name=l59 lab=TRKEB}
T {FFSEL is latched while APPLY is high, so an early FFSEL edge cannot reach the plate of the capacitor that holds u(n-1).} 0 440 0 0 0.2 0.2 {}
C {q_inv.sym} 0 500 0 0 {name=XI5}
C {lab_pin.sym} 0 460 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 0 540 0 0 {name=l61 lab=VSSA}
C {lab_pin.sym} -40 500 0 0 {name=l62 lab=FFSEL}
C {lab_pin.sym} 40 500 0 0 {name=l63 lab=FFSELB}
C {q_nand2.sym} 200 500 0 0 {name=XA3}
C {lab_pin.sym} 200 460 0 0 {name=l64 lab=VDDA}
C {lab_pin.sym} 200 540 0 0 {name=l65 lab=VSSA}
C {lab_pin.sym} 160 490 0 0 {name=l66 lab=FFSEL}
C {lab_pin.sym} 160 510 0 0 {name=l67 lab=APPLYB}
C {lab_pin.sym} 240 500 0 0 {name=l68 lab=LSET}
C {q_nand2.sym} 200 650 0 0 {name=XA4}
C {lab_pin.sym} 200 610 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 200 690 0 0 {name=l70 lab=VSSA}
C {lab_pin.sym} 160 640 0 0 {name=l71 lab=FFSELB}
C {lab_pin.sym} 160 660 0 0 {name=l72 lab=APPLYB}
C {lab_pin.sym} 240 650 0 0 {name=l73 lab=LRESET}
C {q_nand2.sym} 400 500 0 0 {name=XA5}
C {lab_pin.sym} 400 460 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 400 540 0 0 {name=l75 lab=VSSA}
C {lab_pin.sym} 360 490 0 0 {name=l76 lab=LSET}
C {lab_pin.sym} 360 510 0 0 {name=l77 lab=SUM1}
C {lab_pin.sym} 440 500 0 0 {name=l78 lab=SUM0}
C {q_nand2.sym} 400 650 0 0 {name=XA6}
C {lab_pin.sym} 400 610 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 400 690 0 0 {name=l80 lab=VSSA}
C {lab_pin.sym} 360 640 0 0 {name=l81 lab=LRESET}
C {lab_pin.sym} 360 660 0 0 {name=l82 lab=SUM0}
C {lab_pin.sym} 440 650 0 0 {name=l83 lab=SUM1}
T {bottom plate of the summed feedforward capacitor} 600 440 0 0 0.2 0.2 {}
C {q_nand2.sym} 600 500 0 0 {name=XA7}
C {lab_pin.sym} 600 460 0 0 {name=l84 lab=VDDA}
C {lab_pin.sym} 600 540 0 0 {name=l85 lab=VSSA}
C {lab_pin.sym} 560 490 0 0 {name=l86 lab=APPLY}
C {lab_pin.sym} 560 510 0 0 {name=l87 lab=SUM0}
C {lab_pin.sym} 640 500 0 0 {name=l88 lab=CA0N}
C {q_invx4.sym} 800 500 0 0 {name=XB5}
C {lab_pin.sym} 800 460 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 800 540 0 0 {name=l90 lab=VSSA}
C {lab_pin.sym} 760 500 0 0 {name=l91 lab=CA0N}
C {lab_pin.sym} 840 500 0 0 {name=l92 lab=CA0}
C {q_invx4.sym} 1000 500 0 0 {name=XB6}
C {lab_pin.sym} 1000 460 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 1000 540 0 0 {name=l94 lab=VSSA}
C {lab_pin.sym} 960 500 0 0 {name=l95 lab=CA0}
C {lab_pin.sym} 1040 500 0 0 {name=l96 lab=CA0B}
C {q_nand2.sym} 600 650 0 0 {name=XA8}
C {lab_pin.sym} 600 610 0 0 {name=l97 lab=VDDA}
C {lab_pin.sym} 600 690 0 0 {name=l98 lab=VSSA}
C {lab_pin.sym} 560 640 0 0 {name=l99 lab=APPLY}
C {lab_pin.sym} 560 660 0 0 {name=l100 lab=SUM1}
C {lab_pin.sym} 640 650 0 0 {name=l101 lab=CA1N}
C {q_invx4.sym} 800 650 0 0 {name=XB7}
C {lab_pin.sym} 800 610 0 0 {name=l102 lab=VDDA}
C {lab_pin.sym} 800 690 0 0 {name=l103 lab=VSSA}
C {lab_pin.sym} 760 650 0 0 {name=l104 lab=CA1N}
C {lab_pin.sym} 840 650 0 0 {name=l105 lab=CA1}
C {q_invx4.sym} 1000 650 0 0 {name=XB8}
C {lab_pin.sym} 1000 610 0 0 {name=l106 lab=VDDA}
C {lab_pin.sym} 1000 690 0 0 {name=l107 lab=VSSA}
C {lab_pin.sym} 960 650 0 0 {name=l108 lab=CA1}
C {lab_pin.sym} 1040 650 0 0 {name=l109 lab=CA1B}
T {latch clock, and a reset pulse of about 3 ns after each LCK fall} 0 740 0 0 0.2 0.2 {}
C {q_inv.sym} 0 800 0 0 {name=XI6}
C {lab_pin.sym} 0 760 0 0 {name=l110 lab=VDDA}
C {lab_pin.sym} 0 840 0 0 {name=l111 lab=VSSA}
C {lab_pin.sym} -40 800 0 0 {name=l112 lab=LCK}
C {lab_pin.sym} 40 800 0 0 {name=l113 lab=LCKB}
C {q_invx4.sym} 200 800 0 0 {name=XB9}
C {lab_pin.sym} 200 760 0 0 {name=l114 lab=VDDA}
C {lab_pin.sym} 200 840 0 0 {name=l115 lab=VSSA}
C {lab_pin.sym} 160 800 0 0 {name=l116 lab=LCKB}
C {lab_pin.sym} 240 800 0 0 {name=l117 lab=LCKI}
C {q_dlyl.sym} 0 950 0 0 {name=XD4}
C {lab_pin.sym} 0 910 0 0 {name=l118 lab=VDDA}
C {lab_pin.sym} 0 990 0 0 {name=l119 lab=VSSA}
C {lab_pin.sym} -40 950 0 0 {name=l120 lab=LCK}
C {lab_pin.sym} 40 950 0 0 {name=l121 lab=LCKD}
C {q_nand2.sym} 800 950 0 0 {name=XA9}
C {lab_pin.sym} 800 910 0 0 {name=l134 lab=VDDA}
C {lab_pin.sym} 800 990 0 0 {name=l135 lab=VSSA}
C {lab_pin.sym} 760 940 0 0 {name=l136 lab=LCKB}
C {lab_pin.sym} 760 960 0 0 {name=l137 lab=LCKD}
C {lab_pin.sym} 840 950 0 0 {name=l138 lab=RSTN}
C {q_nand3.sym} 1000 950 0 0 {name=XR1}
C {lab_pin.sym} 1000 910 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 1000 990 0 0 {name=l140 lab=VSSA}
C {lab_pin.sym} 960 940 0 0 {name=l141 lab=RSTN}
C {lab_pin.sym} 960 950 0 0 {name=l147 lab=RSTHN}
C {lab_pin.sym} 960 960 0 0 {name=l148 lab=RSTAN}
C {lab_pin.sym} 1040 950 0 0 {name=l142 lab=RST}
C {q_inv.sym} 1200 950 0 0 {name=XI8}
C {lab_pin.sym} 1200 910 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 1200 990 0 0 {name=l144 lab=VSSA}
C {lab_pin.sym} 1160 950 0 0 {name=l145 lab=RST}
C {lab_pin.sym} 1240 950 0 0 {name=l146 lab=RSTB}
T {decision count, cleared while APPLY is low} 0 1040 0 0 0.3 0.3 {}
T {Each stage is set on another kind of edge than the stage before it, so no pulse can set two stages: LCK fall, LCK rise, LCK fall, then LCK and LCKD both high in step 3.} 0 1070 0 0 0.2 0.2 {}
C {q_nand2.sym} 0 1150 0 0 {name=XS2}
C {lab_pin.sym} 0 1110 0 0 {name=l201 lab=VDDA}
C {lab_pin.sym} 0 1190 0 0 {name=l202 lab=VSSA}
C {lab_pin.sym} -40 1140 0 0 {name=l203 lab=LCK}
C {lab_pin.sym} -40 1160 0 0 {name=l204 lab=COUNT1}
C {lab_pin.sym} 40 1150 0 0 {name=l205 lab=SET2N}
C {q_nand2.sym} 200 1150 0 0 {name=XS3}
C {lab_pin.sym} 200 1110 0 0 {name=l206 lab=VDDA}
C {lab_pin.sym} 200 1190 0 0 {name=l207 lab=VSSA}
C {lab_pin.sym} 160 1140 0 0 {name=l208 lab=RST}
C {lab_pin.sym} 160 1160 0 0 {name=l209 lab=COUNT2}
C {lab_pin.sym} 240 1150 0 0 {name=l210 lab=SET3N}
C {q_nand3.sym} 400 1150 0 0 {name=XS4}
C {lab_pin.sym} 400 1110 0 0 {name=l211 lab=VDDA}
C {lab_pin.sym} 400 1190 0 0 {name=l212 lab=VSSA}
C {lab_pin.sym} 360 1140 0 0 {name=l213 lab=LCK}
C {lab_pin.sym} 360 1150 0 0 {name=l214 lab=LCKD}
C {lab_pin.sym} 360 1160 0 0 {name=l215 lab=COUNT3}
C {lab_pin.sym} 440 1150 0 0 {name=l216 lab=SET4N}
C {q_nand2.sym} 0 1300 0 0 {name=XL1S}
C {lab_pin.sym} 0 1260 0 0 {name=l217 lab=VDDA}
C {lab_pin.sym} 0 1340 0 0 {name=l218 lab=VSSA}
C {lab_pin.sym} -40 1290 0 0 {name=l219 lab=RSTN}
C {lab_pin.sym} -40 1310 0 0 {name=l220 lab=COUNT1B}
C {lab_pin.sym} 40 1300 0 0 {name=l221 lab=COUNT1}
C {q_nand2.sym} 0 1450 0 0 {name=XL1R}
C {lab_pin.sym} 0 1410 0 0 {name=l222 lab=VDDA}
C {lab_pin.sym} 0 1490 0 0 {name=l223 lab=VSSA}
C {lab_pin.sym} -40 1440 0 0 {name=l224 lab=APPLY}
C {lab_pin.sym} -40 1460 0 0 {name=l225 lab=COUNT1}
C {lab_pin.sym} 40 1450 0 0 {name=l226 lab=COUNT1B}
C {q_nand2.sym} 200 1300 0 0 {name=XL2S}
C {lab_pin.sym} 200 1260 0 0 {name=l227 lab=VDDA}
C {lab_pin.sym} 200 1340 0 0 {name=l228 lab=VSSA}
C {lab_pin.sym} 160 1290 0 0 {name=l229 lab=SET2N}
C {lab_pin.sym} 160 1310 0 0 {name=l230 lab=COUNT2B}
C {lab_pin.sym} 240 1300 0 0 {name=l231 lab=COUNT2}
C {q_nand2.sym} 200 1450 0 0 {name=XL2R}
C {lab_pin.sym} 200 1410 0 0 {name=l232 lab=VDDA}
C {lab_pin.sym} 200 1490 0 0 {name=l233 lab=VSSA}
C {lab_pin.sym} 160 1440 0 0 {name=l234 lab=APPLY}
C {lab_pin.sym} 160 1460 0 0 {name=l235 lab=COUNT2}
C {lab_pin.sym} 240 1450 0 0 {name=l236 lab=COUNT2B}
C {q_nand2.sym} 400 1300 0 0 {name=XL3S}
C {lab_pin.sym} 400 1260 0 0 {name=l237 lab=VDDA}
C {lab_pin.sym} 400 1340 0 0 {name=l238 lab=VSSA}
C {lab_pin.sym} 360 1290 0 0 {name=l239 lab=SET3N}
C {lab_pin.sym} 360 1310 0 0 {name=l240 lab=COUNT3B}
C {lab_pin.sym} 440 1300 0 0 {name=l241 lab=COUNT3}
C {q_nand2.sym} 400 1450 0 0 {name=XL3R}
C {lab_pin.sym} 400 1410 0 0 {name=l242 lab=VDDA}
C {lab_pin.sym} 400 1490 0 0 {name=l243 lab=VSSA}
C {lab_pin.sym} 360 1440 0 0 {name=l244 lab=APPLY}
C {lab_pin.sym} 360 1460 0 0 {name=l245 lab=COUNT3}
C {lab_pin.sym} 440 1450 0 0 {name=l246 lab=COUNT3B}
C {q_nand2.sym} 600 1300 0 0 {name=XL4S}
C {lab_pin.sym} 600 1260 0 0 {name=l247 lab=VDDA}
C {lab_pin.sym} 600 1340 0 0 {name=l248 lab=VSSA}
C {lab_pin.sym} 560 1290 0 0 {name=l249 lab=SET4N}
C {lab_pin.sym} 560 1310 0 0 {name=l250 lab=DONEB}
C {lab_pin.sym} 640 1300 0 0 {name=l251 lab=DONE}
C {q_nand2.sym} 600 1450 0 0 {name=XL4R}
C {lab_pin.sym} 600 1410 0 0 {name=l252 lab=VDDA}
C {lab_pin.sym} 600 1490 0 0 {name=l253 lab=VSSA}
C {lab_pin.sym} 560 1440 0 0 {name=l254 lab=APPLY}
C {lab_pin.sym} 560 1460 0 0 {name=l255 lab=DONE}
C {lab_pin.sym} 640 1450 0 0 {name=l256 lab=DONEB}
T {threshold enable} 0 1560 0 0 0.3 0.3 {}
T {The units return to neutral once DONE is set, about 3 ns after the third LCK rise, while PHI1EF still drives the Cff plates, and stay there until APPLY falls.} 0 1590 0 0 0.2 0.2 {}
C {q_nand2.sym} 0 1650 0 0 {name=XA10}
C {lab_pin.sym} 0 1610 0 0 {name=l257 lab=VDDA}
C {lab_pin.sym} 0 1690 0 0 {name=l258 lab=VSSA}
C {lab_pin.sym} -40 1640 0 0 {name=l259 lab=APPLY}
C {lab_pin.sym} -40 1660 0 0 {name=l260 lab=DONEB}
C {lab_pin.sym} 40 1650 0 0 {name=l261 lab=THEN}
C {q_invx4.sym} 200 1650 0 0 {name=XB10}
C {lab_pin.sym} 200 1610 0 0 {name=l262 lab=VDDA}
C {lab_pin.sym} 200 1690 0 0 {name=l263 lab=VSSA}
C {lab_pin.sym} 160 1650 0 0 {name=l264 lab=THEN}
C {lab_pin.sym} 240 1650 0 0 {name=l265 lab=THE}
C {q_invx4.sym} 400 1650 0 0 {name=XB11}
C {lab_pin.sym} 400 1610 0 0 {name=l266 lab=VDDA}
C {lab_pin.sym} 400 1690 0 0 {name=l267 lab=VSSA}
C {lab_pin.sym} 360 1650 0 0 {name=l268 lab=THE}
C {lab_pin.sym} 440 1650 0 0 {name=l269 lab=THEB}
T {more preamplifier reset} 0 1720 0 0 0.3 0.3 {}
T {RST is also held from DONE to the end of the pulse after the third decision, over the swing of the units, and for about 3 ns after APPLY rises, which clears what the plate moves at APPLY leave in the first decision.} 0 1750 0 0 0.2 0.2 {}
C {q_dlyl.sym} 0 1800 0 0 {name=XD8}
C {lab_pin.sym} 0 1760 0 0 {name=l270 lab=VDDA}
C {lab_pin.sym} 0 1840 0 0 {name=l271 lab=VSSA}
C {lab_pin.sym} -40 1800 0 0 {name=l272 lab=APPLYN}
C {lab_pin.sym} 40 1800 0 0 {name=l273 lab=APPLYND}
C {q_nand2.sym} 800 1800 0 0 {name=XA11}
C {lab_pin.sym} 800 1760 0 0 {name=l286 lab=VDDA}
C {lab_pin.sym} 800 1840 0 0 {name=l287 lab=VSSA}
C {lab_pin.sym} 760 1790 0 0 {name=l288 lab=APPLY}
C {lab_pin.sym} 760 1810 0 0 {name=l289 lab=APPLYND}
C {lab_pin.sym} 840 1800 0 0 {name=l290 lab=RSTAN}
C {q_nand2.sym} 1000 1800 0 0 {name=XA12}
C {lab_pin.sym} 1000 1760 0 0 {name=l291 lab=VDDA}
C {lab_pin.sym} 1000 1840 0 0 {name=l292 lab=VSSA}
C {lab_pin.sym} 960 1790 0 0 {name=l293 lab=DONE}
C {lab_pin.sym} 960 1810 0 0 {name=l294 lab=LCKD}
C {lab_pin.sym} 1040 1800 0 0 {name=l295 lab=RSTHN}
