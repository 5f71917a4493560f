library (knit_slice_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (delay_case_2x2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.002, 0.01");
    index_3 ("0.003, 0.007");
  }
  power_lut_template (energy_case_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.002, 0.01");
  }
  cell (ks_buf_1) {
    area : 3.6288;
    cell_leakage_power : 12;
    pin (A) { direction : input; capacitance : 0.0011; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_case_2x2x2) { values ("0.010, 0.020", "0.018, 0.028", "0.026, 0.036", "0.034, 0.044"); }
        rise_transition (delay_case_2x2x2) { values ("0.010, 0.020", "0.018, 0.028", "0.026, 0.036", "0.034, 0.044"); }
        cell_fall (delay_case_2x2x2) { values ("0.010, 0.020", "0.018, 0.028", "0.026, 0.036", "0.034, 0.044"); }
        fall_transition (delay_case_2x2x2) {
          index_3 ("0.001, 0.005");
          values ("0.010, 0.020", "0.018, 0.028", "0.026, 0.036", "0.034, 0.044");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_2x2) { values ("0.0010, 0.0018", "0.0026, 0.0034"); }
        fall_power (energy_case_2x2) { values ("0.0010, 0.0018", "0.0026, 0.0034"); }
      }
    }
  }
}
