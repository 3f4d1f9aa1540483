VERSION 5.7 ;
MACRO sky130_fd_sc_hd__nand3_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__nand3_1
MACRO sky130_fd_sc_hd__nand2_1
  CLASS CORE ;
  SIZE 1.380 BY ;
END sky130_fd_sc_hd__nand2_1
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__buf_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__buf_1
END LIBRARY
