# Case for the block census: every lullclock cell but the clock buffer, and a kit tap
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_clock_buffer ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40480 10880 ) ;
ROW ROW_0 unithd 0 0 N DO 88 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 88 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 0 5440 N DO 88 BY 1 STEP 460 0 ;
COMPONENTS 7 ;
    - tap_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 0 0 ) N ;
    - flop_0 lullclock__saff_1 + PLACED ( 460 0 ) N ;
    - flop_1 lullclock__saff_1 + PLACED ( 9660 0 ) N ;
    - flop_2 lullclock__saff_1 + PLACED ( 18860 0 ) N ;
    - inverter_0 lullclock__inv_1 + PLACED ( 0 2720 ) FS ;
    - inverter_1 lullclock__inv_1 + PLACED ( 1840 2720 ) FS ;
    - buffer_0 lullclock__buf_1 + PLACED ( 3680 2720 ) FS ;
END COMPONENTS
END DESIGN
