v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1000 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -1000 -360 0 0 {name=p3 lab=IB}
C {iopin.sym} -1000 -340 0 0 {name=p4 lab=VCM}
C {iopin.sym} -1000 -320 0 0 {name=p5 lab=VCMI}
C {iopin.sym} -1000 -300 0 0 {name=p6 lab=VREFP}
C {iopin.sym} -1000 -280 0 0 {name=p7 lab=VREFN}
C {ipin.sym} -1000 -260 0 0 {name=p8 lab=X1P}
C {ipin.sym} -1000 -240 0 0 {name=p9 lab=X1N}
C {ipin.sym} -1000 -220 0 0 {name=p10 lab=X2P}
C {ipin.sym} -1000 -200 0 0 {name=p11 lab=X2N}
C {ipin.sym} -1000 -180 0 0 {name=p12 lab=VINP}
C {ipin.sym} -1000 -160 0 0 {name=p13 lab=VINN}
C {ipin.sym} -1000 -140 0 0 {name=p14 lab=GFF0P}
C {ipin.sym} -1000 -120 0 0 {name=p15 lab=GFF0N}
C {ipin.sym} -1000 -100 0 0 {name=p16 lab=GFF1P}
C {ipin.sym} -1000 -80 0 0 {name=p17 lab=GFF1N}
C {ipin.sym} -1000 -60 0 0 {name=p18 lab=PHI1EF0}
C {ipin.sym} -1000 -40 0 0 {name=p19 lab=PHI1EF1}
C {ipin.sym} -1100 -400 0 0 {name=p20 lab=IOSS}
C {ipin.sym} -1100 -380 0 0 {name=p21 lab=IOS1}
C {ipin.sym} -1100 -360 0 0 {name=p22 lab=IOS1B}
C {ipin.sym} -1100 -340 0 0 {name=p23 lab=IOS2}
C {ipin.sym} -1100 -320 0 0 {name=p24 lab=IOS2B}
C {ipin.sym} -1100 -300 0 0 {name=p25 lab=APPLY}
C {ipin.sym} -1100 -280 0 0 {name=p26 lab=APPLYB}
C {ipin.sym} -1100 -260 0 0 {name=p27 lab=TRKE}
C {ipin.sym} -1100 -240 0 0 {name=p28 lab=TRKEB}
C {ipin.sym} -1100 -220 0 0 {name=p29 lab=SUM0}
C {ipin.sym} -1100 -200 0 0 {name=p30 lab=SUM1}
C {ipin.sym} -1100 -180 0 0 {name=p31 lab=CA0}
C {ipin.sym} -1100 -160 0 0 {name=p32 lab=CA0B}
C {ipin.sym} -1100 -140 0 0 {name=p33 lab=CA1}
C {ipin.sym} -1100 -120 0 0 {name=p34 lab=CA1B}
C {ipin.sym} -1100 -100 0 0 {name=p35 lab=RST}
C {ipin.sym} -1100 -80 0 0 {name=p36 lab=RSTB}
C {ipin.sym} -1100 -60 0 0 {name=p37 lab=LCKI}
C {ipin.sym} -1100 -40 0 0 {name=p38 lab=DP0}
C {ipin.sym} -1100 -20 0 0 {name=p39 lab=DP1}
C {ipin.sym} -1100 0 0 0 {name=p40 lab=DP2}
C {ipin.sym} -1100 20 0 0 {name=p41 lab=DP3}
C {ipin.sym} -1100 40 0 0 {name=p42 lab=DP4}
C {ipin.sym} -1100 60 0 0 {name=p43 lab=DP5}
C {ipin.sym} -1100 80 0 0 {name=p44 lab=DP6}
C {ipin.sym} -1100 100 0 0 {name=p45 lab=DP7}
C {ipin.sym} -1100 120 0 0 {name=p46 lab=DP8}
C {ipin.sym} -1100 140 0 0 {name=p47 lab=DP9}
C {ipin.sym} -1100 160 0 0 {name=p48 lab=DP10}
C {ipin.sym} -1100 180 0 0 {name=p49 lab=DP11}
C {ipin.sym} -1100 200 0 0 {name=p50 lab=DP12}
C {ipin.sym} -1100 220 0 0 {name=p51 lab=DP13}
C {ipin.sym} -1100 240 0 0 {name=p52 lab=DP14}
C {ipin.sym} -1100 260 0 0 {name=p53 lab=DP15}
C {ipin.sym} -1100 280 0 0 {name=p54 lab=DN0}
C {ipin.sym} -1100 300 0 0 {name=p55 lab=DN1}
C {ipin.sym} -1100 320 0 0 {name=p56 lab=DN2}
C {ipin.sym} -1100 340 0 0 {name=p57 lab=DN3}
C {ipin.sym} -1100 360 0 0 {name=p58 lab=DN4}
C {ipin.sym} -1100 380 0 0 {name=p59 lab=DN5}
C {ipin.sym} -1100 400 0 0 {name=p60 lab=DN6}
C {ipin.sym} -1100 420 0 0 {name=p61 lab=DN7}
C {ipin.sym} -1100 440 0 0 {name=p62 lab=DN8}
C {ipin.sym} -1100 460 0 0 {name=p63 lab=DN9}
C {ipin.sym} -1100 480 0 0 {name=p64 lab=DN10}
C {ipin.sym} -1100 500 0 0 {name=p65 lab=DN11}
C {ipin.sym} -1100 520 0 0 {name=p66 lab=DN12}
C {ipin.sym} -1100 540 0 0 {name=p67 lab=DN13}
C {ipin.sym} -1100 560 0 0 {name=p68 lab=DN14}
C {ipin.sym} -1100 580 0 0 {name=p69 lab=DN15}
C {opin.sym} -900 -400 0 0 {name=p70 lab=CMP}
C {opin.sym} -900 -380 0 0 {name=p71 lab=OP}
C {opin.sym} -900 -360 0 0 {name=p72 lab=ON}
T {summation, positive and negative sides} 800 -500 0 0 0.3 0.3 {}
C {q_summer.sym} 800 0 0 0 {name=XSP}
C {lab_pin.sym} 800 -240 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 800 260 0 0 {name=l122 lab=VSSA}
C {lab_pin.sym} 720 -200 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 720 -180 0 0 {name=l124 lab=VCMI}
C {lab_pin.sym} 720 -160 0 0 {name=l125 lab=VREFP}
C {lab_pin.sym} 720 -140 0 0 {name=l126 lab=VREFN}
C {lab_pin.sym} 720 -120 0 0 {name=l127 lab=X1P}
C {lab_pin.sym} 720 -100 0 0 {name=l128 lab=X2P}
C {lab_pin.sym} 720 -80 0 0 {name=l129 lab=VINP}
C {lab_pin.sym} 720 -60 0 0 {name=l130 lab=GFF0P}
C {lab_pin.sym} 720 -40 0 0 {name=l131 lab=GFF1P}
C {lab_pin.sym} 720 -20 0 0 {name=l132 lab=PHI1EF0}
C {lab_pin.sym} 720 0 0 0 {name=l133 lab=PHI1EF1}
C {lab_pin.sym} 720 20 0 0 {name=l134 lab=IOSS}
C {lab_pin.sym} 720 40 0 0 {name=l135 lab=TRKE}
C {lab_pin.sym} 720 60 0 0 {name=l136 lab=TRKEB}
C {lab_pin.sym} 720 80 0 0 {name=l137 lab=APPLY}
C {lab_pin.sym} 720 100 0 0 {name=l138 lab=APPLYB}
C {lab_pin.sym} 720 120 0 0 {name=l139 lab=SUM0}
C {lab_pin.sym} 720 140 0 0 {name=l140 lab=SUM1}
C {lab_pin.sym} 720 160 0 0 {name=l141 lab=CA0}
C {lab_pin.sym} 720 180 0 0 {name=l142 lab=CA0B}
C {lab_pin.sym} 720 200 0 0 {name=l143 lab=CA1}
C {lab_pin.sym} 720 220 0 0 {name=l144 lab=CA1B}
C {lab_pin.sym} 880 -200 0 0 {name=l145 lab=DP0}
C {lab_pin.sym} 880 -180 0 0 {name=l146 lab=DP1}
C {lab_pin.sym} 880 -160 0 0 {name=l147 lab=DP2}
C {lab_pin.sym} 880 -140 0 0 {name=l148 lab=DP3}
C {lab_pin.sym} 880 -120 0 0 {name=l149 lab=DP4}
C {lab_pin.sym} 880 -100 0 0 {name=l150 lab=DP5}
C {lab_pin.sym} 880 -80 0 0 {name=l151 lab=DP6}
C {lab_pin.sym} 880 -60 0 0 {name=l152 lab=DP7}
C {lab_pin.sym} 880 -40 0 0 {name=l153 lab=DP8}
C {lab_pin.sym} 880 -20 0 0 {name=l154 lab=DP9}
C {lab_pin.sym} 880 0 0 0 {name=l155 lab=DP10}
C {lab_pin.sym} 880 20 0 0 {name=l156 lab=DP11}
C {lab_pin.sym} 880 40 0 0 {name=l157 lab=DP12}
C {lab_pin.sym} 880 60 0 0 {name=l158 lab=DP13}
C {lab_pin.sym} 880 80 0 0 {name=l159 lab=DP14}
C {lab_pin.sym} 880 100 0 0 {name=l160 lab=DP15}
C {lab_pin.sym} 880 160 0 0 {name=l161 lab=SP}
C {q_summer.sym} 1200 0 0 0 {name=XSN}
C {lab_pin.sym} 1200 -240 0 0 {name=l162 lab=VDDA}
C {lab_pin.sym} 1200 260 0 0 {name=l163 lab=VSSA}
C {lab_pin.sym} 1120 -200 0 0 {name=l164 lab=VCM}
C {lab_pin.sym} 1120 -180 0 0 {name=l165 lab=VCMI}
C {lab_pin.sym} 1120 -160 0 0 {name=l166 lab=VREFP}
C {lab_pin.sym} 1120 -140 0 0 {name=l167 lab=VREFN}
C {lab_pin.sym} 1120 -120 0 0 {name=l168 lab=X1N}
C {lab_pin.sym} 1120 -100 0 0 {name=l169 lab=X2N}
C {lab_pin.sym} 1120 -80 0 0 {name=l170 lab=VINN}
C {lab_pin.sym} 1120 -60 0 0 {name=l171 lab=GFF0N}
C {lab_pin.sym} 1120 -40 0 0 {name=l172 lab=GFF1N}
C {lab_pin.sym} 1120 -20 0 0 {name=l173 lab=PHI1EF0}
C {lab_pin.sym} 1120 0 0 0 {name=l174 lab=PHI1EF1}
C {lab_pin.sym} 1120 20 0 0 {name=l175 lab=IOSS}
C {lab_pin.sym} 1120 40 0 0 {name=l176 lab=TRKE}
C {lab_pin.sym} 1120 60 0 0 {name=l177 lab=TRKEB}
C {lab_pin.sym} 1120 80 0 0 {name=l178 lab=APPLY}
C {lab_pin.sym} 1120 100 0 0 {name=l179 lab=APPLYB}
C {lab_pin.sym} 1120 120 0 0 {name=l180 lab=SUM0}
C {lab_pin.sym} 1120 140 0 0 {name=l181 lab=SUM1}
C {lab_pin.sym} 1120 160 0 0 {name=l182 lab=CA0}
C {lab_pin.sym} 1120 180 0 0 {name=l183 lab=CA0B}
C {lab_pin.sym} 1120 200 0 0 {name=l184 lab=CA1}
C {lab_pin.sym} 1120 220 0 0 {name=l185 lab=CA1B}
C {lab_pin.sym} 1280 -200 0 0 {name=l186 lab=DN0}
C {lab_pin.sym} 1280 -180 0 0 {name=l187 lab=DN1}
C {lab_pin.sym} 1280 -160 0 0 {name=l188 lab=DN2}
C {lab_pin.sym} 1280 -140 0 0 {name=l189 lab=DN3}
C {lab_pin.sym} 1280 -120 0 0 {name=l190 lab=DN4}
C {lab_pin.sym} 1280 -100 0 0 {name=l191 lab=DN5}
C {lab_pin.sym} 1280 -80 0 0 {name=l192 lab=DN6}
C {lab_pin.sym} 1280 -60 0 0 {name=l193 lab=DN7}
C {lab_pin.sym} 1280 -40 0 0 {name=l194 lab=DN8}
C {lab_pin.sym} 1280 -20 0 0 {name=l195 lab=DN9}
C {lab_pin.sym} 1280 0 0 0 {name=l196 lab=DN10}
C {lab_pin.sym} 1280 20 0 0 {name=l197 lab=DN11}
C {lab_pin.sym} 1280 40 0 0 {name=l198 lab=DN12}
C {lab_pin.sym} 1280 60 0 0 {name=l199 lab=DN13}
C {lab_pin.sym} 1280 80 0 0 {name=l200 lab=DN14}
C {lab_pin.sym} 1280 100 0 0 {name=l201 lab=DN15}
C {lab_pin.sym} 1280 160 0 0 {name=l202 lab=SN}
T {comparator: preamplifier with offset storage, StrongARM, SR latch} 800 400 0 0 0.3 0.3 {}
C {q_preamp.sym} 900 600 0 0 {name=XP}
C {lab_pin.sym} 900 520 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 900 760 0 0 {name=l204 lab=VSSA}
C {lab_pin.sym} 820 560 0 0 {name=l205 lab=SP}
C {lab_pin.sym} 820 580 0 0 {name=l206 lab=SN}
C {lab_pin.sym} 820 600 0 0 {name=l207 lab=IOS1}
C {lab_pin.sym} 820 620 0 0 {name=l208 lab=IOS1B}
C {lab_pin.sym} 820 640 0 0 {name=l209 lab=IOS2}
C {lab_pin.sym} 820 660 0 0 {name=l210 lab=IOS2B}
C {lab_pin.sym} 820 680 0 0 {name=l211 lab=RST}
C {lab_pin.sym} 820 700 0 0 {name=l212 lab=RSTB}
C {lab_pin.sym} 820 720 0 0 {name=l213 lab=IB}
C {lab_pin.sym} 980 560 0 0 {name=l214 lab=OP}
C {lab_pin.sym} 980 580 0 0 {name=l215 lab=ON}
C {q_strongarm.sym} 1200 600 0 0 {name=XL}
C {lab_pin.sym} 1200 520 0 0 {name=l216 lab=VDDA}
C {lab_pin.sym} 1200 680 0 0 {name=l217 lab=VSSA}
C {lab_pin.sym} 1120 580 0 0 {name=l218 lab=ON}
C {lab_pin.sym} 1120 600 0 0 {name=l219 lab=OP}
C {lab_pin.sym} 1120 640 0 0 {name=l220 lab=LCKI}
C {lab_pin.sym} 1280 580 0 0 {name=l221 lab=LP}
C {lab_pin.sym} 1280 600 0 0 {name=l222 lab=LN}
C {q_srlatch.sym} 1450 600 0 0 {name=XR}
C {lab_pin.sym} 1450 540 0 0 {name=l223 lab=VDDA}
C {lab_pin.sym} 1450 660 0 0 {name=l224 lab=VSSA}
C {lab_pin.sym} 1390 590 0 0 {name=l225 lab=LN}
C {lab_pin.sym} 1390 610 0 0 {name=l226 lab=LP}
C {lab_pin.sym} 1510 600 0 0 {name=l227 lab=CMP}
T {The latch inputs are crossed: y above the threshold drives SP below SN, and CMP must then be 1.} 1100 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 600 0 0 {name=l900 lab=O1P}
C {lab_pin.sym} 980 620 0 0 {name=l901 lab=O1N}
C {lab_pin.sym} 980 640 0 0 {name=l902 lab=O1N}
C {lab_pin.sym} 980 660 0 0 {name=l903 lab=O1P}
C {lab_pin.sym} 980 680 0 0 {name=l904 lab=ON}
C {lab_pin.sym} 980 700 0 0 {name=l905 lab=OP}
T {storage loops: each input to its own drain} 1000 640 0 0 0.2 0.2 {}

