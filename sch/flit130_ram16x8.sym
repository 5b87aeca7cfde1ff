v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
T {@symname} -90 155 0 0 0.25 0.25 {}
T {@name} -90 -30 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
L 4 -120 0 -100 0 {}
T {CLK} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WE dir=in}
L 4 -120 20 -100 20 {}
T {WE} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=WA[3:0] dir=in}
L 4 -120 40 -100 40 {}
T {WA[3:0]} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=D[7:0] dir=in}
L 4 -120 60 -100 60 {}
T {D[7:0]} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=RA[3:0] dir=in}
L 4 -120 80 -100 80 {}
T {RA[3:0]} -95 76 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=Q[7:0] dir=out}
L 4 100 0 120 0 {}
T {Q[7:0]} 95 -4 0 1 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VPWR dir=inout}
L 4 -120 100 -100 100 {}
T {VPWR} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VGND dir=inout}
L 4 -120 120 -100 120 {}
T {VGND} -95 116 0 0 0.2 0.2 {}
