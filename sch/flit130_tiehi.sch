v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_tiehi} 0 -420 0 0 0.5 0.5 {}
C {opin.sym} -200 -300 0 0 {name=p1 lab=HI}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VPWR}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MN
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
N 20 -230 20 -250 {lab=tn}
C {lab_pin.sym} 20 -250 0 0 {name=l4 sig_type=std_logic lab=tn}
N 20 -170 20 -150 {lab=VGND}
C {lab_pin.sym} 20 -150 0 0 {name=l5 sig_type=std_logic lab=VGND}
N -20 -200 -40 -200 {lab=tn}
C {lab_pin.sym} -40 -200 0 0 {name=l6 sig_type=std_logic lab=tn}
N 20 -200 50 -200 {lab=VGND}
C {lab_pin.sym} 50 -200 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 0 {name=MP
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
N 200 -170 200 -150 {lab=HI}
C {lab_pin.sym} 200 -150 0 0 {name=l8 sig_type=std_logic lab=HI}
N 200 -230 200 -250 {lab=VPWR}
C {lab_pin.sym} 200 -250 0 0 {name=l9 sig_type=std_logic lab=VPWR}
N 160 -200 140 -200 {lab=tn}
C {lab_pin.sym} 140 -200 0 0 {name=l10 sig_type=std_logic lab=tn}
N 200 -200 230 -200 {lab=VPWR}
C {lab_pin.sym} 230 -200 0 1 {name=l11 sig_type=std_logic lab=VPWR}
