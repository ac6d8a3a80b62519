VERSION 5.8 ;
DESIGN ritile_block ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - c_plus C2_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
