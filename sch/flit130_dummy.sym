v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
T {@symname} -50 75 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
L 4 60 0 80 0 {}
T {Q} 55 -4 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VPWR dir=inout}
L 4 -80 20 -60 20 {}
T {VPWR} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VGND dir=inout}
L 4 -80 40 -60 40 {}
T {VGND} -55 36 0 0 0.2 0.2 {}
