/* flit130_ram32x16, corner tt (kit section 'tt' of libs.tech/combined/sky130.lib.spice), VDD 0.5 V, 25 C.
   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,
   clock period 60000 ns (tests/cases/flit130_ram32x16_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW.
   CLK->Q measured (worst bit per table point). Constraints composed from measured macro delays
   (CLK rise -> input-latch clock fall 3500.9 ns; CLK fall -> rise 11628.3 ns) and the leaves' Liberty: see char/macro_liberty.tcl. */
library (flit130_ram32x16__tt_0p50v_25c) {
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
  operating_conditions (tt_0p50v_25c) { process : 1; voltage : 0.5; temperature : 25; }
  default_operating_conditions : tt_0p50v_25c;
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
    cell_leakage_power : 1812.4;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.383;
      min_pulse_width_high : 17936.2;
      min_pulse_width_low : 8347.5;
      internal_power () { when : "WE"; rise_power (scalar) { values ("3644.6"); } fall_power (scalar) { values ("0"); } }
      internal_power () { when : "!WE"; rise_power (scalar) { values ("1077.9"); } fall_power (scalar) { values ("0"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 2.450;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2962.6"); }
        fall_constraint (scalar) { values ("-2552.4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2971.1"); }
        fall_constraint (scalar) { values ("2556.7"); }
      }
    }
    bus (WA) {
      bus_type : WA_type;
      direction : input;
      capacitance : 2.601;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2962.6"); }
        fall_constraint (scalar) { values ("-2552.4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2971.1"); }
        fall_constraint (scalar) { values ("2556.7"); }
      }
    }
    bus (RA) {
      bus_type : RA_type;
      direction : input;
      capacitance : 2.574;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2962.6"); }
        fall_constraint (scalar) { values ("-2552.4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2971.1"); }
        fall_constraint (scalar) { values ("2556.7"); }
      }
    }
    bus (D) {
      bus_type : D_type;
      direction : input;
      capacitance : 2.393;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2962.6"); }
        fall_constraint (scalar) { values ("-2552.4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2971.1"); }
        fall_constraint (scalar) { values ("2556.7"); }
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
              "6371.5, 6552.4, 7623.6", \
              "6515.9, 6702.7, 7772.1", \
              "7959.2, 8205.7, 9256.7" ); }
        rise_transition (delay_template) { values ( \
              "580.9, 548.7, 1602.7", \
              "575.6, 549.0, 1604.7", \
              "522.8, 552.5, 1625.1" ); }
        cell_fall (delay_template) { values ( \
              "16163.5, 16240.8, 16455.0", \
              "16265.6, 16336.5, 16558.7", \
              "17287.0, 17293.8, 17595.7" ); }
        fall_transition (delay_template) { values ( \
              "455.3, 493.4, 510.2", \
              "459.5, 499.8, 512.4", \
              "502.0, 564.2, 533.9" ); }
      }
    }
  }
}
