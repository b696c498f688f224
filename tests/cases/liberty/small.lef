# one macro 2.40 um by 3.78 um
VERSION 5.8 ;
MACRO pindo_dombuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.40 BY 3.78 ;
  SITE CoreSite ;
END pindo_dombuf_1
END LIBRARY
