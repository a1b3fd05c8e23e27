VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 9 ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 480 0 ) N ;
    - DECAP_0_2 sg13g2_decap_4 + SOURCE DIST + PLACED ( 960 0 ) N ;
    - u1 sg13g2_inv_1 + PLACED ( 2880 0 ) N ;
    - u2 sg13g2_nand2_1 + PLACED ( 3840 0 ) N ;
    - u3 sg13g2_a21oi_1 + PLACED ( 5280 0 ) N ;
    - u4 sg13g2_o21ai_1 + PLACED ( 7200 0 ) N ;
    - u5 sg13g2_nand2b_1 + PLACED ( 9120 0 ) N ;
    - q_reg$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 11040 0 ) N ;
END COMPONENTS
END DESIGN
