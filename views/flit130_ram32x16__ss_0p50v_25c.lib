/* flit130_ram32x16, corner ss (kit section 'ss' of libs.tech/combined/sky130.lib.spice), VDD 0.5 V, 25 C.
   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,
   clock period 240000 ns (tests/cases/flit130_ram32x16_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW.
   CLK->Q measured (worst bit per table point). Setup and hold simulated on the extracted macro (flit130_ram32x16__ss_0p50v_25c.cons,
   make macro-constraints: char/macro_window.tcl); pulse widths composed from measured macro delays
   (CLK rise -> input-latch clock fall 11771.0 ns; CLK fall -> rise 28330.2 ns) and the leaves' Liberty: see char/macro_liberty.tcl. */
library (flit130_ram32x16__ss_0p50v_25c) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 0.5;
  nom_temperature : 25;
  operating_conditions (ss_0p50v_25c) { process : 1; voltage : 0.5; temperature : 25; }
  default_operating_conditions : ss_0p50v_25c;
  voltage_map (VPWR, 0.5);
  voltage_map (VGND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  lu_table_template (delay_template) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("30.0000, 300.0000, 3000.0000"); index_2 ("1.0000, 8.0000, 64.0000"); }
  type (WA_type) { base_type : array; data_type : bit; bit_width : 5; bit_from : 4; bit_to : 0; downto : true; }
  type (RA_type) { base_type : array; data_type : bit; bit_width : 5; bit_from : 4; bit_to : 0; downto : true; }
  type (D_type) { base_type : array; data_type : bit; bit_width : 16; bit_from : 15; bit_to : 0; downto : true; }
  type (Q_type) { base_type : array; data_type : bit; bit_width : 16; bit_from : 15; bit_to : 0; downto : true; }
  cell (flit130_ram32x16) {
    area : 37465.3440;
    interface_timing : true;
    cell_leakage_power : 321.7;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.333;
      min_pulse_width_high : 23083.0;
      min_pulse_width_low : 17794.3;
      internal_power () { when : "WE"; rise_power (scalar) { values ("521.5"); } fall_power (scalar) { values ("0"); } }
      internal_power () { when : "!WE"; rise_power (scalar) { values ("772.4"); } fall_power (scalar) { values ("0"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 2.488;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6355.2"); }
        fall_constraint (scalar) { values ("-8774.4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6393.6"); }
        fall_constraint (scalar) { values ("8812.8"); }
      }
    }
    bus (WA) {
      bus_type : WA_type;
      direction : input;
      capacitance : 2.530;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6355.7"); }
        fall_constraint (scalar) { values ("-8817.6"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6368.6"); }
        fall_constraint (scalar) { values ("8830.6"); }
      }
    }
    bus (RA) {
      bus_type : RA_type;
      direction : input;
      capacitance : 2.504;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6355.7"); }
        fall_constraint (scalar) { values ("-8830.6"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6368.6"); }
        fall_constraint (scalar) { values ("8843.5"); }
      }
    }
    bus (D) {
      bus_type : D_type;
      direction : input;
      capacitance : 2.429;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6319.5"); }
        fall_constraint (scalar) { values ("-8733.7"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6347.9"); }
        fall_constraint (scalar) { values ("8762.1"); }
      }
    }
    bus (Q) {
      bus_type : Q_type;
      direction : output;
      max_capacitance : 64.0000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) { values ( \
              "16308.4, 16763.7, 18951.3", \
              "16464.7, 16904.3, 19094.1", \
              "18027.4, 18310.1, 20521.8" ); }
        rise_transition (delay_template) { values ( \
              "814.3, 1115.0, 3343.5", \
              "837.3, 1108.4, 3347.7", \
              "1067.9, 1042.6, 3390.1" ); }
        cell_fall (delay_template) { values ( \
              "11461.7, 11934.8, 13257.9", \
              "11618.0, 12089.8, 13413.4", \
              "13181.6, 13638.8, 14968.7" ); }
        fall_transition (delay_template) { values ( \
              "924.1, 1069.3, 2163.3", \
              "899.4, 1074.2, 2161.5", \
              "653.1, 1123.3, 2143.6" ); }
      }
    }
  }
}
