# Test input for the characteriser: the size line of a LEF abstract
MACRO agstix_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END agstix_inv_1
