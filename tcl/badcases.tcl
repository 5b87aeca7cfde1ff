# flit130 bad-input cases (make test): every case in tests/cases/bad/ must be refused with its
# message, a non-zero exit status, and must leave a prepared build folder byte-identical.
#   tclsh tcl/badcases.tcl OUTDIR [CASE.txt ...]     (default: every tests/cases/bad/*.txt)
# A case file:
#   # what the bad input is (first comment line, quoted in the verdict)
#   run: COMMAND          run by sh from the repository root; @DIR@ is the prepared folder
#   env: VAR=value ...    (optional) set for the command; VAR= (empty) unsets VAR
#   expect: TEXT          the refusal must contain TEXT (literally)
# The prepared folder (OUTDIR/<case>/dir) holds a file and a sub-folder, as a build that a bad
# command must not touch. Prints one line per case: PASS bad <case>: ... or FAIL bad <case>: ...
# and exits 1 if any case failed. Make's job-server variables are removed from the command's
# environment (a case that runs make starts a make of its own).
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 1} { puts stderr "usage: tclsh tcl/badcases.tcl OUTDIR \[CASE.txt ...\]"; exit 2 }
set out [file normalize [lindex $argv 0]]
set cases [lrange $argv 1 end]
if {![llength $cases]} { set cases [lsort [glob -nocomplain [file join $root tests cases bad *.txt]]] }
if {![llength $cases]} { puts "FAIL bad: no cases in tests/cases/bad/"; exit 1 }

proc slurp {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }
# the folder's state: every path under it with its type and content digest
proc state {dir} {
    set s {}
    foreach p [lsort [exec find $dir -print]] {
        set rel [string range $p [string length $dir] end]
        if {[file isdirectory $p]} { lappend s "$rel/" } else { lappend s "$rel [lindex [exec md5sum $p] 0]" }
    }
    return $s
}
proc parse {f} {
    set c [dict create what "" run "" env "" expect ""]
    set ln 0
    foreach line [split [slurp $f] \n] {
        incr ln
        if {[string trim $line] eq ""} continue
        if {[regexp {^#\s*(.*)$} $line -> t]} { if {[dict get $c what] eq ""} { dict set c what $t }; continue }
        if {![regexp {^(run|env|expect):\s*(.*)$} $line -> k v]} { error "[file tail $f]:$ln: not a run:/env:/expect: line" }
        if {[dict get $c $k] ne ""} { error "[file tail $f]:$ln: second $k: line" }
        dict set c $k [string trim $v]
    }
    foreach k {run expect} { if {[dict get $c $k] eq ""} { error "[file tail $f]: no $k: line" } }
    return $c
}

set failed 0
foreach f $cases {
    set name [file rootname [file tail $f]]
    if {[catch {parse $f} c]} { puts "FAIL bad $name: $c"; incr failed; continue }
    set work [file join $out $name]
    file delete -force $work
    set dir [file join $work dir]
    file mkdir [file join $dir sub]
    set h [open [file join $dir prepared.txt] w]; puts $h "a prepared build folder: a refused command leaves it as it is"; close $h
    set h [open [file join $dir sub magic.txt] w]; puts $h "placed 1\nsize_um 1 1"; close $h
    set before [state $dir]
    set envargs [list -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES]
    foreach kv [dict get $c env] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $kv -> k v]} { set envargs {}; break }
        if {$v eq ""} { lappend envargs -u $k } else { lappend envargs $kv }
    }
    if {![llength $envargs]} { puts "FAIL bad $name: env: line is not VAR=value ..."; incr failed; continue }
    set cmd [string map [list @DIR@ $dir] [dict get $c run]]
    set log [file join $work out.txt]
    set rc [catch {exec sh -c "cd '$root' && exec env $envargs sh -c '[string map {' '\\''} $cmd]' > '$log' 2>&1 < /dev/null"}]
    set code 0
    if {$rc} { set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "?"}] }
    set text [slurp $log]
    set expect [dict get $c expect]
    set after [state $dir]
    set why {}
    if {$code == 0} { lappend why "exit status 0" }
    if {[string first $expect $text] < 0} { lappend why "no '$expect' in the output" }
    if {$before ne $after} { lappend why "the prepared folder changed" }
    if {[regexp -line {^\s*while executing$|^Traceback \(most recent call last\)} $text]} { lappend why "a traceback instead of a message" }
    set first ""
    foreach l [split $text \n] { if {[string first $expect $l] >= 0} { set first [string trim $l]; break } }
    if {[llength $why]} {
        puts "FAIL bad $name: [dict get $c what]: [join $why {; }] (see $log)"
        incr failed
    } else {
        puts "PASS bad $name: refused (exit $code): [string range $first 0 200]"
    }
    flush stdout
}
exit [expr {$failed ? 1 : 0}]
