VERSION 5.8 ;
DESIGN taps_halfway_past ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
 - tap_a TAP + PLACED ( 0 0 ) N ;
 - u1 INVX + PLACED ( 14680 0 ) N ;
 - tap_b TAP + PLACED ( 29600 0 ) N ;
END COMPONENTS
END DESIGN
