# deliberately garbled: a macro without SIZE
VERSION 5.8 ;
MACRO pindo_dombuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END pindo_dombuf_1
END LIBRARY
