/* deliberately garbled: a group after the library group */
library (pindo_tt_1p20V_25C) {
  delay_model : table_lookup;
  cell (pindo_dombuf_1) {
    area : 19.9584;
  }
}
cell (pindo_dombuf_2) {
  area : 19.9584;
}
