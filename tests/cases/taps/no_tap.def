VERSION 5.8 ;
DESIGN no_tap ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 1 ;
 - u1 INVX + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
