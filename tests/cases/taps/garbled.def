VERSION 5.8 ;
DESIGN garbled ;
COMPONENTS 1 ;
 - u1 INVX + PLACED ( nine 0 ) N ;
END COMPONENTS
END DESIGN
