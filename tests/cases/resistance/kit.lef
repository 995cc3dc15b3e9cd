# two macros in the form of the kit's stdcell LEF, written for the resistance tests
VERSION 5.7 ;
MACRO sg13g2_probe_2
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END sg13g2_probe_2
MACRO sg13g2_probe_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 3.78 ;
END sg13g2_probe_8
MACRO sg13g2_probe_4
  CLASS CORE ;
END sg13g2_probe_4
END LIBRARY
