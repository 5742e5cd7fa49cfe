v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 340 -60 340 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 340 0 360 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
L 4 60 160 80 160 {}
L 4 60 180 80 180 {}
L 4 60 200 80 200 {}
L 4 60 220 80 220 {}
L 4 60 240 80 240 {}
L 4 60 260 80 260 {}
L 4 60 280 80 280 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 357.5 2.5 362.5 {name=VSSA dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IOS dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=LCK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=FFSEL dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=IOSS dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=IOS1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=IOS1B dir=out}
B 5 77.5 17.5 82.5 22.5 {name=IOS2 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=IOS2B dir=out}
B 5 77.5 57.5 82.5 62.5 {name=APPLY dir=out}
B 5 77.5 77.5 82.5 82.5 {name=APPLYB dir=out}
B 5 77.5 97.5 82.5 102.5 {name=TRKE dir=out}
B 5 77.5 117.5 82.5 122.5 {name=TRKEB dir=out}
B 5 77.5 137.5 82.5 142.5 {name=SUM0 dir=out}
B 5 77.5 157.5 82.5 162.5 {name=SUM1 dir=out}
B 5 77.5 177.5 82.5 182.5 {name=CA0 dir=out}
B 5 77.5 197.5 82.5 202.5 {name=CA0B dir=out}
B 5 77.5 217.5 82.5 222.5 {name=CA1 dir=out}
B 5 77.5 237.5 82.5 242.5 {name=CA1B dir=out}
B 5 77.5 257.5 82.5 262.5 {name=RST dir=out}
B 5 77.5 277.5 82.5 282.5 {name=RSTB dir=out}
L 4 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=LCKI dir=out}
L 4 60 320 80 320 {}
B 5 77.5 317.5 82.5 322.5 {name=THE dir=out}
L 4 60 340 80 340 {}
B 5 77.5 337.5 82.5 342.5 {name=THEB dir=out}
T {IOS} -55 -45 0 0 0.15 0.15 {}
T {TRK} -55 -25 0 0 0.15 0.15 {}
T {LCK} -55 -5 0 0 0.15 0.15 {}
T {FFSEL} -55 15 0 0 0.15 0.15 {}
T {IOSS} 55 -45 0 1 0.15 0.15 {}
T {IOS1} 55 -25 0 1 0.15 0.15 {}
T {IOS1B} 55 -5 0 1 0.15 0.15 {}
T {IOS2} 55 15 0 1 0.15 0.15 {}
T {IOS2B} 55 35 0 1 0.15 0.15 {}
T {APPLY} 55 55 0 1 0.15 0.15 {}
T {APPLYB} 55 75 0 1 0.15 0.15 {}
T {TRKE} 55 95 0 1 0.15 0.15 {}
T {TRKEB} 55 115 0 1 0.15 0.15 {}
T {SUM0} 55 135 0 1 0.15 0.15 {}
T {SUM1} 55 155 0 1 0.15 0.15 {}
T {CA0} 55 175 0 1 0.15 0.15 {}
T {CA0B} 55 195 0 1 0.15 0.15 {}
T {CA1} 55 215 0 1 0.15 0.15 {}
T {CA1B} 55 235 0 1 0.15 0.15 {}
T {RST} 55 255 0 1 0.15 0.15 {}
T {RSTB} 55 275 0 1 0.15 0.15 {}
T {LCKI} 55 295 0 1 0.15 0.15 {}
T {THE} 55 315 0 1 0.15 0.15 {}
T {THEB} 55 335 0 1 0.15 0.15 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -40 320 0 0 0.15 0.15 {}
