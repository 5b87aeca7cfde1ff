* flit130 bitcell, schematic level, for the minimum-VDD benches (make minvdd).
* Write C2MOS tristate from WBL, C2MOS feedback, storage inverter.
* Placeholders @..@ are filled by tcl/minvdd.tcl from tcl/sizing.tcl.
* QF is the gate of the feedback input pair: tie QF=Q for the real cell;
* it is a separate port only so that the hold bench can open the loop.
.subckt minvdd_bitcell wbl wwl wwlb q qb qf vpwr vgnd
* write tristate (WWL=1, WWLB=0 drives QB = not WBL)
xmpw1 mp1 wbl  vpwr vpwr @PDEV@ w=@PW@ l=@PL@
xmpw2 qb  wwlb mp1  vpwr @PDEV@ w=@PW@ l=@PL@
xmnw2 qb  wwl  mn1  vgnd @NDEV@ w=@NW@ l=@NL@
xmnw1 mn1 wbl  vgnd vgnd @NDEV@ w=@NW@ l=@NL@
* feedback tristate (enabled when WWL=0, WWLB=1)
xmpf2 qb  wwl  mp2  vpwr @PDEV@ w=@PW@ l=@PL@
xmpf1 mp2 qf   vpwr vpwr @PDEV@ w=@PW@ l=@PL@
xmnf2 qb  wwlb mn2  vgnd @NDEV@ w=@NW@ l=@NL@
xmnf1 mn2 qf   vgnd vgnd @NDEV@ w=@NW@ l=@NL@
* storage inverter QB -> Q
xmpi  q   qb   vpwr vpwr @PDEV@ w=@PW@ l=@PL@
xmni  q   qb   vgnd vgnd @NDEV@ w=@NW@ l=@NL@
.ends minvdd_bitcell
