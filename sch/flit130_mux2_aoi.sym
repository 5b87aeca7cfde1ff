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
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
T {@symname} -50 155 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=I0 dir=in}
L 4 -80 0 -60 0 {}
T {I0} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=I1 dir=in}
L 4 -80 20 -60 20 {}
T {I1} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=S dir=in}
L 4 -80 40 -60 40 {}
T {S} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SB dir=in}
L 4 -80 60 -60 60 {}
T {SB} -55 56 0 0 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=Y dir=out}
L 4 60 80 80 80 {}
T {Y} 55 76 0 1 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VPWR dir=inout}
L 4 -80 100 -60 100 {}
T {VPWR} -55 96 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VGND dir=inout}
L 4 -80 120 -60 120 {}
T {VGND} -55 116 0 0 0.2 0.2 {}
