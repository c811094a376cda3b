/* A made-up library for tests/tables.test: one two-input cell with a
   group of A when B and a group of A without when, whose tables are
   3 x 3 with every entry different. */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  cell (NAND2x2_ASAP7_75t_L) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B";
        cell_rise (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ( \
            "10, 12, 16", \
            "13, 15.5, 20", \
            "18, 21, 27" \
          );
        }
        cell_fall (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("11, 13, 17", "14, 16, 21", "19, 22, 28");
        }
        rise_transition (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("20, 24, 32", "22, 26, 35", "30, 34, 44");
        }
        fall_transition (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("21, 25, 33", "23, 27, 36", "31, 35, 45");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("10, 12, 16", "13, 15.5, 20", "18, 21, 27");
        }
        cell_fall (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("11, 13, 17", "14, 16, 21", "19, 22, 28");
        }
        rise_transition (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("20, 24, 32", "22, 26, 35", "30, 34, 44");
        }
        fall_transition (t3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("21, 25, 33", "23, 27, 36", "31, 35, 45");
        }
      }
    }
  }
}
