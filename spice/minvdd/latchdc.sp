* flit130 minvdd: static (DC) bitcell hold versus VDD, one corner per session.
* Hold mode (WWL=0, WWLB=1) with the loop opened, as in hold.sp:
*  xa : QB forced by vin -> Q  (storage inverter)
*  xb0: QF forced by vin -> QB (feedback tristate; write tristate off, WBL=0)
*  xb1: same with WBL=VDD
.lib @LIB@ @CORNER@
.option @OPTS@
vdd vdd 0 0.4
vin vin 0 0
vwwl wwl 0 0
vwwlb wwlb vdd 0
xa  0   wwl wwlb qa  vin  qfa vdd 0 minvdd_bitcell
vqfa qfa 0 0
xb0 0   wwl wwlb qx0 qb0  vin vdd 0 minvdd_bitcell
xb1 vdd wwl wwlb qx1 qb1  vin vdd 0 minvdd_bitcell
.include @BITCELL@
.control
set wr_singlescale
set wr_vecnames
@VLOOP@
.endc
.end
