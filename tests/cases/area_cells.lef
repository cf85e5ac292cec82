# area_cells.lef  One standard cell for the area tests

MACRO sky130_fd_sc_hd__dlxtp_1
  CLASS CORE ;
  SIZE 5.520 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__dlxtp_1

END LIBRARY
