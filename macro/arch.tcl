# macro/arch.tcl -- facts of the macro's architecture (docs/macro.md) that both the tiler (in Magic)
# and the checks (tclsh) need.
namespace eval mac {}

# What a bitcell's Q node holds. The write drivers take the data latch's QB (WORDS=32) or Q
# (WORDS=16) so that the read tree (which inverts once, at its mux2 level, present only when
# WORDS=32) gives Q = D: the cells hold not D (32 words) or D (16 words).
proc mac::cell_holds_d {words} { expr {$words != 32} }

# The sizes the generator can build (the tiler in Magic, macro/build.tcl, and macro/run.tcl in tclsh
# before it deletes or writes anything, call this one proc): WORDS 16 or 32 (the read tree),
# BITS 1..64 bit slices, both written as decimal integers (no sign, no leading zero: "010" or
# "0x20" would be read as octal or hex by Tcl and name another cell). Error: the rule broken.
proc mac::check_params {words bits} {
    foreach {k v} [list WORDS $words BITS $bits] {
        if {![regexp {^(0|[1-9][0-9]*)$} $v]} {
            error "flit130 macro: $k='$v' is not a decimal integer (WORDS must be 16 or 32, BITS 1..64)"
        }
    }
    if {$words ni {16 32}} {
        error "flit130 macro: WORDS=$words cannot be built: the read tree is mux4 x mux4 (16 words) or mux4 x mux4 x mux2 (32 words); WORDS must be 16 or 32"
    }
    if {$bits < 1 || $bits > 64} {
        error "flit130 macro: BITS=$bits cannot be built (1..64 bit slices)"
    }
}
