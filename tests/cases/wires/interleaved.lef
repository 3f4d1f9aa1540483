# Case: a via on met1 between the met1 block and the met3 block
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;
LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END met1
LAYER via
  TYPE CUT ;
END via
LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
END met2
VIA M1M2_PR DEFAULT
  LAYER met1 ;
  RECT -0.16 -0.13 0.16 0.13 ;
END M1M2_PR
LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.3 ;
  RESISTANCE RPERSQ 0.047 ;
END met3
END LIBRARY
