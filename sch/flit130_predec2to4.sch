v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_predec2to4} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=A1}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=EN}
C {opin.sym} -200 -210 0 0 {name=p4 lab=Y0}
C {opin.sym} -200 -180 0 0 {name=p5 lab=Y1}
C {opin.sym} -200 -150 0 0 {name=p6 lab=Y2}
C {opin.sym} -200 -120 0 0 {name=p7 lab=Y3}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=VPWR}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPI0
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
N 20 -170 20 -150 {lab=A0B}
C {lab_pin.sym} 20 -150 0 0 {name=l1 sig_type=std_logic lab=A0B}
N 20 -230 20 -250 {lab=VPWR}
C {lab_pin.sym} 20 -250 0 0 {name=l2 sig_type=std_logic lab=VPWR}
N -20 -200 -40 -200 {lab=A0}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=A0}
N 20 -200 50 -200 {lab=VPWR}
C {lab_pin.sym} 50 -200 0 1 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -200 0 0 {name=MNI0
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
N 200 -170 200 -150 {lab=VGND}
C {lab_pin.sym} 200 -150 0 0 {name=l5 sig_type=std_logic lab=VGND}
N 200 -230 200 -250 {lab=A0B}
C {lab_pin.sym} 200 -250 0 0 {name=l6 sig_type=std_logic lab=A0B}
N 160 -200 140 -200 {lab=A0}
C {lab_pin.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=A0}
N 200 -200 230 -200 {lab=VGND}
C {lab_pin.sym} 230 -200 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MPI1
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
N 380 -170 380 -150 {lab=A1B}
C {lab_pin.sym} 380 -150 0 0 {name=l9 sig_type=std_logic lab=A1B}
N 380 -230 380 -250 {lab=VPWR}
C {lab_pin.sym} 380 -250 0 0 {name=l10 sig_type=std_logic lab=VPWR}
N 340 -200 320 -200 {lab=A1}
C {lab_pin.sym} 320 -200 0 0 {name=l11 sig_type=std_logic lab=A1}
N 380 -200 410 -200 {lab=VPWR}
C {lab_pin.sym} 410 -200 0 1 {name=l12 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -200 0 0 {name=MNI1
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
N 560 -170 560 -150 {lab=VGND}
C {lab_pin.sym} 560 -150 0 0 {name=l13 sig_type=std_logic lab=VGND}
N 560 -230 560 -250 {lab=A1B}
C {lab_pin.sym} 560 -250 0 0 {name=l14 sig_type=std_logic lab=A1B}
N 520 -200 500 -200 {lab=A1}
C {lab_pin.sym} 500 -200 0 0 {name=l15 sig_type=std_logic lab=A1}
N 560 -200 590 -200 {lab=VGND}
C {lab_pin.sym} 590 -200 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MP0A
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
N 740 -170 740 -150 {lab=nout0}
C {lab_pin.sym} 740 -150 0 0 {name=l17 sig_type=std_logic lab=nout0}
N 740 -230 740 -250 {lab=VPWR}
C {lab_pin.sym} 740 -250 0 0 {name=l18 sig_type=std_logic lab=VPWR}
N 700 -200 680 -200 {lab=A0B}
C {lab_pin.sym} 680 -200 0 0 {name=l19 sig_type=std_logic lab=A0B}
N 740 -200 770 -200 {lab=VPWR}
C {lab_pin.sym} 770 -200 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP0B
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
N 920 -170 920 -150 {lab=nout0}
C {lab_pin.sym} 920 -150 0 0 {name=l21 sig_type=std_logic lab=nout0}
N 920 -230 920 -250 {lab=VPWR}
C {lab_pin.sym} 920 -250 0 0 {name=l22 sig_type=std_logic lab=VPWR}
N 880 -200 860 -200 {lab=A1B}
C {lab_pin.sym} 860 -200 0 0 {name=l23 sig_type=std_logic lab=A1B}
N 920 -200 950 -200 {lab=VPWR}
C {lab_pin.sym} 950 -200 0 1 {name=l24 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0E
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
N 20 30 20 50 {lab=nout0}
C {lab_pin.sym} 20 50 0 0 {name=l25 sig_type=std_logic lab=nout0}
N 20 -30 20 -50 {lab=VPWR}
C {lab_pin.sym} 20 -50 0 0 {name=l26 sig_type=std_logic lab=VPWR}
N -20 0 -40 0 {lab=EN}
C {lab_pin.sym} -40 0 0 0 {name=l27 sig_type=std_logic lab=EN}
N 20 0 50 0 {lab=VPWR}
C {lab_pin.sym} 50 0 0 1 {name=l28 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=MN0A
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
N 200 30 200 50 {lab=m0a}
C {lab_pin.sym} 200 50 0 0 {name=l29 sig_type=std_logic lab=m0a}
N 200 -30 200 -50 {lab=nout0}
C {lab_pin.sym} 200 -50 0 0 {name=l30 sig_type=std_logic lab=nout0}
N 160 0 140 0 {lab=A0B}
C {lab_pin.sym} 140 0 0 0 {name=l31 sig_type=std_logic lab=A0B}
N 200 0 230 0 {lab=VGND}
C {lab_pin.sym} 230 0 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=MN0B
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
N 380 30 380 50 {lab=m0b}
C {lab_pin.sym} 380 50 0 0 {name=l33 sig_type=std_logic lab=m0b}
N 380 -30 380 -50 {lab=m0a}
C {lab_pin.sym} 380 -50 0 0 {name=l34 sig_type=std_logic lab=m0a}
N 340 0 320 0 {lab=A1B}
C {lab_pin.sym} 320 0 0 0 {name=l35 sig_type=std_logic lab=A1B}
N 380 0 410 0 {lab=VGND}
C {lab_pin.sym} 410 0 0 1 {name=l36 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=MN0E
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
N 560 -30 560 -50 {lab=m0b}
C {lab_pin.sym} 560 -50 0 0 {name=l38 sig_type=std_logic lab=m0b}
N 520 0 500 0 {lab=EN}
C {lab_pin.sym} 500 0 0 0 {name=l39 sig_type=std_logic lab=EN}
N 560 0 590 0 {lab=VGND}
C {lab_pin.sym} 590 0 0 1 {name=l40 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP0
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
N 740 30 740 50 {lab=Y0}
C {lab_pin.sym} 740 50 0 0 {name=l41 sig_type=std_logic lab=Y0}
N 740 -30 740 -50 {lab=VPWR}
C {lab_pin.sym} 740 -50 0 0 {name=l42 sig_type=std_logic lab=VPWR}
N 700 0 680 0 {lab=nout0}
C {lab_pin.sym} 680 0 0 0 {name=l43 sig_type=std_logic lab=nout0}
N 740 0 770 0 {lab=VPWR}
C {lab_pin.sym} 770 0 0 1 {name=l44 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN0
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
N 920 -30 920 -50 {lab=Y0}
C {lab_pin.sym} 920 -50 0 0 {name=l46 sig_type=std_logic lab=Y0}
N 880 0 860 0 {lab=nout0}
C {lab_pin.sym} 860 0 0 0 {name=l47 sig_type=std_logic lab=nout0}
N 920 0 950 0 {lab=VGND}
C {lab_pin.sym} 950 0 0 1 {name=l48 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1A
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
N 20 230 20 250 {lab=nout1}
C {lab_pin.sym} 20 250 0 0 {name=l49 sig_type=std_logic lab=nout1}
N 20 170 20 150 {lab=VPWR}
C {lab_pin.sym} 20 150 0 0 {name=l50 sig_type=std_logic lab=VPWR}
N -20 200 -40 200 {lab=A0}
C {lab_pin.sym} -40 200 0 0 {name=l51 sig_type=std_logic lab=A0}
N 20 200 50 200 {lab=VPWR}
C {lab_pin.sym} 50 200 0 1 {name=l52 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 180 200 0 0 {name=MP1B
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
N 200 230 200 250 {lab=nout1}
C {lab_pin.sym} 200 250 0 0 {name=l53 sig_type=std_logic lab=nout1}
N 200 170 200 150 {lab=VPWR}
C {lab_pin.sym} 200 150 0 0 {name=l54 sig_type=std_logic lab=VPWR}
N 160 200 140 200 {lab=A1B}
C {lab_pin.sym} 140 200 0 0 {name=l55 sig_type=std_logic lab=A1B}
N 200 200 230 200 {lab=VPWR}
C {lab_pin.sym} 230 200 0 1 {name=l56 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MP1E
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
N 380 230 380 250 {lab=nout1}
C {lab_pin.sym} 380 250 0 0 {name=l57 sig_type=std_logic lab=nout1}
N 380 170 380 150 {lab=VPWR}
C {lab_pin.sym} 380 150 0 0 {name=l58 sig_type=std_logic lab=VPWR}
N 340 200 320 200 {lab=EN}
C {lab_pin.sym} 320 200 0 0 {name=l59 sig_type=std_logic lab=EN}
N 380 200 410 200 {lab=VPWR}
C {lab_pin.sym} 410 200 0 1 {name=l60 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 200 0 0 {name=MN1A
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
N 560 230 560 250 {lab=m1a}
C {lab_pin.sym} 560 250 0 0 {name=l61 sig_type=std_logic lab=m1a}
N 560 170 560 150 {lab=nout1}
C {lab_pin.sym} 560 150 0 0 {name=l62 sig_type=std_logic lab=nout1}
N 520 200 500 200 {lab=A0}
C {lab_pin.sym} 500 200 0 0 {name=l63 sig_type=std_logic lab=A0}
N 560 200 590 200 {lab=VGND}
C {lab_pin.sym} 590 200 0 1 {name=l64 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MN1B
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
N 740 230 740 250 {lab=m1b}
C {lab_pin.sym} 740 250 0 0 {name=l65 sig_type=std_logic lab=m1b}
N 740 170 740 150 {lab=m1a}
C {lab_pin.sym} 740 150 0 0 {name=l66 sig_type=std_logic lab=m1a}
N 700 200 680 200 {lab=A1B}
C {lab_pin.sym} 680 200 0 0 {name=l67 sig_type=std_logic lab=A1B}
N 740 200 770 200 {lab=VGND}
C {lab_pin.sym} 770 200 0 1 {name=l68 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MN1E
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
N 920 230 920 250 {lab=VGND}
C {lab_pin.sym} 920 250 0 0 {name=l69 sig_type=std_logic lab=VGND}
N 920 170 920 150 {lab=m1b}
C {lab_pin.sym} 920 150 0 0 {name=l70 sig_type=std_logic lab=m1b}
N 880 200 860 200 {lab=EN}
C {lab_pin.sym} 860 200 0 0 {name=l71 sig_type=std_logic lab=EN}
N 920 200 950 200 {lab=VGND}
C {lab_pin.sym} 950 200 0 1 {name=l72 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1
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
N 20 430 20 450 {lab=Y1}
C {lab_pin.sym} 20 450 0 0 {name=l73 sig_type=std_logic lab=Y1}
N 20 370 20 350 {lab=VPWR}
C {lab_pin.sym} 20 350 0 0 {name=l74 sig_type=std_logic lab=VPWR}
N -20 400 -40 400 {lab=nout1}
C {lab_pin.sym} -40 400 0 0 {name=l75 sig_type=std_logic lab=nout1}
N 20 400 50 400 {lab=VPWR}
C {lab_pin.sym} 50 400 0 1 {name=l76 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 400 0 0 {name=MN1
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
N 200 430 200 450 {lab=VGND}
C {lab_pin.sym} 200 450 0 0 {name=l77 sig_type=std_logic lab=VGND}
N 200 370 200 350 {lab=Y1}
C {lab_pin.sym} 200 350 0 0 {name=l78 sig_type=std_logic lab=Y1}
N 160 400 140 400 {lab=nout1}
C {lab_pin.sym} 140 400 0 0 {name=l79 sig_type=std_logic lab=nout1}
N 200 400 230 400 {lab=VGND}
C {lab_pin.sym} 230 400 0 1 {name=l80 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MP2A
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
N 380 430 380 450 {lab=nout2}
C {lab_pin.sym} 380 450 0 0 {name=l81 sig_type=std_logic lab=nout2}
N 380 370 380 350 {lab=VPWR}
C {lab_pin.sym} 380 350 0 0 {name=l82 sig_type=std_logic lab=VPWR}
N 340 400 320 400 {lab=A0B}
C {lab_pin.sym} 320 400 0 0 {name=l83 sig_type=std_logic lab=A0B}
N 380 400 410 400 {lab=VPWR}
C {lab_pin.sym} 410 400 0 1 {name=l84 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 540 400 0 0 {name=MP2B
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
N 560 430 560 450 {lab=nout2}
C {lab_pin.sym} 560 450 0 0 {name=l85 sig_type=std_logic lab=nout2}
N 560 370 560 350 {lab=VPWR}
C {lab_pin.sym} 560 350 0 0 {name=l86 sig_type=std_logic lab=VPWR}
N 520 400 500 400 {lab=A1}
C {lab_pin.sym} 500 400 0 0 {name=l87 sig_type=std_logic lab=A1}
N 560 400 590 400 {lab=VPWR}
C {lab_pin.sym} 590 400 0 1 {name=l88 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MP2E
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
N 740 430 740 450 {lab=nout2}
C {lab_pin.sym} 740 450 0 0 {name=l89 sig_type=std_logic lab=nout2}
N 740 370 740 350 {lab=VPWR}
C {lab_pin.sym} 740 350 0 0 {name=l90 sig_type=std_logic lab=VPWR}
N 700 400 680 400 {lab=EN}
C {lab_pin.sym} 680 400 0 0 {name=l91 sig_type=std_logic lab=EN}
N 740 400 770 400 {lab=VPWR}
C {lab_pin.sym} 770 400 0 1 {name=l92 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MN2A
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
N 920 430 920 450 {lab=m2a}
C {lab_pin.sym} 920 450 0 0 {name=l93 sig_type=std_logic lab=m2a}
N 920 370 920 350 {lab=nout2}
C {lab_pin.sym} 920 350 0 0 {name=l94 sig_type=std_logic lab=nout2}
N 880 400 860 400 {lab=A0B}
C {lab_pin.sym} 860 400 0 0 {name=l95 sig_type=std_logic lab=A0B}
N 920 400 950 400 {lab=VGND}
C {lab_pin.sym} 950 400 0 1 {name=l96 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN2B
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
N 20 630 20 650 {lab=m2b}
C {lab_pin.sym} 20 650 0 0 {name=l97 sig_type=std_logic lab=m2b}
N 20 570 20 550 {lab=m2a}
C {lab_pin.sym} 20 550 0 0 {name=l98 sig_type=std_logic lab=m2a}
N -20 600 -40 600 {lab=A1}
C {lab_pin.sym} -40 600 0 0 {name=l99 sig_type=std_logic lab=A1}
N 20 600 50 600 {lab=VGND}
C {lab_pin.sym} 50 600 0 1 {name=l100 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 600 0 0 {name=MN2E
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
N 200 630 200 650 {lab=VGND}
C {lab_pin.sym} 200 650 0 0 {name=l101 sig_type=std_logic lab=VGND}
N 200 570 200 550 {lab=m2b}
C {lab_pin.sym} 200 550 0 0 {name=l102 sig_type=std_logic lab=m2b}
N 160 600 140 600 {lab=EN}
C {lab_pin.sym} 140 600 0 0 {name=l103 sig_type=std_logic lab=EN}
N 200 600 230 600 {lab=VGND}
C {lab_pin.sym} 230 600 0 1 {name=l104 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MP2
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
N 380 630 380 650 {lab=Y2}
C {lab_pin.sym} 380 650 0 0 {name=l105 sig_type=std_logic lab=Y2}
N 380 570 380 550 {lab=VPWR}
C {lab_pin.sym} 380 550 0 0 {name=l106 sig_type=std_logic lab=VPWR}
N 340 600 320 600 {lab=nout2}
C {lab_pin.sym} 320 600 0 0 {name=l107 sig_type=std_logic lab=nout2}
N 380 600 410 600 {lab=VPWR}
C {lab_pin.sym} 410 600 0 1 {name=l108 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 600 0 0 {name=MN2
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
N 560 630 560 650 {lab=VGND}
C {lab_pin.sym} 560 650 0 0 {name=l109 sig_type=std_logic lab=VGND}
N 560 570 560 550 {lab=Y2}
C {lab_pin.sym} 560 550 0 0 {name=l110 sig_type=std_logic lab=Y2}
N 520 600 500 600 {lab=nout2}
C {lab_pin.sym} 500 600 0 0 {name=l111 sig_type=std_logic lab=nout2}
N 560 600 590 600 {lab=VGND}
C {lab_pin.sym} 590 600 0 1 {name=l112 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MP3A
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
N 740 630 740 650 {lab=nout3}
C {lab_pin.sym} 740 650 0 0 {name=l113 sig_type=std_logic lab=nout3}
N 740 570 740 550 {lab=VPWR}
C {lab_pin.sym} 740 550 0 0 {name=l114 sig_type=std_logic lab=VPWR}
N 700 600 680 600 {lab=A0}
C {lab_pin.sym} 680 600 0 0 {name=l115 sig_type=std_logic lab=A0}
N 740 600 770 600 {lab=VPWR}
C {lab_pin.sym} 770 600 0 1 {name=l116 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MP3B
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
N 920 630 920 650 {lab=nout3}
C {lab_pin.sym} 920 650 0 0 {name=l117 sig_type=std_logic lab=nout3}
N 920 570 920 550 {lab=VPWR}
C {lab_pin.sym} 920 550 0 0 {name=l118 sig_type=std_logic lab=VPWR}
N 880 600 860 600 {lab=A1}
C {lab_pin.sym} 860 600 0 0 {name=l119 sig_type=std_logic lab=A1}
N 920 600 950 600 {lab=VPWR}
C {lab_pin.sym} 950 600 0 1 {name=l120 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3E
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
N 20 830 20 850 {lab=nout3}
C {lab_pin.sym} 20 850 0 0 {name=l121 sig_type=std_logic lab=nout3}
N 20 770 20 750 {lab=VPWR}
C {lab_pin.sym} 20 750 0 0 {name=l122 sig_type=std_logic lab=VPWR}
N -20 800 -40 800 {lab=EN}
C {lab_pin.sym} -40 800 0 0 {name=l123 sig_type=std_logic lab=EN}
N 20 800 50 800 {lab=VPWR}
C {lab_pin.sym} 50 800 0 1 {name=l124 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 800 0 0 {name=MN3A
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
N 200 830 200 850 {lab=m3a}
C {lab_pin.sym} 200 850 0 0 {name=l125 sig_type=std_logic lab=m3a}
N 200 770 200 750 {lab=nout3}
C {lab_pin.sym} 200 750 0 0 {name=l126 sig_type=std_logic lab=nout3}
N 160 800 140 800 {lab=A0}
C {lab_pin.sym} 140 800 0 0 {name=l127 sig_type=std_logic lab=A0}
N 200 800 230 800 {lab=VGND}
C {lab_pin.sym} 230 800 0 1 {name=l128 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 800 0 0 {name=MN3B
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
N 380 830 380 850 {lab=m3b}
C {lab_pin.sym} 380 850 0 0 {name=l129 sig_type=std_logic lab=m3b}
N 380 770 380 750 {lab=m3a}
C {lab_pin.sym} 380 750 0 0 {name=l130 sig_type=std_logic lab=m3a}
N 340 800 320 800 {lab=A1}
C {lab_pin.sym} 320 800 0 0 {name=l131 sig_type=std_logic lab=A1}
N 380 800 410 800 {lab=VGND}
C {lab_pin.sym} 410 800 0 1 {name=l132 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 800 0 0 {name=MN3E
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
N 560 830 560 850 {lab=VGND}
C {lab_pin.sym} 560 850 0 0 {name=l133 sig_type=std_logic lab=VGND}
N 560 770 560 750 {lab=m3b}
C {lab_pin.sym} 560 750 0 0 {name=l134 sig_type=std_logic lab=m3b}
N 520 800 500 800 {lab=EN}
C {lab_pin.sym} 500 800 0 0 {name=l135 sig_type=std_logic lab=EN}
N 560 800 590 800 {lab=VGND}
C {lab_pin.sym} 590 800 0 1 {name=l136 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MP3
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
N 740 830 740 850 {lab=Y3}
C {lab_pin.sym} 740 850 0 0 {name=l137 sig_type=std_logic lab=Y3}
N 740 770 740 750 {lab=VPWR}
C {lab_pin.sym} 740 750 0 0 {name=l138 sig_type=std_logic lab=VPWR}
N 700 800 680 800 {lab=nout3}
C {lab_pin.sym} 680 800 0 0 {name=l139 sig_type=std_logic lab=nout3}
N 740 800 770 800 {lab=VPWR}
C {lab_pin.sym} 770 800 0 1 {name=l140 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MN3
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
N 920 830 920 850 {lab=VGND}
C {lab_pin.sym} 920 850 0 0 {name=l141 sig_type=std_logic lab=VGND}
N 920 770 920 750 {lab=Y3}
C {lab_pin.sym} 920 750 0 0 {name=l142 sig_type=std_logic lab=Y3}
N 880 800 860 800 {lab=nout3}
C {lab_pin.sym} 860 800 0 0 {name=l143 sig_type=std_logic lab=nout3}
N 920 800 950 800 {lab=VGND}
C {lab_pin.sym} 950 800 0 1 {name=l144 sig_type=std_logic lab=VGND}
