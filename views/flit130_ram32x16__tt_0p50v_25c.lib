/* flit130_ram32x16, corner tt (kit section 'tt' of libs.tech/combined/sky130.lib.spice), VDD 0.5 V, 25 C.
   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,
   clock period 60000 ns (tests/cases/flit130_ram32x16_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW.
   CLK->Q measured (worst bit per table point). Setup and hold simulated on the extracted macro (flit130_ram32x16__tt_0p50v_25c.cons,
   make macro-constraints: char/macro_window.tcl); pulse widths composed from measured macro delays
   (CLK rise -> input-latch clock fall 3406.1 ns; CLK fall -> rise 11520.9 ns) and the leaves' Liberty: see char/macro_liberty.tcl. */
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
    cell_leakage_power : 1892.7;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.384;
      min_pulse_width_high : 14643.4;
      min_pulse_width_low : 8334.9;
      internal_power () { when : "WE"; rise_power (scalar) { values ("519.2"); } fall_power (scalar) { values ("0"); } }
      internal_power () { when : "!WE"; rise_power (scalar) { values ("882.4"); } fall_power (scalar) { values ("0"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 2.483;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2452.8"); }
        fall_constraint (scalar) { values ("-3710.4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2462.4"); }
        fall_constraint (scalar) { values ("3720.0"); }
      }
    }
    bus (WA) {
      bus_type : WA_type;
      direction : input;
      capacitance : 2.592;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2463.6"); }
        fall_constraint (scalar) { values ("-3736.6"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2466.8"); }
        fall_constraint (scalar) { values ("3739.9"); }
      }
    }
    bus (RA) {
      bus_type : RA_type;
      direction : input;
      capacitance : 2.554;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2463.6"); }
        fall_constraint (scalar) { values ("-3736.6"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2466.8"); }
        fall_constraint (scalar) { values ("3749.6"); }
      }
    }
    bus (D) {
      bus_type : D_type;
      direction : input;
      capacitance : 2.397;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-2453.3"); }
        fall_constraint (scalar) { values ("-3710.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("2460.4"); }
        fall_constraint (scalar) { values ("3717.2"); }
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
              "6400.4, 6567.8, 7620.3", \
              "6544.1, 6717.5, 7767.2", \
              "7980.8, 8214.8, 9237.0" ); }
        rise_transition (delay_template) { values ( \
              "533.9, 449.0, 1591.7", \
              "509.9, 452.7, 1592.0", \
              "269.2, 490.2, 1595.7" ); }
        cell_fall (delay_template) { values ( \
              "12384.2, 12630.2, 12976.1", \
              "12543.8, 12760.3, 13097.9", \
              "14139.0, 14061.3, 14315.6" ); }
        fall_transition (delay_template) { values ( \
              "455.4, 601.3, 536.8", \
              "463.6, 595.7, 536.3", \
              "545.5, 539.9, 531.9" ); }
      }
    }
  }
}
