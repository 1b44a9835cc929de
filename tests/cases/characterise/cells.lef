VERSION 5.8 ;
MACRO CAP1F
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;
END CAP1F
MACRO ASYMMETRIC
  CLASS CORE ;
  SIZE 0.324 BY 0.27 ;
END ASYMMETRIC
END LIBRARY
