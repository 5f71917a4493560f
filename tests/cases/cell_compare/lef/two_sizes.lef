VERSION 5.8 ;
MACRO ks_xor2_1
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
  SIZE 4.32 BY 3.78 ;
END ks_xor2_1
END LIBRARY
