# flit130_tielo: tie-low. MP (diode, gate=drain=tp) holds tp high; MN (gate tp) drives LO.
# Check (DC, stated): LO <= 0.1*VDD with its load, at 0.5 V tt and ss.
source [file join [file dirname [info script]] flit130_tiehi.tcl]

proc gen_flit130_tielo {dir} { gen_tie flit130_tielo LO $dir }
