VERSION 5.8 ;
SITE HatchSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END HatchSite
END LIBRARY
