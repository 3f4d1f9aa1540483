# Technology LEF case: met1 without RESISTANCE RPERSQ
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14 ;
END met1

END LIBRARY
