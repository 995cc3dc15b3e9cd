# Sites for the Via1 access tests, as the kit's cell LEF gives them.
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

SITE WideSite
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END WideSite

END LIBRARY
