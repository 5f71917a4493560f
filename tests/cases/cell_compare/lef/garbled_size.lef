VERSION 5.8 ;
MACRO ks_xor2_1
  CLASS CORE ;
  SIZE 3.84um BY 3.78 ;
END ks_xor2_1
END LIBRARY
