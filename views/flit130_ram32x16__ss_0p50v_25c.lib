/* flit130_ram32x16, corner ss (kit section 'ss' of libs.tech/combined/sky130.lib.spice), VDD 0.5 V, 25 C.
   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,
   clock period 240000 ns (tests/cases/flit130_ram32x16_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW.
   CLK->Q measured (worst bit per table point). Constraints composed from measured macro delays
   (CLK rise -> input-latch clock fall 11781.3 ns; CLK fall -> rise 28337.0 ns) and the leaves' Liberty: see char/macro_liberty.tcl. */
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
    cell_leakage_power : 322.9;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.333;
      min_pulse_width_high : 23083.0;
      min_pulse_width_low : 17790.8;
      internal_power () { when : "WE"; rise_power (scalar) { values ("520.6"); } fall_power (scalar) { values ("0"); } }
      internal_power () { when : "!WE"; rise_power (scalar) { values ("771.7"); } fall_power (scalar) { values ("0"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 2.505;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-10297.9"); }
        fall_constraint (scalar) { values ("-10010.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("10321.8"); }
        fall_constraint (scalar) { values ("10022.8"); }
      }
    }
    bus (WA) {
      bus_type : WA_type;
      direction : input;
      capacitance : 2.525;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-10297.9"); }
        fall_constraint (scalar) { values ("-10010.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("10321.8"); }
        fall_constraint (scalar) { values ("10022.8"); }
      }
    }
    bus (RA) {
      bus_type : RA_type;
      direction : input;
      capacitance : 2.521;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-10297.9"); }
        fall_constraint (scalar) { values ("-10010.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("10321.8"); }
        fall_constraint (scalar) { values ("10022.8"); }
      }
    }
    bus (D) {
      bus_type : D_type;
      direction : input;
      capacitance : 2.428;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-10297.9"); }
        fall_constraint (scalar) { values ("-10010.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("10321.8"); }
        fall_constraint (scalar) { values ("10022.8"); }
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
              "16283.8, 16737.5, 18934.6", \
              "16426.2, 16874.8, 19071.4", \
              "17849.9, 18247.6, 20439.2" ); }
        rise_transition (delay_template) { values ( \
              "1014.1, 1021.2, 3368.5", \
              "1007.5, 1024.9, 3372.7", \
              "942.2, 1061.5, 3414.1" ); }
        cell_fall (delay_template) { values ( \
              "11495.5, 11883.6, 13250.7", \
              "11634.2, 12029.8, 13393.2", \
              "13020.4, 13491.6, 14817.6" ); }
        fall_transition (delay_template) { values ( \
              "616.9, 1096.5, 2140.3", \
              "620.2, 1097.5, 2139.4", \
              "653.4, 1107.9, 2129.8" ); }
      }
    }
  }
}
