# macro/arch.tcl -- facts of the macro's architecture (docs/macro.md) that both the tiler (in Magic)
# and the checks (tclsh) need.
namespace eval mac {}

# What a bitcell's Q node holds. The write drivers take the data latch's QB (WORDS=32) or Q
# (WORDS=16) so that the read tree (which inverts once, at its mux2 level, present only when
# WORDS=32) gives Q = D: the cells hold not D (32 words) or D (16 words).
proc mac::cell_holds_d {words} { expr {$words != 32} }
