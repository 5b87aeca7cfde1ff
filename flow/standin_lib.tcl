# flit130 block: a STAND-IN Liberty for flit130_ram32x16, used only while the real
# views/flit130_ram32x16__tt_0p50v_25c.lib does not exist. Written under build/, never committed.
#   tclsh flow/standin_lib.tcl OUT.lib
# Numbers: the specparams of views/flit130_ram32x16.v (ns; from the extracted ss 0.5 V
# transient), flat (scalar) tables: CLK->Q tACC, setup tSU, hold tHD on WE/WA/D/RA, CLK minimum
# high/low tHIGH/tLOW. nom_voltage 0.5.
set out [lindex $argv 0]
set root [file normalize [file join [file dirname [info script]] ..]]
set h [open [file join $root views flit130_ram32x16.v]]; set vt [read $h]; close $h
foreach {v name} {acc tACC su tSU hd tHD hi tHIGH lo tLOW} {
    if {![regexp "specparam\\s+$name\\s*=\\s*(\[0-9.\]+)" $vt -> $v]} { puts stderr "standin_lib: no specparam $name in the model"; exit 1 }
}
proc scal {v} { return "values(\"$v\");" }
set s "library (flit130_ram32x16_standin) {
  delay_model : table_lookup ;
  time_unit : \"1ns\" ; voltage_unit : \"1V\" ; current_unit : \"1uA\" ;
  capacitive_load_unit (1,pf) ; pulling_resistance_unit : \"1kohm\" ; leakage_power_unit : \"1nW\" ;
  nom_process : 1.0 ; nom_temperature : 25.0 ; nom_voltage : 0.5 ;
  operating_conditions (standin_0p50v) { process : 1.0 ; temperature : 25 ; voltage : 0.5 ; }
  default_operating_conditions : standin_0p50v ;
  slew_lower_threshold_pct_rise : 20 ; slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ; slew_upper_threshold_pct_fall : 80 ;
  input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ; output_threshold_pct_fall : 50 ;
  type (bus5) { base_type : array ; data_type : bit ; bit_width : 5 ; bit_from : 4 ; bit_to : 0 ; downto : true ; }
  type (bus16) { base_type : array ; data_type : bit ; bit_width : 16 ; bit_from : 15 ; bit_to : 0 ; downto : true ; }
  cell (flit130_ram32x16) {
    area : 36818.4 ;
    dont_touch : true ; dont_use : true ;
    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }
    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }
    pin (CLK) { direction : input ; clock : true ; capacitance : 0.01 ;
      min_pulse_width_high : $hi ; min_pulse_width_low : $lo ; }
"
proc cons {} {
    global su hd
    return "      timing () { related_pin : \"CLK\" ; timing_type : setup_rising ;
        rise_constraint (scalar) { [scal $su] } fall_constraint (scalar) { [scal $su] } }
      timing () { related_pin : \"CLK\" ; timing_type : hold_rising ;
        rise_constraint (scalar) { [scal $hd] } fall_constraint (scalar) { [scal $hd] } }\n"
}
append s "    pin (WE) { direction : input ; capacitance : 0.005 ;\n[cons]    }\n"
foreach {b t} {WA bus5 RA bus5 D bus16} {
    append s "    bus ($b) { bus_type : $t ; direction : input ; capacitance : 0.005 ;\n[cons]    }\n"
}
append s "    bus (Q) { bus_type : bus16 ; direction : output ; max_capacitance : 0.2 ;
      timing () { related_pin : \"CLK\" ; timing_type : rising_edge ;
        cell_rise (scalar) { [scal $acc] } cell_fall (scalar) { [scal $acc] }
        rise_transition (scalar) { [scal 500.0] } fall_transition (scalar) { [scal 500.0] } }
    }
  }
}
"
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $s; close $f
puts "stand-in Liberty: $out"
