/* deliberately garbled: the cell group is never closed */
library (pindo_tt_1p20V_25C) {
  delay_model : table_lookup;
  cell (pindo_dombuf_1) {
    area : 19.9584;
}
