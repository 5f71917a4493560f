VERSION 5.8 ;
MACRO sg13g2_xor2_1
  CLASS CORE ;
  SIZE 4.32 BY 3.78 ;
END sg13g2_xor2_1
END LIBRARY
