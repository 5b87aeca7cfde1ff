v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_trinv} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=ENB}
C {opin.sym} -200 -210 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VPWR}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -230 20 -250 {lab=xn}
C {lab_pin.sym} 20 -250 0 0 {name=l101 sig_type=std_logic lab=xn}
N 20 -170 20 -150 {lab=VGND}
C {lab_pin.sym} 20 -150 0 0 {name=l102 sig_type=std_logic lab=VGND}
N -20 -200 -40 -200 {lab=A}
C {lab_pin.sym} -40 -200 0 0 {name=l103 sig_type=std_logic lab=A}
N 20 -200 50 -200 {lab=VGND}
C {lab_pin.sym} 50 -200 0 1 {name=l104 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -200 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 200 -230 200 -250 {lab=Y}
C {lab_pin.sym} 200 -250 0 0 {name=l105 sig_type=std_logic lab=Y}
N 200 -170 200 -150 {lab=xn}
C {lab_pin.sym} 200 -150 0 0 {name=l106 sig_type=std_logic lab=xn}
N 160 -200 140 -200 {lab=EN}
C {lab_pin.sym} 140 -200 0 0 {name=l107 sig_type=std_logic lab=EN}
N 200 -200 230 -200 {lab=VGND}
C {lab_pin.sym} 230 -200 0 1 {name=l108 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MP1
W=0.96
L=0.19
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 380 -230 380 -250 {lab=xp}
C {lab_pin.sym} 380 -250 0 0 {name=l109 sig_type=std_logic lab=xp}
N 380 -170 380 -150 {lab=VPWR}
C {lab_pin.sym} 380 -150 0 0 {name=l110 sig_type=std_logic lab=VPWR}
N 340 -200 320 -200 {lab=A}
C {lab_pin.sym} 320 -200 0 0 {name=l111 sig_type=std_logic lab=A}
N 380 -200 410 -200 {lab=VPWR}
C {lab_pin.sym} 410 -200 0 1 {name=l112 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MP2
W=0.96
L=0.19
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 560 -230 560 -250 {lab=Y}
C {lab_pin.sym} 560 -250 0 0 {name=l113 sig_type=std_logic lab=Y}
N 560 -170 560 -150 {lab=xp}
C {lab_pin.sym} 560 -150 0 0 {name=l114 sig_type=std_logic lab=xp}
N 520 -200 500 -200 {lab=ENB}
C {lab_pin.sym} 500 -200 0 0 {name=l115 sig_type=std_logic lab=ENB}
N 560 -200 590 -200 {lab=VPWR}
C {lab_pin.sym} 590 -200 0 1 {name=l116 sig_type=std_logic lab=VPWR}
