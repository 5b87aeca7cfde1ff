* flit130 minvdd: static (DC) bitcell write versus VDD, one corner per session.
* Write mode (WWL=1, WWLB=0), loop closed, WBL=VDD (xw1) or 0 (xw0): the operating
* point is Q after an unlimited write time (the feedback is tristated: one solution).
.lib @LIB@ @CORNER@
.option @OPTS@
vdd vdd 0 0.4
ehi hi 0 vdd 0 1
xw1 hi  hi  0 qw1 qbw1 qw1 vdd 0 minvdd_bitcell
xw0 0   hi  0 qw0 qbw0 qw0 vdd 0 minvdd_bitcell
.include @BITCELL@
.control
foreach v @VLIST@
  alter vdd dc = $v
  op
  echo RES vdd $v
  print v(qw1) v(qw0)
end
.endc
.end
