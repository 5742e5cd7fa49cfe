v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=VCM}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=VREFP}
C {iopin.sym} -600 -180 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -600 -140 0 0 {name=p7 lab=X1}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=X2}
C {ipin.sym} -600 -100 0 0 {name=p9 lab=VIN}
C {ipin.sym} -600 -80 0 0 {name=p10 lab=GFF0}
C {ipin.sym} -600 -60 0 0 {name=p11 lab=GFF1}
C {ipin.sym} -600 -40 0 0 {name=p12 lab=PHI1EF0}
C {ipin.sym} -600 -20 0 0 {name=p13 lab=PHI1EF1}
C {ipin.sym} -600 20 0 0 {name=p14 lab=IOSS}
C {ipin.sym} -600 40 0 0 {name=p15 lab=TRKE}
C {ipin.sym} -600 60 0 0 {name=p16 lab=TRKEB}
C {ipin.sym} -600 80 0 0 {name=p17 lab=APPLY}
C {ipin.sym} -600 100 0 0 {name=p18 lab=APPLYB}
C {ipin.sym} -600 120 0 0 {name=p19 lab=SUM0}
C {ipin.sym} -600 140 0 0 {name=p20 lab=SUM1}
C {ipin.sym} -600 160 0 0 {name=p21 lab=CA0}
C {ipin.sym} -600 180 0 0 {name=p22 lab=CA0B}
C {ipin.sym} -600 200 0 0 {name=p23 lab=CA1}
C {ipin.sym} -600 220 0 0 {name=p24 lab=CA1B}
C {ipin.sym} -450 -240 0 0 {name=p25 lab=D0}
C {ipin.sym} -450 -220 0 0 {name=p26 lab=D1}
C {ipin.sym} -450 -200 0 0 {name=p27 lab=D2}
C {ipin.sym} -450 -180 0 0 {name=p28 lab=D3}
C {ipin.sym} -450 -160 0 0 {name=p29 lab=D4}
C {ipin.sym} -450 -140 0 0 {name=p30 lab=D5}
C {ipin.sym} -450 -120 0 0 {name=p31 lab=D6}
C {ipin.sym} -450 -100 0 0 {name=p32 lab=D7}
C {ipin.sym} -450 -80 0 0 {name=p33 lab=D8}
C {ipin.sym} -450 -60 0 0 {name=p34 lab=D9}
C {ipin.sym} -450 -40 0 0 {name=p35 lab=D10}
C {ipin.sym} -450 -20 0 0 {name=p36 lab=D11}
C {ipin.sym} -450 0 0 0 {name=p37 lab=D12}
C {ipin.sym} -450 20 0 0 {name=p38 lab=D13}
C {ipin.sym} -450 40 0 0 {name=p39 lab=D14}
C {ipin.sym} -450 60 0 0 {name=p40 lab=D15}
C {iopin.sym} -450 120 0 0 {name=p41 lab=S}
T {x1 path, weight 2} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -2000 -400 0 0 {name=CK1_0 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2000 -430 0 0 {name=lCK1_0t lab=S}
C {lab_pin.sym} -2000 -370 0 0 {name=lCK1_0b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1960 -400 0 0 {name=CK1_1 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1960 -430 0 0 {name=lCK1_1t lab=S}
C {lab_pin.sym} -1960 -370 0 0 {name=lCK1_1b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1920 -400 0 0 {name=CK1_2 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1920 -430 0 0 {name=lCK1_2t lab=S}
C {lab_pin.sym} -1920 -370 0 0 {name=lCK1_2b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1880 -400 0 0 {name=CK1_3 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1880 -430 0 0 {name=lCK1_3t lab=S}
C {lab_pin.sym} -1880 -370 0 0 {name=lCK1_3b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1840 -400 0 0 {name=CK1_4 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1840 -430 0 0 {name=lCK1_4t lab=S}
C {lab_pin.sym} -1840 -370 0 0 {name=lCK1_4b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1800 -400 0 0 {name=CK1_5 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1800 -430 0 0 {name=lCK1_5t lab=S}
C {lab_pin.sym} -1800 -370 0 0 {name=lCK1_5b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1760 -400 0 0 {name=CK1_6 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1760 -430 0 0 {name=lCK1_6t lab=S}
C {lab_pin.sym} -1760 -370 0 0 {name=lCK1_6b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1720 -400 0 0 {name=CK1_7 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1720 -430 0 0 {name=lCK1_7t lab=S}
C {lab_pin.sym} -1720 -370 0 0 {name=lCK1_7b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1680 -400 0 0 {name=CK1_8 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1680 -430 0 0 {name=lCK1_8t lab=S}
C {lab_pin.sym} -1680 -370 0 0 {name=lCK1_8b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1640 -400 0 0 {name=CK1_9 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1640 -430 0 0 {name=lCK1_9t lab=S}
C {lab_pin.sym} -1640 -370 0 0 {name=lCK1_9b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1600 -400 0 0 {name=CK1_10 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 -430 0 0 {name=lCK1_10t lab=S}
C {lab_pin.sym} -1600 -370 0 0 {name=lCK1_10b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1560 -400 0 0 {name=CK1_11 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1560 -430 0 0 {name=lCK1_11t lab=S}
C {lab_pin.sym} -1560 -370 0 0 {name=lCK1_11b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1520 -400 0 0 {name=CK1_12 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1520 -430 0 0 {name=lCK1_12t lab=S}
C {lab_pin.sym} -1520 -370 0 0 {name=lCK1_12b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1480 -400 0 0 {name=CK1_13 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1480 -430 0 0 {name=lCK1_13t lab=S}
C {lab_pin.sym} -1480 -370 0 0 {name=lCK1_13b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1440 -400 0 0 {name=CK1_14 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1440 -430 0 0 {name=lCK1_14t lab=S}
C {lab_pin.sym} -1440 -370 0 0 {name=lCK1_14b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1400 -400 0 0 {name=CK1_15 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -430 0 0 {name=lCK1_15t lab=S}
C {lab_pin.sym} -1400 -370 0 0 {name=lCK1_15b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1360 -400 0 0 {name=CK1_16 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1360 -430 0 0 {name=lCK1_16t lab=S}
C {lab_pin.sym} -1360 -370 0 0 {name=lCK1_16b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -2000 -320 0 0 {name=CK1_17 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2000 -350 0 0 {name=lCK1_17t lab=S}
C {lab_pin.sym} -2000 -290 0 0 {name=lCK1_17b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1960 -320 0 0 {name=CK1_18 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1960 -350 0 0 {name=lCK1_18t lab=S}
C {lab_pin.sym} -1960 -290 0 0 {name=lCK1_18b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1920 -320 0 0 {name=CK1_19 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1920 -350 0 0 {name=lCK1_19t lab=S}
C {lab_pin.sym} -1920 -290 0 0 {name=lCK1_19b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1880 -320 0 0 {name=CK1_20 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1880 -350 0 0 {name=lCK1_20t lab=S}
C {lab_pin.sym} -1880 -290 0 0 {name=lCK1_20b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1840 -320 0 0 {name=CK1_21 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1840 -350 0 0 {name=lCK1_21t lab=S}
C {lab_pin.sym} -1840 -290 0 0 {name=lCK1_21b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1800 -320 0 0 {name=CK1_22 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1800 -350 0 0 {name=lCK1_22t lab=S}
C {lab_pin.sym} -1800 -290 0 0 {name=lCK1_22b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1760 -320 0 0 {name=CK1_23 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1760 -350 0 0 {name=lCK1_23t lab=S}
C {lab_pin.sym} -1760 -290 0 0 {name=lCK1_23b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1720 -320 0 0 {name=CK1_24 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1720 -350 0 0 {name=lCK1_24t lab=S}
C {lab_pin.sym} -1720 -290 0 0 {name=lCK1_24b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1680 -320 0 0 {name=CK1_25 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1680 -350 0 0 {name=lCK1_25t lab=S}
C {lab_pin.sym} -1680 -290 0 0 {name=lCK1_25b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1640 -320 0 0 {name=CK1_26 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1640 -350 0 0 {name=lCK1_26t lab=S}
C {lab_pin.sym} -1640 -290 0 0 {name=lCK1_26b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1600 -320 0 0 {name=CK1_27 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 -350 0 0 {name=lCK1_27t lab=S}
C {lab_pin.sym} -1600 -290 0 0 {name=lCK1_27b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1560 -320 0 0 {name=CK1_28 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1560 -350 0 0 {name=lCK1_28t lab=S}
C {lab_pin.sym} -1560 -290 0 0 {name=lCK1_28b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1520 -320 0 0 {name=CK1_29 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1520 -350 0 0 {name=lCK1_29t lab=S}
C {lab_pin.sym} -1520 -290 0 0 {name=lCK1_29b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1480 -320 0 0 {name=CK1_30 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1480 -350 0 0 {name=lCK1_30t lab=S}
C {lab_pin.sym} -1480 -290 0 0 {name=lCK1_30b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1440 -320 0 0 {name=CK1_31 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1440 -350 0 0 {name=lCK1_31t lab=S}
C {lab_pin.sym} -1440 -290 0 0 {name=lCK1_31b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1400 -320 0 0 {name=CK1_32 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -350 0 0 {name=lCK1_32t lab=S}
C {lab_pin.sym} -1400 -290 0 0 {name=lCK1_32b lab=B1}
C {sg13g2_pr/cap_cmim.sym} -1360 -320 0 0 {name=CK1_33 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1360 -350 0 0 {name=lCK1_33t lab=S}
C {lab_pin.sym} -1360 -290 0 0 {name=lCK1_33b lab=B1}
T {34 units: weight 2 against the 17 of Cff} -2000 -460 0 0 0.2 0.2 {}
C {q_tgw.sym} 0 -100 0 0 {name=XT1}
C {lab_pin.sym} 0 -140 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 0 -60 0 0 {name=l6 lab=VSSA}
C {lab_pin.sym} -40 -100 0 0 {name=l7 lab=X1}
C {lab_pin.sym} 40 -100 0 0 {name=l8 lab=B1}
C {lab_pin.sym} -40 -120 0 0 {name=l9 lab=TRKE}
C {lab_pin.sym} -40 -80 0 0 {name=l10 lab=TRKEB}
C {q_tgw.sym} 200 -100 0 0 {name=XV1}
C {lab_pin.sym} 200 -140 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 200 -60 0 0 {name=l12 lab=VSSA}
C {lab_pin.sym} 160 -100 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 240 -100 0 0 {name=l14 lab=B1}
C {lab_pin.sym} 160 -120 0 0 {name=l15 lab=APPLY}
C {lab_pin.sym} 160 -80 0 0 {name=l16 lab=APPLYB}
T {x2 path, weight 1} 400 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -2000 -100 0 0 {name=CK2_0 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2000 -130 0 0 {name=lCK2_0t lab=S}
C {lab_pin.sym} -2000 -70 0 0 {name=lCK2_0b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1960 -100 0 0 {name=CK2_1 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1960 -130 0 0 {name=lCK2_1t lab=S}
C {lab_pin.sym} -1960 -70 0 0 {name=lCK2_1b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1920 -100 0 0 {name=CK2_2 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1920 -130 0 0 {name=lCK2_2t lab=S}
C {lab_pin.sym} -1920 -70 0 0 {name=lCK2_2b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1880 -100 0 0 {name=CK2_3 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1880 -130 0 0 {name=lCK2_3t lab=S}
C {lab_pin.sym} -1880 -70 0 0 {name=lCK2_3b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1840 -100 0 0 {name=CK2_4 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1840 -130 0 0 {name=lCK2_4t lab=S}
C {lab_pin.sym} -1840 -70 0 0 {name=lCK2_4b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1800 -100 0 0 {name=CK2_5 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1800 -130 0 0 {name=lCK2_5t lab=S}
C {lab_pin.sym} -1800 -70 0 0 {name=lCK2_5b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1760 -100 0 0 {name=CK2_6 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1760 -130 0 0 {name=lCK2_6t lab=S}
C {lab_pin.sym} -1760 -70 0 0 {name=lCK2_6b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1720 -100 0 0 {name=CK2_7 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1720 -130 0 0 {name=lCK2_7t lab=S}
C {lab_pin.sym} -1720 -70 0 0 {name=lCK2_7b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1680 -100 0 0 {name=CK2_8 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1680 -130 0 0 {name=lCK2_8t lab=S}
C {lab_pin.sym} -1680 -70 0 0 {name=lCK2_8b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1640 -100 0 0 {name=CK2_9 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1640 -130 0 0 {name=lCK2_9t lab=S}
C {lab_pin.sym} -1640 -70 0 0 {name=lCK2_9b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1600 -100 0 0 {name=CK2_10 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 -130 0 0 {name=lCK2_10t lab=S}
C {lab_pin.sym} -1600 -70 0 0 {name=lCK2_10b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1560 -100 0 0 {name=CK2_11 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1560 -130 0 0 {name=lCK2_11t lab=S}
C {lab_pin.sym} -1560 -70 0 0 {name=lCK2_11b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1520 -100 0 0 {name=CK2_12 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1520 -130 0 0 {name=lCK2_12t lab=S}
C {lab_pin.sym} -1520 -70 0 0 {name=lCK2_12b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1480 -100 0 0 {name=CK2_13 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1480 -130 0 0 {name=lCK2_13t lab=S}
C {lab_pin.sym} -1480 -70 0 0 {name=lCK2_13b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1440 -100 0 0 {name=CK2_14 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1440 -130 0 0 {name=lCK2_14t lab=S}
C {lab_pin.sym} -1440 -70 0 0 {name=lCK2_14b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1400 -100 0 0 {name=CK2_15 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -130 0 0 {name=lCK2_15t lab=S}
C {lab_pin.sym} -1400 -70 0 0 {name=lCK2_15b lab=B2}
C {sg13g2_pr/cap_cmim.sym} -1360 -100 0 0 {name=CK2_16 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1360 -130 0 0 {name=lCK2_16t lab=S}
C {lab_pin.sym} -1360 -70 0 0 {name=lCK2_16b lab=B2}
T {17 units: weight 1, equal to Cff} -2000 -160 0 0 0.2 0.2 {}
C {q_tgw.sym} 400 -100 0 0 {name=XT2}
C {lab_pin.sym} 400 -140 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 400 -60 0 0 {name=l20 lab=VSSA}
C {lab_pin.sym} 360 -100 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 440 -100 0 0 {name=l22 lab=B2}
C {lab_pin.sym} 360 -120 0 0 {name=l23 lab=TRKE}
C {lab_pin.sym} 360 -80 0 0 {name=l24 lab=TRKEB}
C {q_tgw.sym} 600 -100 0 0 {name=XV2}
C {lab_pin.sym} 600 -140 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 600 -60 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 560 -100 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 640 -100 0 0 {name=l28 lab=B2}
C {lab_pin.sym} 560 -120 0 0 {name=l29 lab=APPLY}
C {lab_pin.sym} 560 -80 0 0 {name=l30 lab=APPLYB}
T {feedforward capacitor 0} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -2000 100 0 0 {name=CF0_0 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2000 70 0 0 {name=lCF0_0t lab=T0}
C {lab_pin.sym} -2000 130 0 0 {name=lCF0_0b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1960 100 0 0 {name=CF0_1 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1960 70 0 0 {name=lCF0_1t lab=T0}
C {lab_pin.sym} -1960 130 0 0 {name=lCF0_1b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1920 100 0 0 {name=CF0_2 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1920 70 0 0 {name=lCF0_2t lab=T0}
C {lab_pin.sym} -1920 130 0 0 {name=lCF0_2b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1880 100 0 0 {name=CF0_3 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1880 70 0 0 {name=lCF0_3t lab=T0}
C {lab_pin.sym} -1880 130 0 0 {name=lCF0_3b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1840 100 0 0 {name=CF0_4 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1840 70 0 0 {name=lCF0_4t lab=T0}
C {lab_pin.sym} -1840 130 0 0 {name=lCF0_4b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1800 100 0 0 {name=CF0_5 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1800 70 0 0 {name=lCF0_5t lab=T0}
C {lab_pin.sym} -1800 130 0 0 {name=lCF0_5b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1760 100 0 0 {name=CF0_6 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1760 70 0 0 {name=lCF0_6t lab=T0}
C {lab_pin.sym} -1760 130 0 0 {name=lCF0_6b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1720 100 0 0 {name=CF0_7 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1720 70 0 0 {name=lCF0_7t lab=T0}
C {lab_pin.sym} -1720 130 0 0 {name=lCF0_7b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1680 100 0 0 {name=CF0_8 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1680 70 0 0 {name=lCF0_8t lab=T0}
C {lab_pin.sym} -1680 130 0 0 {name=lCF0_8b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1640 100 0 0 {name=CF0_9 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1640 70 0 0 {name=lCF0_9t lab=T0}
C {lab_pin.sym} -1640 130 0 0 {name=lCF0_9b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1600 100 0 0 {name=CF0_10 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 70 0 0 {name=lCF0_10t lab=T0}
C {lab_pin.sym} -1600 130 0 0 {name=lCF0_10b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1560 100 0 0 {name=CF0_11 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1560 70 0 0 {name=lCF0_11t lab=T0}
C {lab_pin.sym} -1560 130 0 0 {name=lCF0_11b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1520 100 0 0 {name=CF0_12 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1520 70 0 0 {name=lCF0_12t lab=T0}
C {lab_pin.sym} -1520 130 0 0 {name=lCF0_12b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1480 100 0 0 {name=CF0_13 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1480 70 0 0 {name=lCF0_13t lab=T0}
C {lab_pin.sym} -1480 130 0 0 {name=lCF0_13b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1440 100 0 0 {name=CF0_14 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1440 70 0 0 {name=lCF0_14t lab=T0}
C {lab_pin.sym} -1440 130 0 0 {name=lCF0_14b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1400 100 0 0 {name=CF0_15 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 70 0 0 {name=lCF0_15t lab=T0}
C {lab_pin.sym} -1400 130 0 0 {name=lCF0_15b lab=F0}
C {sg13g2_pr/cap_cmim.sym} -1360 100 0 0 {name=CF0_16 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1360 70 0 0 {name=lCF0_16t lab=T0}
C {lab_pin.sym} -1360 130 0 0 {name=lCF0_16b lab=F0}
T {17 units: Cff, 17 threshold steps} -2000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 180 100 0 0 {name=l34 lab=GFF0}
C {lab_pin.sym} 220 100 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 220 130 0 0 {name=l36 lab=F0}
T {boosted gate, 1 kohm class} 240 110 0 0 0.2 0.2 {}
C {q_tgw.sym} 400 100 0 0 {name=XF0}
C {lab_pin.sym} 400 60 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 400 140 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} 360 100 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 440 100 0 0 {name=l40 lab=F0}
C {lab_pin.sym} 360 80 0 0 {name=l41 lab=CA0}
C {lab_pin.sym} 360 120 0 0 {name=l42 lab=CA0B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l43 lab=T0}
C {lab_pin.sym} 580 100 0 0 {name=l44 lab=PHI1EF0}
C {lab_pin.sym} 620 100 0 0 {name=l45 lab=VSSA}
C {lab_pin.sym} 620 130 0 0 {name=l46 lab=VCMI}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l47 lab=T0}
C {lab_pin.sym} 780 100 0 0 {name=l48 lab=SUM0}
C {lab_pin.sym} 820 100 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 820 130 0 0 {name=l50 lab=S}
T {top plate sits near VCMI, so plain NMOS has 0.6 V of drive at ss_cold} 620 30 0 0 0.2 0.2 {}
T {feedforward capacitor 1} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -2000 300 0 0 {name=CF1_0 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2000 270 0 0 {name=lCF1_0t lab=T1}
C {lab_pin.sym} -2000 330 0 0 {name=lCF1_0b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1960 300 0 0 {name=CF1_1 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1960 270 0 0 {name=lCF1_1t lab=T1}
C {lab_pin.sym} -1960 330 0 0 {name=lCF1_1b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1920 300 0 0 {name=CF1_2 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1920 270 0 0 {name=lCF1_2t lab=T1}
C {lab_pin.sym} -1920 330 0 0 {name=lCF1_2b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1880 300 0 0 {name=CF1_3 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1880 270 0 0 {name=lCF1_3t lab=T1}
C {lab_pin.sym} -1880 330 0 0 {name=lCF1_3b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1840 300 0 0 {name=CF1_4 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1840 270 0 0 {name=lCF1_4t lab=T1}
C {lab_pin.sym} -1840 330 0 0 {name=lCF1_4b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1800 300 0 0 {name=CF1_5 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1800 270 0 0 {name=lCF1_5t lab=T1}
C {lab_pin.sym} -1800 330 0 0 {name=lCF1_5b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1760 300 0 0 {name=CF1_6 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1760 270 0 0 {name=lCF1_6t lab=T1}
C {lab_pin.sym} -1760 330 0 0 {name=lCF1_6b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1720 300 0 0 {name=CF1_7 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1720 270 0 0 {name=lCF1_7t lab=T1}
C {lab_pin.sym} -1720 330 0 0 {name=lCF1_7b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1680 300 0 0 {name=CF1_8 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1680 270 0 0 {name=lCF1_8t lab=T1}
C {lab_pin.sym} -1680 330 0 0 {name=lCF1_8b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1640 300 0 0 {name=CF1_9 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1640 270 0 0 {name=lCF1_9t lab=T1}
C {lab_pin.sym} -1640 330 0 0 {name=lCF1_9b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1600 300 0 0 {name=CF1_10 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 270 0 0 {name=lCF1_10t lab=T1}
C {lab_pin.sym} -1600 330 0 0 {name=lCF1_10b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1560 300 0 0 {name=CF1_11 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1560 270 0 0 {name=lCF1_11t lab=T1}
C {lab_pin.sym} -1560 330 0 0 {name=lCF1_11b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1520 300 0 0 {name=CF1_12 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1520 270 0 0 {name=lCF1_12t lab=T1}
C {lab_pin.sym} -1520 330 0 0 {name=lCF1_12b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1480 300 0 0 {name=CF1_13 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1480 270 0 0 {name=lCF1_13t lab=T1}
C {lab_pin.sym} -1480 330 0 0 {name=lCF1_13b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1440 300 0 0 {name=CF1_14 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1440 270 0 0 {name=lCF1_14t lab=T1}
C {lab_pin.sym} -1440 330 0 0 {name=lCF1_14b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1400 300 0 0 {name=CF1_15 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 270 0 0 {name=lCF1_15t lab=T1}
C {lab_pin.sym} -1400 330 0 0 {name=lCF1_15b lab=F1}
C {sg13g2_pr/cap_cmim.sym} -1360 300 0 0 {name=CF1_16 model=cap_cmim w=1.93e-6 l=1.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1360 270 0 0 {name=lCF1_16t lab=T1}
C {lab_pin.sym} -1360 330 0 0 {name=lCF1_16b lab=F1}
T {17 units: Cff, 17 threshold steps} -2000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 180 300 0 0 {name=l54 lab=GFF1}
C {lab_pin.sym} 220 300 0 0 {name=l55 lab=VSSA}
C {lab_pin.sym} 220 330 0 0 {name=l56 lab=F1}
C {q_tgw.sym} 400 300 0 0 {name=XF1}
C {lab_pin.sym} 400 260 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 400 340 0 0 {name=l58 lab=VSSA}
C {lab_pin.sym} 360 300 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 440 300 0 0 {name=l60 lab=F1}
C {lab_pin.sym} 360 280 0 0 {name=l61 lab=CA1}
C {lab_pin.sym} 360 320 0 0 {name=l62 lab=CA1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l63 lab=T1}
C {lab_pin.sym} 580 300 0 0 {name=l64 lab=PHI1EF1}
C {lab_pin.sym} 620 300 0 0 {name=l65 lab=VSSA}
C {lab_pin.sym} 620 330 0 0 {name=l66 lab=VCMI}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l67 lab=T1}
C {lab_pin.sym} 780 300 0 0 {name=l68 lab=SUM1}
C {lab_pin.sym} 820 300 0 0 {name=l69 lab=VSSA}
C {lab_pin.sym} 820 330 0 0 {name=l70 lab=S}
T {summing node reset} 1000 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l71 lab=S}
C {lab_pin.sym} 980 100 0 0 {name=l72 lab=IOSS}
C {lab_pin.sym} 1020 100 0 0 {name=l73 lab=VSSA}
C {lab_pin.sym} 1020 130 0 0 {name=l74 lab=VCMI}
T {S is held at the same VCMI that the feedforward top plates sample, so the stored u(n-1) does not depend on the offset storage.} 1000 150 0 0 0.2 0.2 {}
T {threshold units} 0 440 0 0 0.3 0.3 {}
C {q_thunit.sym} 0 520 0 0 {name=XU0}
C {lab_pin.sym} 0 480 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 0 560 0 0 {name=l82 lab=VSSA}
C {lab_pin.sym} -40 510 0 0 {name=l83 lab=VREFP}
C {lab_pin.sym} -40 530 0 0 {name=l84 lab=VREFN}
C {lab_pin.sym} -40 520 0 0 {name=l85 lab=D0}
C {lab_pin.sym} 40 520 0 0 {name=l86 lab=S}
C {q_thunit.sym} 200 520 0 0 {name=XU1}
C {lab_pin.sym} 200 480 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 200 560 0 0 {name=l88 lab=VSSA}
C {lab_pin.sym} 160 510 0 0 {name=l89 lab=VREFP}
C {lab_pin.sym} 160 530 0 0 {name=l90 lab=VREFN}
C {lab_pin.sym} 160 520 0 0 {name=l91 lab=D1}
C {lab_pin.sym} 240 520 0 0 {name=l92 lab=S}
C {q_thunit.sym} 400 520 0 0 {name=XU2}
C {lab_pin.sym} 400 480 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 400 560 0 0 {name=l94 lab=VSSA}
C {lab_pin.sym} 360 510 0 0 {name=l95 lab=VREFP}
C {lab_pin.sym} 360 530 0 0 {name=l96 lab=VREFN}
C {lab_pin.sym} 360 520 0 0 {name=l97 lab=D2}
C {lab_pin.sym} 440 520 0 0 {name=l98 lab=S}
C {q_thunit.sym} 600 520 0 0 {name=XU3}
C {lab_pin.sym} 600 480 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 600 560 0 0 {name=l100 lab=VSSA}
C {lab_pin.sym} 560 510 0 0 {name=l101 lab=VREFP}
C {lab_pin.sym} 560 530 0 0 {name=l102 lab=VREFN}
C {lab_pin.sym} 560 520 0 0 {name=l103 lab=D3}
C {lab_pin.sym} 640 520 0 0 {name=l104 lab=S}
C {q_thunit.sym} 800 520 0 0 {name=XU4}
C {lab_pin.sym} 800 480 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 800 560 0 0 {name=l106 lab=VSSA}
C {lab_pin.sym} 760 510 0 0 {name=l107 lab=VREFP}
C {lab_pin.sym} 760 530 0 0 {name=l108 lab=VREFN}
C {lab_pin.sym} 760 520 0 0 {name=l109 lab=D4}
C {lab_pin.sym} 840 520 0 0 {name=l110 lab=S}
C {q_thunit.sym} 1000 520 0 0 {name=XU5}
C {lab_pin.sym} 1000 480 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 1000 560 0 0 {name=l112 lab=VSSA}
C {lab_pin.sym} 960 510 0 0 {name=l113 lab=VREFP}
C {lab_pin.sym} 960 530 0 0 {name=l114 lab=VREFN}
C {lab_pin.sym} 960 520 0 0 {name=l115 lab=D5}
C {lab_pin.sym} 1040 520 0 0 {name=l116 lab=S}
C {q_thunit.sym} 1200 520 0 0 {name=XU6}
C {lab_pin.sym} 1200 480 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 1200 560 0 0 {name=l118 lab=VSSA}
C {lab_pin.sym} 1160 510 0 0 {name=l119 lab=VREFP}
C {lab_pin.sym} 1160 530 0 0 {name=l120 lab=VREFN}
C {lab_pin.sym} 1160 520 0 0 {name=l121 lab=D6}
C {lab_pin.sym} 1240 520 0 0 {name=l122 lab=S}
C {q_thunit.sym} 1400 520 0 0 {name=XU7}
C {lab_pin.sym} 1400 480 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 1400 560 0 0 {name=l124 lab=VSSA}
C {lab_pin.sym} 1360 510 0 0 {name=l125 lab=VREFP}
C {lab_pin.sym} 1360 530 0 0 {name=l126 lab=VREFN}
C {lab_pin.sym} 1360 520 0 0 {name=l127 lab=D7}
C {lab_pin.sym} 1440 520 0 0 {name=l128 lab=S}
C {q_thunit.sym} 0 670 0 0 {name=XU8}
C {lab_pin.sym} 0 630 0 0 {name=l129 lab=VDDA}
C {lab_pin.sym} 0 710 0 0 {name=l130 lab=VSSA}
C {lab_pin.sym} -40 660 0 0 {name=l131 lab=VREFP}
C {lab_pin.sym} -40 680 0 0 {name=l132 lab=VREFN}
C {lab_pin.sym} -40 670 0 0 {name=l133 lab=D8}
C {lab_pin.sym} 40 670 0 0 {name=l134 lab=S}
C {q_thunit.sym} 200 670 0 0 {name=XU9}
C {lab_pin.sym} 200 630 0 0 {name=l135 lab=VDDA}
C {lab_pin.sym} 200 710 0 0 {name=l136 lab=VSSA}
C {lab_pin.sym} 160 660 0 0 {name=l137 lab=VREFP}
C {lab_pin.sym} 160 680 0 0 {name=l138 lab=VREFN}
C {lab_pin.sym} 160 670 0 0 {name=l139 lab=D9}
C {lab_pin.sym} 240 670 0 0 {name=l140 lab=S}
C {q_thunit.sym} 400 670 0 0 {name=XU10}
C {lab_pin.sym} 400 630 0 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 400 710 0 0 {name=l142 lab=VSSA}
C {lab_pin.sym} 360 660 0 0 {name=l143 lab=VREFP}
C {lab_pin.sym} 360 680 0 0 {name=l144 lab=VREFN}
C {lab_pin.sym} 360 670 0 0 {name=l145 lab=D10}
C {lab_pin.sym} 440 670 0 0 {name=l146 lab=S}
C {q_thunit.sym} 600 670 0 0 {name=XU11}
C {lab_pin.sym} 600 630 0 0 {name=l147 lab=VDDA}
C {lab_pin.sym} 600 710 0 0 {name=l148 lab=VSSA}
C {lab_pin.sym} 560 660 0 0 {name=l149 lab=VREFP}
C {lab_pin.sym} 560 680 0 0 {name=l150 lab=VREFN}
C {lab_pin.sym} 560 670 0 0 {name=l151 lab=D11}
C {lab_pin.sym} 640 670 0 0 {name=l152 lab=S}
C {q_thunit.sym} 800 670 0 0 {name=XU12}
C {lab_pin.sym} 800 630 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 800 710 0 0 {name=l154 lab=VSSA}
C {lab_pin.sym} 760 660 0 0 {name=l155 lab=VREFP}
C {lab_pin.sym} 760 680 0 0 {name=l156 lab=VREFN}
C {lab_pin.sym} 760 670 0 0 {name=l157 lab=D12}
C {lab_pin.sym} 840 670 0 0 {name=l158 lab=S}
C {q_thunit.sym} 1000 670 0 0 {name=XU13}
C {lab_pin.sym} 1000 630 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 1000 710 0 0 {name=l160 lab=VSSA}
C {lab_pin.sym} 960 660 0 0 {name=l161 lab=VREFP}
C {lab_pin.sym} 960 680 0 0 {name=l162 lab=VREFN}
C {lab_pin.sym} 960 670 0 0 {name=l163 lab=D13}
C {lab_pin.sym} 1040 670 0 0 {name=l164 lab=S}
C {q_thunit.sym} 1200 670 0 0 {name=XU14}
C {lab_pin.sym} 1200 630 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 1200 710 0 0 {name=l166 lab=VSSA}
C {lab_pin.sym} 1160 660 0 0 {name=l167 lab=VREFP}
C {lab_pin.sym} 1160 680 0 0 {name=l168 lab=VREFN}
C {lab_pin.sym} 1160 670 0 0 {name=l169 lab=D14}
C {lab_pin.sym} 1240 670 0 0 {name=l170 lab=S}
C {q_thunit.sym} 1400 670 0 0 {name=XU15}
C {lab_pin.sym} 1400 630 0 0 {name=l171 lab=VDDA}
C {lab_pin.sym} 1400 710 0 0 {name=l172 lab=VSSA}
C {lab_pin.sym} 1360 660 0 0 {name=l173 lab=VREFP}
C {lab_pin.sym} 1360 680 0 0 {name=l174 lab=VREFN}
C {lab_pin.sym} 1360 670 0 0 {name=l175 lab=D15}
C {lab_pin.sym} 1440 670 0 0 {name=l176 lab=S}
