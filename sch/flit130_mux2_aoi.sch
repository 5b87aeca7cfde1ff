v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_mux2_aoi} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=I0}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=I1}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=S}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=SB}
C {opin.sym} -200 -180 0 0 {name=p5 lab=Y}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VPWR}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VGND}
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
N 20 -230 20 -250 {lab=x1}
C {lab_pin.sym} 20 -250 0 0 {name=l101 sig_type=std_logic lab=x1}
N 20 -170 20 -150 {lab=VGND}
C {lab_pin.sym} 20 -150 0 0 {name=l102 sig_type=std_logic lab=VGND}
N -20 -200 -40 -200 {lab=SB}
C {lab_pin.sym} -40 -200 0 0 {name=l103 sig_type=std_logic lab=SB}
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
N 200 -170 200 -150 {lab=x1}
C {lab_pin.sym} 200 -150 0 0 {name=l106 sig_type=std_logic lab=x1}
N 160 -200 140 -200 {lab=I0}
C {lab_pin.sym} 140 -200 0 0 {name=l107 sig_type=std_logic lab=I0}
N 200 -200 230 -200 {lab=VGND}
C {lab_pin.sym} 230 -200 0 1 {name=l108 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 0 {name=MN3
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
N 380 -230 380 -250 {lab=Y}
C {lab_pin.sym} 380 -250 0 0 {name=l109 sig_type=std_logic lab=Y}
N 380 -170 380 -150 {lab=x2}
C {lab_pin.sym} 380 -150 0 0 {name=l110 sig_type=std_logic lab=x2}
N 340 -200 320 -200 {lab=I1}
C {lab_pin.sym} 320 -200 0 0 {name=l111 sig_type=std_logic lab=I1}
N 380 -200 410 -200 {lab=VGND}
C {lab_pin.sym} 410 -200 0 1 {name=l112 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -200 0 0 {name=MN4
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
N 560 -230 560 -250 {lab=x2}
C {lab_pin.sym} 560 -250 0 0 {name=l113 sig_type=std_logic lab=x2}
N 560 -170 560 -150 {lab=VGND}
C {lab_pin.sym} 560 -150 0 0 {name=l114 sig_type=std_logic lab=VGND}
N 520 -200 500 -200 {lab=S}
C {lab_pin.sym} 500 -200 0 0 {name=l115 sig_type=std_logic lab=S}
N 560 -200 590 -200 {lab=VGND}
C {lab_pin.sym} 590 -200 0 1 {name=l116 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MP1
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
N 740 -230 740 -250 {lab=W}
C {lab_pin.sym} 740 -250 0 0 {name=l117 sig_type=std_logic lab=W}
N 740 -170 740 -150 {lab=VPWR}
C {lab_pin.sym} 740 -150 0 0 {name=l118 sig_type=std_logic lab=VPWR}
N 700 -200 680 -200 {lab=I1}
C {lab_pin.sym} 680 -200 0 0 {name=l119 sig_type=std_logic lab=I1}
N 740 -200 770 -200 {lab=VPWR}
C {lab_pin.sym} 770 -200 0 1 {name=l120 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP2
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
N 920 -230 920 -250 {lab=W}
C {lab_pin.sym} 920 -250 0 0 {name=l121 sig_type=std_logic lab=W}
N 920 -170 920 -150 {lab=VPWR}
C {lab_pin.sym} 920 -150 0 0 {name=l122 sig_type=std_logic lab=VPWR}
N 880 -200 860 -200 {lab=S}
C {lab_pin.sym} 860 -200 0 0 {name=l123 sig_type=std_logic lab=S}
N 920 -200 950 -200 {lab=VPWR}
C {lab_pin.sym} 950 -200 0 1 {name=l124 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MP3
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
N 1100 -230 1100 -250 {lab=Y}
C {lab_pin.sym} 1100 -250 0 0 {name=l125 sig_type=std_logic lab=Y}
N 1100 -170 1100 -150 {lab=W}
C {lab_pin.sym} 1100 -150 0 0 {name=l126 sig_type=std_logic lab=W}
N 1060 -200 1040 -200 {lab=I0}
C {lab_pin.sym} 1040 -200 0 0 {name=l127 sig_type=std_logic lab=I0}
N 1100 -200 1130 -200 {lab=VPWR}
C {lab_pin.sym} 1130 -200 0 1 {name=l128 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -200 0 0 {name=MP4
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
N 1280 -230 1280 -250 {lab=Y}
C {lab_pin.sym} 1280 -250 0 0 {name=l129 sig_type=std_logic lab=Y}
N 1280 -170 1280 -150 {lab=W}
C {lab_pin.sym} 1280 -150 0 0 {name=l130 sig_type=std_logic lab=W}
N 1240 -200 1220 -200 {lab=SB}
C {lab_pin.sym} 1220 -200 0 0 {name=l131 sig_type=std_logic lab=SB}
N 1280 -200 1310 -200 {lab=VPWR}
C {lab_pin.sym} 1310 -200 0 1 {name=l132 sig_type=std_logic lab=VPWR}
