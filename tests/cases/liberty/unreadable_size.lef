# deliberately garbled: SIZE with a word for its width
VERSION 5.8 ;
MACRO pindo_dombuf_1
  CLASS CORE ;
  SIZE wide BY 3.78 ;
END pindo_dombuf_1
END LIBRARY
