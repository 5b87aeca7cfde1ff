* flit130 minvdd: inverter pull-up width sweep (paper IV.A), one corner per session.
* Every (pull-up device, L, W_p) is a separate inverter in @ARRAY@, with the input
* tied low (output must reach 0.9 VDD) or high (output must reach 0.1 VDD).
* One DC sweep of VDD solves them all: the models are loaded once per corner.
.lib @LIB@ @CORNER@
.option @OPTS@
vdd vdd 0 0.3
vlo lo 0 0
ehi hi 0 vdd 0 1
.include @ARRAY@
.control
dc vdd @VSTART@ @VSTOP@ @VSTEP@
set wr_singlescale
set wr_vecnames
@WRDATA@
.endc
.end
