library (probe_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_rise : 70;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1.6");
    index_2 ("0.001, 0.1");
  }
  cell (yo_probe_arm) {
    area : 60;
    statetable ("REQ CLR", "READY IDONE") {
      table : "\
        L L : - - : H L, \
        L H : - - : H L, \
        H L : L - : N N, \
        H L : H - : N H, \
        H H : - - : L L";
    }
    cell_leakage_power : 500;
    pin (REQ) {
      direction : input;
      capacitance : 0.007;
      rise_capacitance : 0.007;
      fall_capacitance : 0.0068;
    }
    pin (CLR) {
      direction : input;
      capacitance : 0.0034;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0031;
    }
    pin (DONE) {
      direction : output;
      state_function : "IDONE";
      internal_node : "IDONE";
      timing () {
        related_pin : "REQ";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("3.8, 3.8", "3.8, 3.8");
        }
        rise_transition (delay_2x2) {
          values ("0.21, 0.21", "0.21, 0.21");
        }
        cell_fall (delay_2x2) {
          values ("0.54, 0.54", "0.54, 0.54");
        }
        fall_transition (delay_2x2) {
          values ("0.092, 0.092", "0.092, 0.092");
        }
      }
      timing () {
        related_pin : "CLR";
        timing_sense : negative_unate;
        cell_fall (delay_2x2) {
          values ("0.38, 0.38", "0.38, 0.38");
        }
        fall_transition (delay_2x2) {
          values ("0.093, 0.093", "0.093, 0.093");
        }
      }
    }
  }
}
