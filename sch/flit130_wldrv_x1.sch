v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_wldrv_x1} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=C}
C {opin.sym} -200 -210 0 0 {name=p4 lab=WWL}
C {opin.sym} -200 -180 0 0 {name=p5 lab=WWLB}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VPWR}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA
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
N 20 -170 20 -150 {lab=Y}
C {lab_pin.sym} 20 -150 0 0 {name=l1 sig_type=std_logic lab=Y}
N 20 -230 20 -250 {lab=VPWR}
C {lab_pin.sym} 20 -250 0 0 {name=l2 sig_type=std_logic lab=VPWR}
N -20 -200 -40 -200 {lab=A}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 -200 50 -200 {lab=VPWR}
C {lab_pin.sym} 50 -200 0 1 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 0 {name=MPB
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
N 200 -170 200 -150 {lab=Y}
C {lab_pin.sym} 200 -150 0 0 {name=l5 sig_type=std_logic lab=Y}
N 200 -230 200 -250 {lab=VPWR}
C {lab_pin.sym} 200 -250 0 0 {name=l6 sig_type=std_logic lab=VPWR}
N 160 -200 140 -200 {lab=B}
C {lab_pin.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=B}
N 200 -200 230 -200 {lab=VPWR}
C {lab_pin.sym} 230 -200 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MPC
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
N 380 -170 380 -150 {lab=Y}
C {lab_pin.sym} 380 -150 0 0 {name=l9 sig_type=std_logic lab=Y}
N 380 -230 380 -250 {lab=VPWR}
C {lab_pin.sym} 380 -250 0 0 {name=l10 sig_type=std_logic lab=VPWR}
N 340 -200 320 -200 {lab=C}
C {lab_pin.sym} 320 -200 0 0 {name=l11 sig_type=std_logic lab=C}
N 380 -200 410 -200 {lab=VPWR}
C {lab_pin.sym} 410 -200 0 1 {name=l12 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -200 0 0 {name=MNA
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
N 560 -170 560 -150 {lab=n1}
C {lab_pin.sym} 560 -150 0 0 {name=l13 sig_type=std_logic lab=n1}
N 560 -230 560 -250 {lab=Y}
C {lab_pin.sym} 560 -250 0 0 {name=l14 sig_type=std_logic lab=Y}
N 520 -200 500 -200 {lab=A}
C {lab_pin.sym} 500 -200 0 0 {name=l15 sig_type=std_logic lab=A}
N 560 -200 590 -200 {lab=VGND}
C {lab_pin.sym} 590 -200 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -200 0 0 {name=MNB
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
N 740 -170 740 -150 {lab=n2}
C {lab_pin.sym} 740 -150 0 0 {name=l17 sig_type=std_logic lab=n2}
N 740 -230 740 -250 {lab=n1}
C {lab_pin.sym} 740 -250 0 0 {name=l18 sig_type=std_logic lab=n1}
N 700 -200 680 -200 {lab=B}
C {lab_pin.sym} 680 -200 0 0 {name=l19 sig_type=std_logic lab=B}
N 740 -200 770 -200 {lab=VGND}
C {lab_pin.sym} 770 -200 0 1 {name=l20 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MNC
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
N 920 -170 920 -150 {lab=VGND}
C {lab_pin.sym} 920 -150 0 0 {name=l21 sig_type=std_logic lab=VGND}
N 920 -230 920 -250 {lab=n2}
C {lab_pin.sym} 920 -250 0 0 {name=l22 sig_type=std_logic lab=n2}
N 880 -200 860 -200 {lab=C}
C {lab_pin.sym} 860 -200 0 0 {name=l23 sig_type=std_logic lab=C}
N 920 -200 950 -200 {lab=VGND}
C {lab_pin.sym} 950 -200 0 1 {name=l24 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
N 20 30 20 50 {lab=WWL}
C {lab_pin.sym} 20 50 0 0 {name=l25 sig_type=std_logic lab=WWL}
N 20 -30 20 -50 {lab=VPWR}
C {lab_pin.sym} 20 -50 0 0 {name=l26 sig_type=std_logic lab=VPWR}
N -20 0 -40 0 {lab=Y}
C {lab_pin.sym} -40 0 0 0 {name=l27 sig_type=std_logic lab=Y}
N 20 0 50 0 {lab=VPWR}
C {lab_pin.sym} 50 0 0 1 {name=l28 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=MN1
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
C {lab_pin.sym} 200 50 0 0 {name=l29 sig_type=std_logic lab=VGND}
N 200 -30 200 -50 {lab=WWL}
C {lab_pin.sym} 200 -50 0 0 {name=l30 sig_type=std_logic lab=WWL}
N 160 0 140 0 {lab=Y}
C {lab_pin.sym} 140 0 0 0 {name=l31 sig_type=std_logic lab=Y}
N 200 0 230 0 {lab=VGND}
C {lab_pin.sym} 230 0 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP2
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
N 380 30 380 50 {lab=YB}
C {lab_pin.sym} 380 50 0 0 {name=l33 sig_type=std_logic lab=YB}
N 380 -30 380 -50 {lab=VPWR}
C {lab_pin.sym} 380 -50 0 0 {name=l34 sig_type=std_logic lab=VPWR}
N 340 0 320 0 {lab=Y}
C {lab_pin.sym} 320 0 0 0 {name=l35 sig_type=std_logic lab=Y}
N 380 0 410 0 {lab=VPWR}
C {lab_pin.sym} 410 0 0 1 {name=l36 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=MN2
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
N 560 30 560 50 {lab=VGND}
C {lab_pin.sym} 560 50 0 0 {name=l37 sig_type=std_logic lab=VGND}
N 560 -30 560 -50 {lab=YB}
C {lab_pin.sym} 560 -50 0 0 {name=l38 sig_type=std_logic lab=YB}
N 520 0 500 0 {lab=Y}
C {lab_pin.sym} 500 0 0 0 {name=l39 sig_type=std_logic lab=Y}
N 560 0 590 0 {lab=VGND}
C {lab_pin.sym} 590 0 0 1 {name=l40 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP3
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
N 740 30 740 50 {lab=WWLB}
C {lab_pin.sym} 740 50 0 0 {name=l41 sig_type=std_logic lab=WWLB}
N 740 -30 740 -50 {lab=VPWR}
C {lab_pin.sym} 740 -50 0 0 {name=l42 sig_type=std_logic lab=VPWR}
N 700 0 680 0 {lab=YB}
C {lab_pin.sym} 680 0 0 0 {name=l43 sig_type=std_logic lab=YB}
N 740 0 770 0 {lab=VPWR}
C {lab_pin.sym} 770 0 0 1 {name=l44 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN3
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
N 920 30 920 50 {lab=VGND}
C {lab_pin.sym} 920 50 0 0 {name=l45 sig_type=std_logic lab=VGND}
N 920 -30 920 -50 {lab=WWLB}
C {lab_pin.sym} 920 -50 0 0 {name=l46 sig_type=std_logic lab=WWLB}
N 880 0 860 0 {lab=YB}
C {lab_pin.sym} 860 0 0 0 {name=l47 sig_type=std_logic lab=YB}
N 920 0 950 0 {lab=VGND}
C {lab_pin.sym} 950 0 0 1 {name=l48 sig_type=std_logic lab=VGND}
