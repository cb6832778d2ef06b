/* derate test library: one inverter with 2x2 tables written for tests/test_derate.py */
library (asap7_kuvas_R_tt) {
  comment : "corner tt: tt models, 0.7 V, 25 C, fresh devices";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (derate_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 5");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (derate_2x2) {
          values ("45, 60", "50, 70");
        }
        rise_transition (derate_2x2) {
          values ("20, 40", "30, 50");
        }
        cell_fall (derate_2x2) {
          values ("42, 55", "48, 66");
        }
        fall_transition (derate_2x2) {
          values ("18, 36", "28, 46");
        }
      }
    }
  }
}
