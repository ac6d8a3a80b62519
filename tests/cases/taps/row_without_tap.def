VERSION 5.8 ;
DESIGN row_without_tap ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
 - tap_0 TAP + PLACED ( 0 0 ) N ;
 - u1 INVX + PLACED ( 960 3330 ) FS ;
END COMPONENTS
END DESIGN
