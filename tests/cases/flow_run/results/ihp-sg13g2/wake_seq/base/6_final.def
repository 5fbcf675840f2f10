VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wake_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30720 34020 ) ;
COMPONENTS 13 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 1920 3780 ) N ;
    - FILLER_0_2 sg13g2_decap_4 + SOURCE DIST + PLACED ( 2880 3780 ) N ;
    - _08_ sg13g2_inv_1 + PLACED ( 25440 11340 ) N ;
    - _09_ sg13g2_inv_1 + PLACED ( 7200 7560 ) FS ;
    - _10_ sg13g2_a21o_1 + PLACED ( 5760 11340 ) N ;
    - clkbuf_0_clk sg13g2_buf_2 + SOURCE TIMING + PLACED ( 23520 11340 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 12480 26460 ) N ;
    - hold5 sg13g2_dlygate4sd3_1 + SOURCE TIMING
      + PLACED ( 23520 7560 ) FS ;
    - input2 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 5280 7560 ) FS ;
    - output4 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 23520 3780 ) N ;
    - rst$_DFFE_PP1P_ sg13g2_dfrbpq_1 + PLACED ( 5280 15120 ) FS ;
    - sync_q\[0\]$_DFF_PP0_ sg13g2_dfrbpq_1 + PLACED ( 5280 3780 ) N ;
    - sync_q\[0\]$_DFF_PP0__1 sg13g2_tiehi + SOURCE TIMING + PLACED ( 5760 18900 ) N ;
END COMPONENTS
END DESIGN
