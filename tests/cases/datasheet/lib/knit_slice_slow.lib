library (knit_slice_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.08;
  operating_conditions (slow) { process : 1; temperature : -40; voltage : 1.08; }
  default_operating_conditions : slow;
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
    cell_leakage_power : 20;
    leakage_power () { value : 19; when : "!A&A_N&!B&B_N"; }
    pin (A) { direction : input; capacitance : 0.0019; }
    pin (A_N) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.0012; }
    pin (B_N) { direction : input; capacitance : 0.0013; }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0200, 0.0360, 0.1000", "0.0520, 0.0680, 0.1400", "0.2000, 0.2400, 0.4000"); }
        rise_transition (delay_case_3x3) { values ("0.0280, 0.0440, 0.1080", "0.0600, 0.0760, 0.1480", "0.2080, 0.2480, 0.4080"); }
        cell_fall (delay_case_3x3) { values ("0.0240, 0.0400, 0.1040", "0.0560, 0.0720, 0.1440", "0.2040, 0.2440, 0.4040"); }
        fall_transition (delay_case_3x3) { values ("0.0320, 0.0480, 0.1120", "0.0640, 0.0800, 0.1520", "0.2120, 0.2520, 0.4120"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0400, 0.0560, 0.1200", "0.0720, 0.0880, 0.1600", "0.2200, 0.2600, 0.4200"); }
        rise_transition (delay_case_3x3) { values ("0.0480, 0.0640, 0.1280", "0.0800, 0.0960, 0.1680", "0.2280, 0.2680, 0.4280"); }
        cell_fall (delay_case_3x3) { values ("0.0440, 0.0600, 0.1240", "0.0760, 0.0920, 0.1640", "0.2240, 0.2640, 0.4240"); }
        fall_transition (delay_case_3x3) { values ("0.0520, 0.0680, 0.1320", "0.0840, 0.1000, 0.1720", "0.2320, 0.2720, 0.4320"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0020, 0.0036, 0.0100", "0.0052, 0.0068, 0.0140", "0.0200, 0.0240, 0.0400"); }
        fall_power (energy_case_3x3) { values ("0.0022, 0.0038, 0.0102", "0.0054, 0.0070, 0.0142", "0.0202, 0.0242, 0.0402"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_case_3x3) { values ("0.0040, 0.0056, 0.0120", "0.0072, 0.0088, 0.0160", "0.0220, 0.0260, 0.0420"); }
        fall_power (energy_case_3x3) { values ("0.0042, 0.0058, 0.0122", "0.0074, 0.0090, 0.0162", "0.0222, 0.0262, 0.0422"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0600, 0.0760, 0.1400", "0.0920, 0.1080, 0.1800", "0.2400, 0.2800, 0.4400"); }
        rise_transition (delay_case_3x3) { values ("0.0680, 0.0840, 0.1480", "0.1000, 0.1160, 0.1880", "0.2480, 0.2880, 0.4480"); }
        cell_fall (delay_case_3x3) { values ("0.0640, 0.0800, 0.1440", "0.0960, 0.1120, 0.1840", "0.2440, 0.2840, 0.4440"); }
        fall_transition (delay_case_3x3) { values ("0.0720, 0.0880, 0.1520", "0.1040, 0.1200, 0.1920", "0.2520, 0.2920, 0.4520"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) { values ("0.0800, 0.0960, 0.1600", "0.1120, 0.1280, 0.2000", "0.2600, 0.3000, 0.4600"); }
        rise_transition (delay_case_3x3) { values ("0.0880, 0.1040, 0.1680", "0.1200, 0.1360, 0.2080", "0.2680, 0.3080, 0.4680"); }
        cell_fall (delay_case_3x3) { values ("0.0840, 0.1000, 0.1640", "0.1160, 0.1320, 0.2040", "0.2640, 0.3040, 0.4640"); }
        fall_transition (delay_case_3x3) { values ("0.0920, 0.1080, 0.1720", "0.1240, 0.1400, 0.2120", "0.2720, 0.3120, 0.4720"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0020, 0.0036, 0.0100", "0.0052, 0.0068, 0.0140", "0.0200, 0.0240, 0.0400"); }
        fall_power (energy_case_3x3) { values ("0.0022, 0.0038, 0.0102", "0.0054, 0.0070, 0.0142", "0.0202, 0.0242, 0.0402"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_case_3x3) { values ("0.0040, 0.0056, 0.0120", "0.0072, 0.0088, 0.0160", "0.0220, 0.0260, 0.0420"); }
        fall_power (energy_case_3x3) { values ("0.0042, 0.0058, 0.0122", "0.0074, 0.0090, 0.0162", "0.0222, 0.0262, 0.0422"); }
      }
    }
  }
  cell (ks_buf_1) {
    area : 3.6288;
    cell_leakage_power : 3;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_case_3x3) {
          index_2 ("0.004, 0.008");
          values ("0.0800, 0.0960", "0.1120, 0.1280", "0.2000, 0.4000");
        }
        rise_transition (delay_case_3x3) { values ("0.1200, 0.1360, 0.2000", "0.1520, 0.1680, 0.2400", "0.3000, 0.3400, 0.5000"); }
        cell_fall (delay_case_3x3) { values ("0.1000, 0.1160, 0.1800", "0.1320, 0.1480, 0.2200", "0.2800, 0.3200, 0.4800"); }
        fall_transition (delay_case_3x3) { values ("0.1400, 0.1560, 0.2200", "0.1720, 0.1880, 0.2600", "0.3200, 0.3600, 0.5200"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_case_3x3) { values ("0.0020, 0.0036, 0.0100", "0.0052, 0.0068, 0.0140", "0.0200, 0.0240, 0.0400"); }
        fall_power (energy_case_3x3) { values ("0.0024, 0.0040, 0.0104", "0.0056, 0.0072, 0.0144", "0.0204, 0.0244, 0.0404"); }
      }
    }
  }
  cell (ks_fill_1) { area : 3.6288; dont_touch : true; dont_use : true; is_filler_cell : true; }
}
