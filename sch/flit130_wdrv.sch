v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_wdrv} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=WE}
C {opin.sym} -200 -240 0 0 {name=p3 lab=WBL}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VPWR}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MNWE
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
N 20 -230 20 -250 {lab=NB}
C {lab_pin.sym} 20 -250 0 0 {name=l1 sig_type=std_logic lab=NB}
N 20 -170 20 -150 {lab=mid}
C {lab_pin.sym} 20 -150 0 0 {name=l2 sig_type=std_logic lab=mid}
N -20 -200 -40 -200 {lab=WE}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=WE}
N 20 -200 50 -200 {lab=VGND}
C {lab_pin.sym} 50 -200 0 1 {name=l4 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -200 0 0 {name=MND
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
N 200 -230 200 -250 {lab=mid}
C {lab_pin.sym} 200 -250 0 0 {name=l5 sig_type=std_logic lab=mid}
N 200 -170 200 -150 {lab=VGND}
C {lab_pin.sym} 200 -150 0 0 {name=l6 sig_type=std_logic lab=VGND}
N 160 -200 140 -200 {lab=D}
C {lab_pin.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=D}
N 200 -200 230 -200 {lab=VGND}
C {lab_pin.sym} 230 -200 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MPD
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
N 380 -230 380 -250 {lab=VPWR}
C {lab_pin.sym} 380 -250 0 0 {name=l9 sig_type=std_logic lab=VPWR}
N 380 -170 380 -150 {lab=NB}
C {lab_pin.sym} 380 -150 0 0 {name=l10 sig_type=std_logic lab=NB}
N 340 -200 320 -200 {lab=D}
C {lab_pin.sym} 320 -200 0 0 {name=l11 sig_type=std_logic lab=D}
N 380 -200 410 -200 {lab=VPWR}
C {lab_pin.sym} 410 -200 0 1 {name=l12 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MPWE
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
N 560 -230 560 -250 {lab=VPWR}
C {lab_pin.sym} 560 -250 0 0 {name=l13 sig_type=std_logic lab=VPWR}
N 560 -170 560 -150 {lab=NB}
C {lab_pin.sym} 560 -150 0 0 {name=l14 sig_type=std_logic lab=NB}
N 520 -200 500 -200 {lab=WE}
C {lab_pin.sym} 500 -200 0 0 {name=l15 sig_type=std_logic lab=WE}
N 560 -200 590 -200 {lab=VPWR}
C {lab_pin.sym} 590 -200 0 1 {name=l16 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MPI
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
N 740 -230 740 -250 {lab=VPWR}
C {lab_pin.sym} 740 -250 0 0 {name=l17 sig_type=std_logic lab=VPWR}
N 740 -170 740 -150 {lab=WBL}
C {lab_pin.sym} 740 -150 0 0 {name=l18 sig_type=std_logic lab=WBL}
N 700 -200 680 -200 {lab=NB}
C {lab_pin.sym} 680 -200 0 0 {name=l19 sig_type=std_logic lab=NB}
N 740 -200 770 -200 {lab=VPWR}
C {lab_pin.sym} 770 -200 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MNI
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
N 920 -230 920 -250 {lab=WBL}
C {lab_pin.sym} 920 -250 0 0 {name=l21 sig_type=std_logic lab=WBL}
N 920 -170 920 -150 {lab=VGND}
C {lab_pin.sym} 920 -150 0 0 {name=l22 sig_type=std_logic lab=VGND}
N 880 -200 860 -200 {lab=NB}
C {lab_pin.sym} 860 -200 0 0 {name=l23 sig_type=std_logic lab=NB}
N 920 -200 950 -200 {lab=VGND}
C {lab_pin.sym} 950 -200 0 1 {name=l24 sig_type=std_logic lab=VGND}
