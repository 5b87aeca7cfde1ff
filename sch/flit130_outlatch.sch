v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_outlatch} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=CLKB}
C {opin.sym} -200 -210 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VPWR}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPC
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
N 20 -230 20 -250 {lab=VPWR}
C {lab_pin.sym} 20 -250 0 0 {name=l1 sig_type=std_logic lab=VPWR}
N 20 -170 20 -150 {lab=mp1}
C {lab_pin.sym} 20 -150 0 0 {name=l2 sig_type=std_logic lab=mp1}
N -20 -200 -40 -200 {lab=CLKB}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=CLKB}
N 20 -200 50 -200 {lab=VPWR}
C {lab_pin.sym} 50 -200 0 1 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 0 {name=MPD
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
N 200 -230 200 -250 {lab=mp1}
C {lab_pin.sym} 200 -250 0 0 {name=l5 sig_type=std_logic lab=mp1}
N 200 -170 200 -150 {lab=X}
C {lab_pin.sym} 200 -150 0 0 {name=l6 sig_type=std_logic lab=X}
N 160 -200 140 -200 {lab=D}
C {lab_pin.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=D}
N 200 -200 230 -200 {lab=VPWR}
C {lab_pin.sym} 230 -200 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 0 {name=MND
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
N 380 -230 380 -250 {lab=X}
C {lab_pin.sym} 380 -250 0 0 {name=l9 sig_type=std_logic lab=X}
N 380 -170 380 -150 {lab=mn1}
C {lab_pin.sym} 380 -150 0 0 {name=l10 sig_type=std_logic lab=mn1}
N 340 -200 320 -200 {lab=D}
C {lab_pin.sym} 320 -200 0 0 {name=l11 sig_type=std_logic lab=D}
N 380 -200 410 -200 {lab=VGND}
C {lab_pin.sym} 410 -200 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -200 0 0 {name=MNC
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
N 560 -230 560 -250 {lab=mn1}
C {lab_pin.sym} 560 -250 0 0 {name=l13 sig_type=std_logic lab=mn1}
N 560 -170 560 -150 {lab=VGND}
C {lab_pin.sym} 560 -150 0 0 {name=l14 sig_type=std_logic lab=VGND}
N 520 -200 500 -200 {lab=CLK}
C {lab_pin.sym} 500 -200 0 0 {name=l15 sig_type=std_logic lab=CLK}
N 560 -200 590 -200 {lab=VGND}
C {lab_pin.sym} 590 -200 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MPS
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
N 740 -230 740 -250 {lab=VPWR}
C {lab_pin.sym} 740 -250 0 0 {name=l17 sig_type=std_logic lab=VPWR}
N 740 -170 740 -150 {lab=Y}
C {lab_pin.sym} 740 -150 0 0 {name=l18 sig_type=std_logic lab=Y}
N 700 -200 680 -200 {lab=X}
C {lab_pin.sym} 680 -200 0 0 {name=l19 sig_type=std_logic lab=X}
N 740 -200 770 -200 {lab=VPWR}
C {lab_pin.sym} 770 -200 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MNS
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
N 920 -230 920 -250 {lab=Y}
C {lab_pin.sym} 920 -250 0 0 {name=l21 sig_type=std_logic lab=Y}
N 920 -170 920 -150 {lab=VGND}
C {lab_pin.sym} 920 -150 0 0 {name=l22 sig_type=std_logic lab=VGND}
N 880 -200 860 -200 {lab=X}
C {lab_pin.sym} 860 -200 0 0 {name=l23 sig_type=std_logic lab=X}
N 920 -200 950 -200 {lab=VGND}
C {lab_pin.sym} 950 -200 0 1 {name=l24 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MPF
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
N 1100 -230 1100 -250 {lab=mp2}
C {lab_pin.sym} 1100 -250 0 0 {name=l25 sig_type=std_logic lab=mp2}
N 1100 -170 1100 -150 {lab=X}
C {lab_pin.sym} 1100 -150 0 0 {name=l26 sig_type=std_logic lab=X}
N 1060 -200 1040 -200 {lab=Y}
C {lab_pin.sym} 1040 -200 0 0 {name=l27 sig_type=std_logic lab=Y}
N 1100 -200 1130 -200 {lab=VPWR}
C {lab_pin.sym} 1130 -200 0 1 {name=l28 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -200 0 0 {name=MPFC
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
N 1280 -230 1280 -250 {lab=VPWR}
C {lab_pin.sym} 1280 -250 0 0 {name=l29 sig_type=std_logic lab=VPWR}
N 1280 -170 1280 -150 {lab=mp2}
C {lab_pin.sym} 1280 -150 0 0 {name=l30 sig_type=std_logic lab=mp2}
N 1240 -200 1220 -200 {lab=CLK}
C {lab_pin.sym} 1220 -200 0 0 {name=l31 sig_type=std_logic lab=CLK}
N 1280 -200 1310 -200 {lab=VPWR}
C {lab_pin.sym} 1310 -200 0 1 {name=l32 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -200 0 0 {name=MNF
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
N 1460 -230 1460 -250 {lab=X}
C {lab_pin.sym} 1460 -250 0 0 {name=l33 sig_type=std_logic lab=X}
N 1460 -170 1460 -150 {lab=mn2}
C {lab_pin.sym} 1460 -150 0 0 {name=l34 sig_type=std_logic lab=mn2}
N 1420 -200 1400 -200 {lab=Y}
C {lab_pin.sym} 1400 -200 0 0 {name=l35 sig_type=std_logic lab=Y}
N 1460 -200 1490 -200 {lab=VGND}
C {lab_pin.sym} 1490 -200 0 1 {name=l36 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -200 0 0 {name=MNFC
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
N 1640 -230 1640 -250 {lab=mn2}
C {lab_pin.sym} 1640 -250 0 0 {name=l37 sig_type=std_logic lab=mn2}
N 1640 -170 1640 -150 {lab=VGND}
C {lab_pin.sym} 1640 -150 0 0 {name=l38 sig_type=std_logic lab=VGND}
N 1600 -200 1580 -200 {lab=CLKB}
C {lab_pin.sym} 1580 -200 0 0 {name=l39 sig_type=std_logic lab=CLKB}
N 1640 -200 1670 -200 {lab=VGND}
C {lab_pin.sym} 1670 -200 0 1 {name=l40 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPO
W=1.92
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
N 1820 -230 1820 -250 {lab=VPWR}
C {lab_pin.sym} 1820 -250 0 0 {name=l41 sig_type=std_logic lab=VPWR}
N 1820 -170 1820 -150 {lab=Q}
C {lab_pin.sym} 1820 -150 0 0 {name=l42 sig_type=std_logic lab=Q}
N 1780 -200 1760 -200 {lab=X}
C {lab_pin.sym} 1760 -200 0 0 {name=l43 sig_type=std_logic lab=X}
N 1820 -200 1850 -200 {lab=VPWR}
C {lab_pin.sym} 1850 -200 0 1 {name=l44 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -200 0 0 {name=MNO
W=0.84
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
N 2000 -230 2000 -250 {lab=Q}
C {lab_pin.sym} 2000 -250 0 0 {name=l45 sig_type=std_logic lab=Q}
N 2000 -170 2000 -150 {lab=VGND}
C {lab_pin.sym} 2000 -150 0 0 {name=l46 sig_type=std_logic lab=VGND}
N 1960 -200 1940 -200 {lab=X}
C {lab_pin.sym} 1940 -200 0 0 {name=l47 sig_type=std_logic lab=X}
N 2000 -200 2030 -200 {lab=VGND}
C {lab_pin.sym} 2030 -200 0 1 {name=l48 sig_type=std_logic lab=VGND}
