VERSION 5.8 ;
DESIGN taps_mirrored ;
UNITS DISTANCE MICRONS 2000 ;
COMPONENTS 3 ;
 - tap_0 TAP + FIXED ( 0 0 ) N ;
 - u1 INVX + PLACED ( 27800 0 ) FN ;
 - tap_end TAP + PLACED ( 80000 0 ) N ;
END COMPONENTS
END DESIGN
