VERSION 5.8 ;
DESIGN garbled ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 1 ;
 - u1 INVX + PLACED ( nine 0 ) N ;
END COMPONENTS
END DESIGN
