* ---- driver @D@: @CELL@ driving @NLOAD@ extracted bitcells ----
@DRIVER_INST@
@LOAD_INSTS@
.ic @ICS@
* 10-90 % edges (turn-on: WWL rises, WWLB falls; turn-off: WWL falls, WWLB rises)
.meas tran @D@_wwl_rise  TRIG v(wwl_@D@)  VAL=@V10@ RISE=1 TARG v(wwl_@D@)  VAL=@V90@ RISE=1
.meas tran @D@_wwl_fall  TRIG v(wwl_@D@)  VAL=@V90@ FALL=1 TARG v(wwl_@D@)  VAL=@V10@ FALL=1
.meas tran @D@_wwlb_fall TRIG v(wwlb_@D@) VAL=@V90@ FALL=1 TARG v(wwlb_@D@) VAL=@V10@ FALL=1
.meas tran @D@_wwlb_rise TRIG v(wwlb_@D@) VAL=@V10@ RISE=1 TARG v(wwlb_@D@) VAL=@V90@ RISE=1
* input 50 % -> word line 50 %
.meas tran @D@_don_wwl   TRIG v(a) VAL=@HALF@ RISE=1 TARG v(wwl_@D@)  VAL=@HALF@ RISE=1
.meas tran @D@_don_wwlb  TRIG v(a) VAL=@HALF@ RISE=1 TARG v(wwlb_@D@) VAL=@HALF@ FALL=1
.meas tran @D@_doff_wwl  TRIG v(a) VAL=@HALF@ FALL=1 TARG v(wwl_@D@)  VAL=@HALF@ FALL=1
.meas tran @D@_doff_wwlb TRIG v(a) VAL=@HALF@ FALL=1 TARG v(wwlb_@D@) VAL=@HALF@ RISE=1
* the load really is written (first and last cell) and holds after turn-off
.meas tran @D@_qfirst FIND v(q_@D@_1) AT=@TOFF@
.meas tran @D@_qlast  FIND v(q_@D@_@NLOAD@) AT=@TQEND@
