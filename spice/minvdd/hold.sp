* flit130 minvdd: retention (hold) of the bitcell at @VDD@ V, one corner per session,
* temperatures swept inside the session.  The loop is opened:
*  xa : QB forced by vin  -> Q   = storage-inverter VTC
*  xb0: QF forced by vin  -> QB  = feedback tristate VTC, write tristate off, WBL=0
*  xb1: same with WBL=VDD  (the write path leaks against the stored value)
* Also measures device currents at |Vgs|=|Vds|=0.3 V, W=1 um, 27 C (corner identity).
.lib @LIB@ @CORNER@
.option @OPTS@
vdd vdd 0 @VDD@
vin vin 0 0
vwwl wwl 0 0
vwwlb wwlb vdd 0
xa  0   wwl wwlb qa  vin  qfa vdd 0 minvdd_bitcell
vqfa qfa 0 0
xb0 0   wwl wwlb qx0 qb0  vin vdd 0 minvdd_bitcell
xb1 vdd wwl wwlb qx1 qb1  vin vdd 0 minvdd_bitcell
.include @BITCELL@
.include @IDDEV@
.control
op
@IDPRINT@
set wr_singlescale
set wr_vecnames
@TEMPLOOP@
.endc
.end
