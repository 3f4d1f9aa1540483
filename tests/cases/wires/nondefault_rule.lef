# Case: a non-default rule with its own met3 width after the met3 block
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;
LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.3 ;
  RESISTANCE RPERSQ 0.047 ;
END met3
NONDEFAULTRULE double
  LAYER met2
    WIDTH 0.28 ;
  END met2
  LAYER met3
    WIDTH 0.6 ;
    SPACING 0.6 ;
  END met3
END double
END LIBRARY
