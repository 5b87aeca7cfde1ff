# flit130 block: STAND-IN GDS of flit130_ram32x16 from the stand-in LEF (pins and power straps
# as metal, nothing else), only while build/macro/flit130_ram32x16/flit130_ram32x16.gds is
# missing. Magic batch: LEF=<in.lef> GDS=<out.gds> magic -dnull -noconsole -rcfile ... this.tcl
lef read $env(LEF)
load flit130_ram32x16
select top cell
# a LEF-read cell is an abstract view; drop the mark so its pin and strap shapes are written
property LEFview {}
puts "props: [property]"
gds write $env(GDS)
puts "stand-in GDS: $env(GDS)"
quit -noprompt
