* flit130 minvdd: write/hold stimulus shared by the latch and Monte Carlo benches.
* Control waveforms are 0..1 and scaled by the supply, so "alter vdd" moves them too.
* t=0 operating point: WWL=1, WBL=0 (cell statically written to 0, not judged).
* H0a [0,TH] hold, WBL->1 at TH/2 | W1 [TH,TH+TW] | H1 hold, WBL->0 at mid
* W0 | H0 hold, WBL->1 at mid.  Judged: end of W1, H1, W0, H0 (Q>=0.9VDD / Q<=0.1VDD).
vcw cw 0 pwl(@PWL_WWL@)
vcb cb 0 pwl(@PWL_WBL@)
bwwl  wwl  0 v = v(vdd)*v(cw)
bwwlb wwlb 0 v = v(vdd)*(1-v(cw))
bwbl  wbl  0 v = v(vdd)*v(cb)
