VERSION 5.8 ;
DESIGN row_ends ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
 - f0 FILLX + PLACED ( 0 0 ) N ;
 - tap_a TAP + PLACED ( 480 0 ) N ;
 - u1 INVX + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
