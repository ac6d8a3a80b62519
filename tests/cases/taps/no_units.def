VERSION 5.8 ;
DESIGN taps_no_units ;
COMPONENTS 3 ;
 - tap_a TAP + PLACED ( 0 0 ) N ;
 - u1 INVX + PLACED ( 14400 0 ) N ;
 - tap_b TAP + PLACED ( 28800 0 ) N ;
END COMPONENTS
END DESIGN
