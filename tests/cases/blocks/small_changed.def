VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100280 59840 ) ;
ROW ROW_0 unithd 5520 5440 N DO 194 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - FILLER_0_0 sky130_fd_sc_hd__decap_12 + SOURCE DIST + PLACED ( 5520 5440 ) N ;
    - FILLER_0_12 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 11040 5440 ) N ;
    - FILLER_0_15 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 12420 5440 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 19320 5440 ) N ;
    - gate_invert sky130_fd_sc_hd__inv_1 + PLACED ( 12880 5440 ) N ;
    - latch sky130_fd_sc_hd__dlxtp_1 + PLACED ( 14260 5440 ) N ;
END COMPONENTS
PINS 3 ;
    - D + NET D + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 14490 242 ) N ;
    - G + NET G + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 13110 242 ) N ;
    - Q + NET Q + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 15870 242 ) N ;
END PINS
NETS 4 ;
    - D ( PIN D ) ( latch D ) + USE SIGNAL
      + ROUTED met2 ( 14490 340 0 ) ( * 5950 )
      NEW met1 ( 14490 5950 ) M1M2_PR ;
    - G ( PIN G ) ( gate_invert A ) + USE SIGNAL
      + ROUTED met2 ( 13110 340 0 ) ( * 6630 )
      NEW met1 ( 13110 6630 ) M1M2_PR ;
    - Q ( PIN Q ) ( latch Q ) + USE SIGNAL
      + ROUTED met2 ( 15870 340 0 ) ( * 6290 )
      NEW met1 ( 15870 6290 ) M1M2_PR ;
    - g_n ( latch GATE ) ( gate_invert Y ) + USE SIGNAL
      + ROUTED met1 ( 13570 7310 ) ( 14950 * ) ;
END NETS
END DESIGN
