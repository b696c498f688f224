/* deliberately garbled: area lacks its semicolon */
library (pindo_tt_1p20V_25C) {
  delay_model : table_lookup;
  cell (pindo_dombuf_1) {
    area : 19.9584
    cell_leakage_power : 89.4;
  }
}
