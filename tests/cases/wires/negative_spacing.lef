# Technology LEF case: met1 whose spacing table holds one negative spacing among positive ones
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  # SPACING 0.5 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0 50
     WIDTH 0 -0.14 0.15
     WIDTH 3 0.28 0.3 ;
  RESISTANCE RPERSQ 0.125 ;
END met1

LAYER met5
  TYPE ROUTING ;
  WIDTH 1.6 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 1.6 ;
  RESISTANCE RPERSQ 0.0285 ;
END met5

VIA M3M4_PR DEFAULT
  LAYER met3 ;
  RECT -0.19 -0.19 0.19 0.19 ;
  LAYER via3 ;
  RECT -0.1 -0.1 0.1 0.1 ;
END M3M4_PR

END LIBRARY
