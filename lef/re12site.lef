# written by rerow.lef from the cell's layout; edit the source, not this file
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE re12site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END re12site
END LIBRARY
