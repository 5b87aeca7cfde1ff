* flit130 minvdd: bitcell write-0 / write-1 / hold versus VDD, one corner per session.
.lib @LIB@ @CORNER@
.option @OPTS@ method=gear
.include @BITCELL@
.include @STIM@
vdd vdd 0 0.4
x1 wbl wwl wwlb q qb q vdd 0 minvdd_bitcell
* read-port gate load on Q
cq q 0 @CQ@
.control
foreach v @VLIST@
  alter vdd dc = $v
  tran @TSTEP@ @TSTOP@ 0 @TMAX@
  echo RES vdd $v
@MEAS@
end
.endc
.end
