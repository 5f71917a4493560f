VERSION 5.8 ;
MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END nokit_inv_1
END LIBRARY
