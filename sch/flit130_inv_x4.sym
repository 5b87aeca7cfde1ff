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
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
T {@symname} -50 95 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=Y dir=out}
L 4 60 20 80 20 {}
T {Y} 55 16 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VPWR dir=inout}
L 4 -80 40 -60 40 {}
T {VPWR} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VGND dir=inout}
L 4 -80 60 -60 60 {}
T {VGND} -55 56 0 0 0.2 0.2 {}
