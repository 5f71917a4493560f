library (knit_slice_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (typ) { process : 1; temperature : 27; voltage : 1.2; }
  default_operating_conditions : typ;
  lu_table_template (delay_case_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_case_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.01, 0.04");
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
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0400, 0.0480, 0.0800", "0.0560, 0.0640, 0.1000", "0.1300, 0.1500, 0.2300"); }
        rise_transition (delay_case_3x3) { values ("0.0140, 0.0220, 0.0540", "0.0300, 0.0380, 0.0740", "0.1040, 0.1240, 0.2040"); }
        cell_fall (delay_case_3x3) { values ("0.0120, 0.0200, 0.0520", "0.0280, 0.0360, 0.0720", "0.1020, 0.1220, 0.2020"); }
        fall_transition (delay_case_3x3) { values ("0.0260, 0.0340, 0.0660", "0.0420, 0.0500, 0.0860", "0.1160, 0.1360, 0.2160"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0020, 0.0028, 0.0060", "0.0036, 0.0044, 0.0080", "0.0110, 0.0130, 0.0210"); }
        fall_power (energy_case_3x3) { values ("0.0010, 0.0018, 0.0050", "0.0026, 0.0034, 0.0070", "0.0100, 0.0120, 0.0200"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0200, 0.0280, 0.0600", "0.0360, 0.0440, 0.0800", "0.1100, 0.1300, 0.2100"); }
        rise_transition (delay_case_3x3) { values ("0.0240, 0.0320, 0.0640", "0.0400, 0.0480, 0.0840", "0.1140, 0.1340, 0.2140"); }
        cell_fall (delay_case_3x3) { values ("0.0320, 0.0400, 0.0720", "0.0480, 0.0560, 0.0920", "0.1220, 0.1420, 0.2220"); }
        fall_transition (delay_case_3x3) { values ("0.0160, 0.0240, 0.0560", "0.0320, 0.0400, 0.0760", "0.1060, 0.1260, 0.2060"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0010, 0.0018, 0.0050", "0.0026, 0.0034, 0.0070", "0.0100, 0.0120, 0.0200"); }
        fall_power (energy_case_3x3) { values ("0.0040, 0.0048, 0.0080", "0.0056, 0.0064, 0.0100", "0.0130, 0.0150, 0.0230"); }
      }
    }
  }
}
