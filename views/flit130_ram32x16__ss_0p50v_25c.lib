/* flit130_ram32x16, corner ss (kit section 'ss' of libs.tech/combined/sky130.lib.spice), VDD 0.5 V, 25 C.
   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,
   clock period 240000 ns (tests/cases/flit130_ram32x16_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW.
   CLK->Q measured (worst bit per table point). Setup and hold simulated on the extracted macro (flit130_ram32x16__ss_0p50v_25c.cons,
   make macro-constraints: char/macro_window.tcl); pulse widths composed from measured macro delays
   (CLK rise -> input-latch clock fall 8765.5 ns; CLK fall -> rise 21459.6 ns) and the leaves' Liberty: see char/macro_liberty.tcl. */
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
    area : 38392.7040;
    interface_timing : true;
    cell_leakage_power : 355.1;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.333;
      min_pulse_width_high : 23203.8;
      min_pulse_width_low : 13929.2;
      internal_power () { when : "WE"; rise_power (scalar) { values ("460.9"); } fall_power (scalar) { values ("0"); } }
      internal_power () { when : "!WE"; rise_power (scalar) { values ("708.3"); } fall_power (scalar) { values ("0"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 2.501;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6816.0"); }
        fall_constraint (scalar) { values ("-4896.0"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6854.4"); }
        fall_constraint (scalar) { values ("4934.4"); }
      }
    }
    bus (WA) {
      bus_type : WA_type;
      direction : input;
      capacitance : 2.517;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6835.1"); }
        fall_constraint (scalar) { values ("-4891.5"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6848.1"); }
        fall_constraint (scalar) { values ("4904.4"); }
      }
    }
    bus (RA) {
      bus_type : RA_type;
      direction : input;
      capacitance : 2.520;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6835.1"); }
        fall_constraint (scalar) { values ("-4904.4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6848.1"); }
        fall_constraint (scalar) { values ("4917.4"); }
      }
    }
    bus (D) {
      bus_type : D_type;
      direction : input;
      capacitance : 2.409;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-6774.0"); }
        fall_constraint (scalar) { values ("-4814.2"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("6802.4"); }
        fall_constraint (scalar) { values ("4842.6"); }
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
              "16438.3, 16878.1, 19076.0", \
              "16578.4, 17012.9, 19210.4", \
              "17979.4, 18360.8, 20554.5" ); }
        rise_transition (delay_template) { values ( \
              "1026.8, 1025.4, 3343.5", \
              "1016.8, 1034.6, 3354.8", \
              "917.0, 1126.9, 3467.7" ); }
        cell_fall (delay_template) { values ( \
              "11673.6, 11988.9, 13279.8", \
              "11809.6, 12130.3, 13420.4", \
              "13169.5, 13544.4, 14826.9" ); }
        fall_transition (delay_template) { values ( \
              "766.9, 837.1, 2056.5", \
              "763.0, 840.8, 2055.5", \
              "724.9, 878.0, 2045.7" ); }
      }
    }
  }
}
