v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
T {@symname} -50 55 0 0 0.25 0.25 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WWL dir=inout}
L 4 -80 -40 -60 -40 {}
T {WWL} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WWLB dir=inout}
L 4 -80 -20 -60 -20 {}
T {WWLB} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VPWR dir=inout}
L 4 -80 0 -60 0 {}
T {VPWR} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VGND dir=inout}
L 4 -80 20 -60 20 {}
T {VGND} -55 16 0 0 0.2 0.2 {}
