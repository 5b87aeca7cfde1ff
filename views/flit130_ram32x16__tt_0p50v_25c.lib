/* flit130_ram32x16, corner tt (kit section 'tt' of libs.tech/combined/sky130.lib.spice), VDD 0.5 V, 25 C.
   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,
   clock period 60000 ns (tests/cases/flit130_ram32x16_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW.
   CLK->Q measured (worst bit per table point). Setup and hold simulated on the extracted macro (flit130_ram32x16__tt_0p50v_25c.cons,
   make macro-constraints: char/macro_window.tcl); pulse widths composed from measured macro delays
   (CLK rise -> input-latch clock fall 2779.7 ns; CLK fall -> rise 8858.4 ns) and the leaves' Liberty: see char/macro_liberty.tcl. */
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
    area : 38392.7040;
    interface_timing : true;
    cell_leakage_power : 1538.7;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.384;
      min_pulse_width_high : 10472.8;
      min_pulse_width_low : 6298.8;
      internal_power () { when : "WE"; rise_power (scalar) { values ("465.1"); } fall_power (scalar) { values ("0"); } }
      internal_power () { when : "!WE"; rise_power (scalar) { values ("715.5"); } fall_power (scalar) { values ("0"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 2.489;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2347.2"); }
        fall_constraint (scalar) { values ("-1377.6"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2356.8"); }
        fall_constraint (scalar) { values ("1387.2"); }
      }
    }
    bus (WA) {
      bus_type : WA_type;
      direction : input;
      capacitance : 2.595;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2359.9"); }
        fall_constraint (scalar) { values ("-1391.3"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2363.1"); }
        fall_constraint (scalar) { values ("1394.6"); }
      }
    }
    bus (RA) {
      bus_type : RA_type;
      direction : input;
      capacitance : 2.598;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2359.9"); }
        fall_constraint (scalar) { values ("-1391.3"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2363.1"); }
        fall_constraint (scalar) { values ("1394.6"); }
      }
    }
    bus (D) {
      bus_type : D_type;
      direction : input;
      capacitance : 2.398;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2353.8"); }
        fall_constraint (scalar) { values ("-1374.0"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2360.9"); }
        fall_constraint (scalar) { values ("1381.1"); }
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
              "6418.8, 6641.2, 7699.4", \
              "6562.3, 6782.1, 7841.1", \
              "7997.4, 8190.9, 9257.1" ); }
        rise_transition (delay_template) { values ( \
              "392.1, 548.1, 1608.3", \
              "393.5, 548.0, 1608.1", \
              "407.4, 547.2, 1606.3" ); }
        cell_fall (delay_template) { values ( \
              "3366.3, 3495.1, 3795.4", \
              "3507.3, 3636.5, 3936.8", \
              "4918.0, 5050.7, 5350.6" ); }
        fall_transition (delay_template) { values ( \
              "244.3, 260.7, 424.3", \
              "241.8, 263.2, 425.2", \
              "216.8, 288.1, 434.3" ); }
      }
    }
  }
}
