# Case: a quoted property that holds semicolons and a WIDTH
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;
LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14 ;
  PROPERTY LEF58_AREA "AREA 0.083 ; WIDTH 0.5 ; " ;
  RESISTANCE RPERSQ 0.125 ;
END met1
END LIBRARY
