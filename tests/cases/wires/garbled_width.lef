# Technology LEF case: met1 whose WIDTH is not a number
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.l4 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END met1

END LIBRARY
