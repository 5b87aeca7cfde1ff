/* flit130_ram32x16, corner ss (kit section 'ss' of libs.tech/combined/sky130.lib.spice), VDD 0.5 V, 25 C.
   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,
   clock period 240000 ns (tests/cases/flit130_ram32x16_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW.
   CLK->Q measured (worst bit per table point). Constraints composed from measured macro delays
   (CLK rise -> input-latch clock fall 12600.3 ns; CLK fall -> rise 26721.3 ns) and the leaves' Liberty: see char/macro_liberty.tcl. */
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
    cell_leakage_power : 321.2;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.299;
      min_pulse_width_high : 22725.7;
      min_pulse_width_low : 15356.2;
      internal_power () { when : "WE"; rise_power (scalar) { values ("3457.7"); } fall_power (scalar) { values ("0"); } }
      internal_power () { when : "!WE"; rise_power (scalar) { values ("804.8"); } fall_power (scalar) { values ("0"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 2.536;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-11116.9"); }
        fall_constraint (scalar) { values ("-10829.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("11140.8"); }
        fall_constraint (scalar) { values ("10841.8"); }
      }
    }
    bus (WA) {
      bus_type : WA_type;
      direction : input;
      capacitance : 2.536;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-11116.9"); }
        fall_constraint (scalar) { values ("-10829.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("11140.8"); }
        fall_constraint (scalar) { values ("10841.8"); }
      }
    }
    bus (RA) {
      bus_type : RA_type;
      direction : input;
      capacitance : 2.552;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-11116.9"); }
        fall_constraint (scalar) { values ("-10829.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("11140.8"); }
        fall_constraint (scalar) { values ("10841.8"); }
      }
    }
    bus (D) {
      bus_type : D_type;
      direction : input;
      capacitance : 2.450;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-11116.9"); }
        fall_constraint (scalar) { values ("-10829.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("11140.8"); }
        fall_constraint (scalar) { values ("10841.8"); }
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
              "16490.5, 17029.2, 19189.0", \
              "16588.3, 17127.9, 19289.1", \
              "17565.9, 18114.8, 20290.0" ); }
        rise_transition (delay_template) { values ( \
              "642.3, 1087.8, 3392.0", \
              "662.6, 1084.2, 3386.5", \
              "865.1, 1048.5, 3331.4" ); }
        cell_fall (delay_template) { values ( \
              "12079.7, 12462.5, 13907.4", \
              "12138.7, 12525.5, 13977.2", \
              "12728.3, 13155.4, 14674.4" ); }
        fall_transition (delay_template) { values ( \
              "2247.7, 1378.9, 2427.2", \
              "2117.5, 1401.5, 2412.0", \
              "815.5, 1627.5, 2259.8" ); }
      }
    }
  }
}
