# Technology LEF case: met1 with its SPACING line commented out and no SPACINGTABLE
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  # SPACING 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END met1

END LIBRARY
