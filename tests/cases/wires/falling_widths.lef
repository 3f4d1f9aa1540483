# Case: spacing table rows in falling width, grid given after the layer
VERSION 5.7 ;
LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 3 0.28
     WIDTH 0 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END met1
MANUFACTURINGGRID 0.005 ;
END LIBRARY
