/* A made-up inverter whose delay is the same at every slew and load, but differs by output edge */
/* edge_inverter: rising output 0.120 ns, falling output 0.080 ns, output transition 0.050 ns */
library (arbti_paths_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template (case_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.1");
  }
  cell (edge_inverter) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_2x2) {
          values ("0.120, 0.120", "0.120, 0.120");
        }
        cell_fall (case_2x2) {
          values ("0.080, 0.080", "0.080, 0.080");
        }
        rise_transition (case_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
        fall_transition (case_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
      }
    }
  }
}
