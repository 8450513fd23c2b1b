# ---------------------------------------------------------------------------
# atr_site.lef -- core site of the Atrail rows
# ---------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE atr_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.33 ;
END atr_core

END LIBRARY
