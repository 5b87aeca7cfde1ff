* flit130 minvdd: local mismatch Monte Carlo of the bitcell write/hold.
* @N@ independent bitcells in one netlist: the kit's *_mm section draws a fresh
* AGAUSS mismatch for every device instance; the seed is fixed (.option seed).
.lib @LIB@ @CORNER@
.option @OPTS@ method=gear seed=@SEED@
.include @BITCELL@
.include @STIM@
vdd vdd 0 @VDD@
.include @ARRAY@
.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@
echo RES vdd @VDD@
@MEAS@
.endc
.end
