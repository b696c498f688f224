/* deliberately garbled: the file ends inside a group's arguments */
library (pindo_tt_1p20V_25C) {
  delay_model : table_lookup;
  cell (pindo_dombuf_1
