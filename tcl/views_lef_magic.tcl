# Magic part of the LEF writer (run by tcl/views_lef.tcl; do not call directly).
# Env: LEF_CELL (cell), LEF_SRC (the cell's .mag or .gds), LEF_OUT (LEF file), LEF_CLASS
# (LEF CLASS string), LEF_MODE (toplayer: every shape of a pin net on the pin's layer is pin,
# the rest of each layer is OBS in full detail; hide: Magic's abstract, OBS merged per layer).
set cell $env(LEF_CELL)
set src  [file normalize $env(LEF_SRC)]
set out  [file normalize $env(LEF_OUT)]
# Magic writes relative paths beside the current directory: work in the output's folder
cd [file dirname $out]
if {[string match *.gds $src]} {
    gds readonly true
    gds read $src
} else {
    path search [concat [file dirname $src] [path search]]
}
load $cell -silent
select top cell
property LEFclass $env(LEF_CLASS)
if {$env(LEF_MODE) eq "hide"} {
    lef write $out -hide
} else {
    lef write $out -toplayer
}
quit -noprompt
