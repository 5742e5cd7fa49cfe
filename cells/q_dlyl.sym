v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 18.75 0 3.75 0 360 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 -40 0 -20 0 {}
L 4 22.5 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSSA dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@symname} 25 15 0 0 0.15 0.15 {}
