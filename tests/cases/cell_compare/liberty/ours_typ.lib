/* Project-like stand-in: each table's middle is the mean of its four values */
library (knit_slice_typ_1p20V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.005, 0.02");
  }
  cell (ks_xor2_1) {
    area : 14.5152;
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        rise_transition (TIMING_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (TIMING_2x2) {
          values ("0.05, 0.1", "0.15, 0.2");
        }
        fall_transition (TIMING_2x2) {
          values ("0.05, 0.1", "0.15, 0.2");
        }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
