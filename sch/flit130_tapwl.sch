v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flit130_tapwl: tap with word-line feedthrough (no devices)} 0 -420 0 0 0.5 0.5 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=WWL}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=WWLB}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=VPWR}
C {iopin.sym} -200 -270 0 0 {name=p4 lab=VGND}
