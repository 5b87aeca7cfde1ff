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
L 4 -60 110 60 110 {}
L 4 -60 -10 -60 110 {}
L 4 60 -10 60 110 {}
T {@symname} -50 115 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A0 dir=in}
L 4 -80 0 -60 0 {}
T {A0} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A1 dir=in}
L 4 -80 20 -60 20 {}
T {A1} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in}
L 4 -80 40 -60 40 {}
T {EN} -55 36 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y0 dir=out}
L 4 60 0 80 0 {}
T {Y0} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=Y1 dir=out}
L 4 60 20 80 20 {}
T {Y1} 55 16 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=Y2 dir=out}
L 4 60 40 80 40 {}
T {Y2} 55 36 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=Y3 dir=out}
L 4 60 60 80 60 {}
T {Y3} 55 56 0 1 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VPWR dir=inout}
L 4 -80 60 -60 60 {}
T {VPWR} -55 56 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VGND dir=inout}
L 4 -80 80 -60 80 {}
T {VGND} -55 76 0 0 0.2 0.2 {}
