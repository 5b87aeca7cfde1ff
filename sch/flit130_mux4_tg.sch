v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_mux4_tg} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=I0}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=I1}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=I2}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=I3}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=S0}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=S0B}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=S1}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=S1B}
C {opin.sym} -200 -60 0 0 {name=p9 lab=Y}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=VPWR}
C {iopin.sym} -200 0 0 0 {name=p11 lab=VGND}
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
N 20 -170 20 -150 {lab=M0}
C {lab_pin.sym} 20 -150 0 0 {name=l101 sig_type=std_logic lab=M0}
N 20 -230 20 -250 {lab=I1}
C {lab_pin.sym} 20 -250 0 0 {name=l102 sig_type=std_logic lab=I1}
N -20 -200 -40 -200 {lab=S0}
C {lab_pin.sym} -40 -200 0 0 {name=l103 sig_type=std_logic lab=S0}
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
N 200 -170 200 -150 {lab=I0}
C {lab_pin.sym} 200 -150 0 0 {name=l105 sig_type=std_logic lab=I0}
N 200 -230 200 -250 {lab=M0}
C {lab_pin.sym} 200 -250 0 0 {name=l106 sig_type=std_logic lab=M0}
N 160 -200 140 -200 {lab=S0B}
C {lab_pin.sym} 140 -200 0 0 {name=l107 sig_type=std_logic lab=S0B}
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
N 380 -170 380 -150 {lab=I0}
C {lab_pin.sym} 380 -150 0 0 {name=l109 sig_type=std_logic lab=I0}
N 380 -230 380 -250 {lab=M0}
C {lab_pin.sym} 380 -250 0 0 {name=l110 sig_type=std_logic lab=M0}
N 340 -200 320 -200 {lab=S0}
C {lab_pin.sym} 320 -200 0 0 {name=l111 sig_type=std_logic lab=S0}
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
N 560 -170 560 -150 {lab=M0}
C {lab_pin.sym} 560 -150 0 0 {name=l113 sig_type=std_logic lab=M0}
N 560 -230 560 -250 {lab=I1}
C {lab_pin.sym} 560 -250 0 0 {name=l114 sig_type=std_logic lab=I1}
N 520 -200 500 -200 {lab=S0B}
C {lab_pin.sym} 500 -200 0 0 {name=l115 sig_type=std_logic lab=S0B}
N 560 -200 590 -200 {lab=VPWR}
C {lab_pin.sym} 590 -200 0 1 {name=l116 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -200 0 0 {name=MN3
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
N 740 -170 740 -150 {lab=M1}
C {lab_pin.sym} 740 -150 0 0 {name=l117 sig_type=std_logic lab=M1}
N 740 -230 740 -250 {lab=I3}
C {lab_pin.sym} 740 -250 0 0 {name=l118 sig_type=std_logic lab=I3}
N 700 -200 680 -200 {lab=S0}
C {lab_pin.sym} 680 -200 0 0 {name=l119 sig_type=std_logic lab=S0}
N 740 -200 770 -200 {lab=VGND}
C {lab_pin.sym} 770 -200 0 1 {name=l120 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MN4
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
N 920 -170 920 -150 {lab=I2}
C {lab_pin.sym} 920 -150 0 0 {name=l121 sig_type=std_logic lab=I2}
N 920 -230 920 -250 {lab=M1}
C {lab_pin.sym} 920 -250 0 0 {name=l122 sig_type=std_logic lab=M1}
N 880 -200 860 -200 {lab=S0B}
C {lab_pin.sym} 860 -200 0 0 {name=l123 sig_type=std_logic lab=S0B}
N 920 -200 950 -200 {lab=VGND}
C {lab_pin.sym} 950 -200 0 1 {name=l124 sig_type=std_logic lab=VGND}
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
N 1100 -170 1100 -150 {lab=I2}
C {lab_pin.sym} 1100 -150 0 0 {name=l125 sig_type=std_logic lab=I2}
N 1100 -230 1100 -250 {lab=M1}
C {lab_pin.sym} 1100 -250 0 0 {name=l126 sig_type=std_logic lab=M1}
N 1060 -200 1040 -200 {lab=S0}
C {lab_pin.sym} 1040 -200 0 0 {name=l127 sig_type=std_logic lab=S0}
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
N 1280 -170 1280 -150 {lab=M1}
C {lab_pin.sym} 1280 -150 0 0 {name=l129 sig_type=std_logic lab=M1}
N 1280 -230 1280 -250 {lab=I3}
C {lab_pin.sym} 1280 -250 0 0 {name=l130 sig_type=std_logic lab=I3}
N 1240 -200 1220 -200 {lab=S0B}
C {lab_pin.sym} 1220 -200 0 0 {name=l131 sig_type=std_logic lab=S0B}
N 1280 -200 1310 -200 {lab=VPWR}
C {lab_pin.sym} 1310 -200 0 1 {name=l132 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -200 0 0 {name=MN5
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
N 1460 -170 1460 -150 {lab=VGND}
C {lab_pin.sym} 1460 -150 0 0 {name=l133 sig_type=std_logic lab=VGND}
N 1460 -230 1460 -250 {lab=M0B}
C {lab_pin.sym} 1460 -250 0 0 {name=l134 sig_type=std_logic lab=M0B}
N 1420 -200 1400 -200 {lab=M0}
C {lab_pin.sym} 1400 -200 0 0 {name=l135 sig_type=std_logic lab=M0}
N 1460 -200 1490 -200 {lab=VGND}
C {lab_pin.sym} 1490 -200 0 1 {name=l136 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP5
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
N 20 30 20 50 {lab=M0B}
C {lab_pin.sym} 20 50 0 0 {name=l137 sig_type=std_logic lab=M0B}
N 20 -30 20 -50 {lab=VPWR}
C {lab_pin.sym} 20 -50 0 0 {name=l138 sig_type=std_logic lab=VPWR}
N -20 0 -40 0 {lab=M0}
C {lab_pin.sym} -40 0 0 0 {name=l139 sig_type=std_logic lab=M0}
N 20 0 50 0 {lab=VPWR}
C {lab_pin.sym} 50 0 0 1 {name=l140 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=MN6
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
N 200 30 200 50 {lab=VGND}
C {lab_pin.sym} 200 50 0 0 {name=l141 sig_type=std_logic lab=VGND}
N 200 -30 200 -50 {lab=M1B}
C {lab_pin.sym} 200 -50 0 0 {name=l142 sig_type=std_logic lab=M1B}
N 160 0 140 0 {lab=M1}
C {lab_pin.sym} 140 0 0 0 {name=l143 sig_type=std_logic lab=M1}
N 200 0 230 0 {lab=VGND}
C {lab_pin.sym} 230 0 0 1 {name=l144 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP6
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
N 380 30 380 50 {lab=M1B}
C {lab_pin.sym} 380 50 0 0 {name=l145 sig_type=std_logic lab=M1B}
N 380 -30 380 -50 {lab=VPWR}
C {lab_pin.sym} 380 -50 0 0 {name=l146 sig_type=std_logic lab=VPWR}
N 340 0 320 0 {lab=M1}
C {lab_pin.sym} 320 0 0 0 {name=l147 sig_type=std_logic lab=M1}
N 380 0 410 0 {lab=VPWR}
C {lab_pin.sym} 410 0 0 1 {name=l148 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=MN7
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
N 560 30 560 50 {lab=N}
C {lab_pin.sym} 560 50 0 0 {name=l149 sig_type=std_logic lab=N}
N 560 -30 560 -50 {lab=M0B}
C {lab_pin.sym} 560 -50 0 0 {name=l150 sig_type=std_logic lab=M0B}
N 520 0 500 0 {lab=S1B}
C {lab_pin.sym} 500 0 0 0 {name=l151 sig_type=std_logic lab=S1B}
N 560 0 590 0 {lab=VGND}
C {lab_pin.sym} 590 0 0 1 {name=l152 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP7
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
N 740 30 740 50 {lab=M0B}
C {lab_pin.sym} 740 50 0 0 {name=l153 sig_type=std_logic lab=M0B}
N 740 -30 740 -50 {lab=N}
C {lab_pin.sym} 740 -50 0 0 {name=l154 sig_type=std_logic lab=N}
N 700 0 680 0 {lab=S1}
C {lab_pin.sym} 680 0 0 0 {name=l155 sig_type=std_logic lab=S1}
N 740 0 770 0 {lab=VPWR}
C {lab_pin.sym} 770 0 0 1 {name=l156 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN8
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
N 920 30 920 50 {lab=M1B}
C {lab_pin.sym} 920 50 0 0 {name=l157 sig_type=std_logic lab=M1B}
N 920 -30 920 -50 {lab=N}
C {lab_pin.sym} 920 -50 0 0 {name=l158 sig_type=std_logic lab=N}
N 880 0 860 0 {lab=S1}
C {lab_pin.sym} 860 0 0 0 {name=l159 sig_type=std_logic lab=S1}
N 920 0 950 0 {lab=VGND}
C {lab_pin.sym} 950 0 0 1 {name=l160 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP8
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
N 1100 30 1100 50 {lab=N}
C {lab_pin.sym} 1100 50 0 0 {name=l161 sig_type=std_logic lab=N}
N 1100 -30 1100 -50 {lab=M1B}
C {lab_pin.sym} 1100 -50 0 0 {name=l162 sig_type=std_logic lab=M1B}
N 1060 0 1040 0 {lab=S1B}
C {lab_pin.sym} 1040 0 0 0 {name=l163 sig_type=std_logic lab=S1B}
N 1100 0 1130 0 {lab=VPWR}
C {lab_pin.sym} 1130 0 0 1 {name=l164 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=MN9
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
N 1280 30 1280 50 {lab=VGND}
C {lab_pin.sym} 1280 50 0 0 {name=l165 sig_type=std_logic lab=VGND}
N 1280 -30 1280 -50 {lab=Y}
C {lab_pin.sym} 1280 -50 0 0 {name=l166 sig_type=std_logic lab=Y}
N 1240 0 1220 0 {lab=N}
C {lab_pin.sym} 1220 0 0 0 {name=l167 sig_type=std_logic lab=N}
N 1280 0 1310 0 {lab=VGND}
C {lab_pin.sym} 1310 0 0 1 {name=l168 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP9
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
N 1460 30 1460 50 {lab=Y}
C {lab_pin.sym} 1460 50 0 0 {name=l169 sig_type=std_logic lab=Y}
N 1460 -30 1460 -50 {lab=VPWR}
C {lab_pin.sym} 1460 -50 0 0 {name=l170 sig_type=std_logic lab=VPWR}
N 1420 0 1400 0 {lab=N}
C {lab_pin.sym} 1400 0 0 0 {name=l171 sig_type=std_logic lab=N}
N 1460 0 1490 0 {lab=VPWR}
C {lab_pin.sym} 1490 0 0 1 {name=l172 sig_type=std_logic lab=VPWR}
