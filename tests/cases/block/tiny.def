# Case for the block census test: four placed kit cells and one left unplaced
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20240 10880 ) ;
ROW ROW_0 unithd 0 0 N DO 44 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 44 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - tap_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 0 0 ) N ;
    - flop_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 460 0 ) N ;
    - inverter_0 sky130_fd_sc_hd__inv_1 + PLACED ( 460 2720 ) FS ;
    - inverter_1 sky130_fd_sc_hd__inv_1 + PLACED ( 2300 2720 ) FS ;
    - inverter_2 sky130_fd_sc_hd__inv_1 ;
END COMPONENTS
END DESIGN
