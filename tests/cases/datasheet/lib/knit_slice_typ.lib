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
  cell (ks_case_1) {
    area : 7.2576;
    cell_leakage_power : 80;
    leakage_power () { value : 79; when : "!A&A_N&!B&B_N"; }
    pin (A) { direction : input; capacitance : 0.0021; }
    pin (A_N) { direction : input; capacitance : 0.0022; }
    pin (B) { direction : input; capacitance : 0.0013; }
    pin (B_N) { direction : input; capacitance : 0.0014; }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0100, 0.0180, 0.0500", "0.0260, 0.0340, 0.0700", "0.1000, 0.1200, 0.2000"); }
        rise_transition (delay_case_3x3) { values ("0.0140, 0.0220, 0.0540", "0.0300, 0.0380, 0.0740", "0.1040, 0.1240, 0.2040"); }
        cell_fall (delay_case_3x3) { values ("0.0120, 0.0200, 0.0520", "0.0280, 0.0360, 0.0720", "0.1020, 0.1220, 0.2020"); }
        fall_transition (delay_case_3x3) { values ("0.0160, 0.0240, 0.0560", "0.0320, 0.0400, 0.0760", "0.1060, 0.1260, 0.2060"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0200, 0.0280, 0.0600", "0.0360, 0.0440, 0.0800", "0.1100, 0.1300, 0.2100"); }
        rise_transition (delay_case_3x3) { values ("0.0240, 0.0320, 0.0640", "0.0400, 0.0480, 0.0840", "0.1140, 0.1340, 0.2140"); }
        cell_fall (delay_case_3x3) { values ("0.0220, 0.0300, 0.0620", "0.0380, 0.0460, 0.0820", "0.1120, 0.1320, 0.2120"); }
        fall_transition (delay_case_3x3) { values ("0.0260, 0.0340, 0.0660", "0.0420, 0.0500, 0.0860", "0.1160, 0.1360, 0.2160"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0010, 0.0018, 0.0050", "0.0026, 0.0034, 0.0070", "0.0100, 0.0120, 0.0200"); }
        fall_power (energy_case_3x3) { values ("0.0011, 0.0019, 0.0051", "0.0027, 0.0035, 0.0071", "0.0101, 0.0121, 0.0201"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_case_3x3) { values ("0.0020, 0.0028, 0.0060", "0.0036, 0.0044, 0.0080", "0.0110, 0.0130, 0.0210"); }
        fall_power (energy_case_3x3) { values ("0.0021, 0.0029, 0.0061", "0.0037, 0.0045, 0.0081", "0.0111, 0.0131, 0.0211"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0300, 0.0380, 0.0700", "0.0460, 0.0540, 0.0900", "0.1200, 0.1400, 0.2200"); }
        rise_transition (delay_case_3x3) { values ("0.0340, 0.0420, 0.0740", "0.0500, 0.0580, 0.0940", "0.1240, 0.1440, 0.2240"); }
        cell_fall (delay_case_3x3) { values ("0.0320, 0.0400, 0.0720", "0.0480, 0.0560, 0.0920", "0.1220, 0.1420, 0.2220"); }
        fall_transition (delay_case_3x3) { values ("0.0360, 0.0440, 0.0760", "0.0520, 0.0600, 0.0960", "0.1260, 0.1460, 0.2260"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0400, 0.0480, 0.0800", "0.0560, 0.0640, 0.1000", "0.1300, 0.1500, 0.2300"); }
        rise_transition (delay_case_3x3) { values ("0.0440, 0.0520, 0.0840", "0.0600, 0.0680, 0.1040", "0.1340, 0.1540, 0.2340"); }
        cell_fall (delay_case_3x3) { values ("0.0420, 0.0500, 0.0820", "0.0580, 0.0660, 0.1020", "0.1320, 0.1520, 0.2320"); }
        fall_transition (delay_case_3x3) { values ("0.0460, 0.0540, 0.0860", "0.0620, 0.0700, 0.1060", "0.1360, 0.1560, 0.2360"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0010, 0.0018, 0.0050", "0.0026, 0.0034, 0.0070", "0.0100, 0.0120, 0.0200"); }
        fall_power (energy_case_3x3) { values ("0.0011, 0.0019, 0.0051", "0.0027, 0.0035, 0.0071", "0.0101, 0.0121, 0.0201"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_case_3x3) { values ("0.0020, 0.0028, 0.0060", "0.0036, 0.0044, 0.0080", "0.0110, 0.0130, 0.0210"); }
        fall_power (energy_case_3x3) { values ("0.0021, 0.0029, 0.0061", "0.0037, 0.0045, 0.0081", "0.0111, 0.0131, 0.0211"); }
      }
    }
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
        cell_rise (delay_case_3x3) {
          index_2 ("0.004, 0.008");
          values ("0.0400, 0.0480", "0.0560, 0.0640", "0.1000, 0.2000");
        }
        rise_transition (delay_case_3x3) { values ("0.0600, 0.0680, 0.1000", "0.0760, 0.0840, 0.1200", "0.1500, 0.1700, 0.2500"); }
        cell_fall (delay_case_3x3) { values ("0.0500, 0.0580, 0.0900", "0.0660, 0.0740, 0.1100", "0.1400, 0.1600, 0.2400"); }
        fall_transition (delay_case_3x3) { values ("0.0700, 0.0780, 0.1100", "0.0860, 0.0940, 0.1300", "0.1600, 0.1800, 0.2600"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0010, 0.0018, 0.0050", "0.0026, 0.0034, 0.0070", "0.0100, 0.0120, 0.0200"); }
        fall_power (energy_case_3x3) { values ("0.0012, 0.0020, 0.0052", "0.0028, 0.0036, 0.0072", "0.0102, 0.0122, 0.0202"); }
      }
    }
  }
  cell (ks_fill_1) { area : 3.6288; dont_touch : true; dont_use : true; is_filler_cell : true; }
}
