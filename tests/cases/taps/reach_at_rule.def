VERSION 5.8 ;
DESIGN taps_at_rule ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
 - tap_0 TAP + PLACED ( 0 0 ) N ;
 - u1 INVX + PLACED ( 13980 0 ) N ;
 - tap_end TAP + PLACED ( 40000 0 ) N ;
END COMPONENTS
END DESIGN
