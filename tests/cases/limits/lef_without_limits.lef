VERSION 5.7 ;
LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
END met1
END LIBRARY
