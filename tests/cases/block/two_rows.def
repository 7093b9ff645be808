VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14400 6720 ) ;
ROW ROW_0 HatchSite 0 0 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_1 HatchSite 0 3360 FS DO 30 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - tap_a tap_1 + PLACED ( 0 0 ) N ;
    - inv_a inv_1 + PLACED ( 10080 0 ) N ;
    - tap_b tap_1 + PLACED ( 12000 3360 ) FS ;
END COMPONENTS
END DESIGN
