/* Written by hand for tests/liberty.test: a header with units and a delay template but no thresholds */
library (made_up_header) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_voltage : 0.7;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  cell (MADEUPx1) {
    area : 1;
    pin (A) {
      direction : input;
    }
  }
}
