v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_inv_x8: Y = !A, 8 parallel fingers (one device of mult=8 per type)} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {opin.sym} -200 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VPWR}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP
W=0.96
L=0.19
nf=1
mult=8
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
C {lab_pin.sym} 20 -150 0 0 {name=lMPs sig_type=std_logic lab=Y}
N 20 -230 20 -250 {lab=VPWR}
C {lab_pin.sym} 20 -250 0 0 {name=lMPd sig_type=std_logic lab=VPWR}
N -20 -200 -40 -200 {lab=A}
C {lab_pin.sym} -40 -200 0 0 {name=lMPg sig_type=std_logic lab=A}
N 20 -200 50 -200 {lab=VPWR}
C {lab_pin.sym} 50 -200 0 1 {name=lMPb sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -200 0 0 {name=MN
W=0.42
L=0.15
nf=1
mult=8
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
C {lab_pin.sym} 200 -150 0 0 {name=lMNs sig_type=std_logic lab=VGND}
N 200 -230 200 -250 {lab=Y}
C {lab_pin.sym} 200 -250 0 0 {name=lMNd sig_type=std_logic lab=Y}
N 160 -200 140 -200 {lab=A}
C {lab_pin.sym} 140 -200 0 0 {name=lMNg sig_type=std_logic lab=A}
N 200 -200 230 -200 {lab=VGND}
C {lab_pin.sym} 230 -200 0 1 {name=lMNb sig_type=std_logic lab=VGND}
