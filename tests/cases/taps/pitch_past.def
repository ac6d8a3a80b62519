VERSION 5.8 ;
DESIGN taps_pitch_past ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
 - tap_a TAP + PLACED ( 0 0 ) N ;
 - f1 FILLX + PLACED ( 960 0 ) N ;
 - tap_b TAP + PLACED ( 26885 0 ) N ;
END COMPONENTS
END DESIGN
