VERSION 5.8 ;
DESIGN saver_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
COMPONENTS 8 ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + PLACED ( 0 0 ) N ;
    - FILLER_1 sky130_fd_sc_hd__fill_1 + PLACED ( 1380 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 1840 0 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 2300 0 ) N ;
    - _2_ sky130_fd_sc_hd__buf_1 + PLACED ( 3680 0 ) N ;
    - output3 sky130_fd_sc_hd__buf_1 + PLACED ( 5060 0 ) N ;
    - _4_ sky130_fd_sc_hd__inv_1 + PLACED ( 6440 0 ) N ;
    - _5_ sky130_fd_sc_hd__buf_1 + PLACED ( 7820 0 ) N ;
END COMPONENTS
END DESIGN
