/*
 precharge arcs of pindo_domao21u_1 on a 2 by 2 grid, test input
*/

library (pindo_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  cell (pindo_domao21u_1) {
    pin (X) {
      direction : "output";
        timing () {
          related_pin : "CLK";
          timing_sense : positive_unate;
          timing_type : combinational_fall;
          when : "!CLK2&!(B1|A1&A2)";
          cell_fall (TIMING_DELAY_7x7ds1) {
            index_1 ("0.3294, 2.5074");
            index_2 ("0.001, 0.0648");
            values ( \
              "0.2, 0.4", \
              "0.22476, 0.5" \
            );
          }
          fall_transition (TIMING_DELAY_7x7ds1) {
            index_1 ("0.3294, 2.5074");
            index_2 ("0.001, 0.0648");
            values ( \
              "0.08, 0.28456", \
              "0.08584, 0.3" \
            );
          }
        }
        timing () {
          related_pin : "CLK2";
          timing_sense : positive_unate;
          timing_type : combinational_fall;
          when : "!CLK&!(B1|A1&A2)";
          cell_fall (TIMING_DELAY_7x7ds1) {
            index_1 ("0.3294, 2.5074");
            index_2 ("0.001, 0.0648");
            values ( \
              "0.18, 0.37875", \
              "0.15263, 0.45" \
            );
          }
          fall_transition (TIMING_DELAY_7x7ds1) {
            index_1 ("0.3294, 2.5074");
            index_2 ("0.001, 0.0648");
            values ( \
              "0.07, 0.28462", \
              "0.07251, 0.3" \
            );
          }
        }
        internal_power () {
          related_pin : "CLK";
          when : "!CLK2&!(B1|A1&A2)";
          fall_power (POWER_7x7ds1) {
            index_1 ("0.3294, 2.5074");
            index_2 ("0.001, 0.0648");
            values ( \
              "0.0164, 0.01636", \
              "0.01688, 0.017" \
            );
          }
        }
        internal_power () {
          related_pin : "CLK2";
          when : "!CLK&!(B1|A1&A2)";
          fall_power (POWER_7x7ds1) {
            index_1 ("0.3294, 2.5074");
            index_2 ("0.001, 0.0648");
            values ( \
              "0.0195, 0.01951", \
              "0.01946, 0.0196" \
            );
          }
        }
    }
  }
}
