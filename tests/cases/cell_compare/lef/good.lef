VERSION 5.8 ;
MACRO ks_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SITE CoreSite ;
END ks_xor2_1
MACRO sg13g2_xor2_1
  CLASS CORE ;
  SIZE 4.32 BY 3.78 ;
END sg13g2_xor2_1
END LIBRARY
