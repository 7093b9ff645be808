VERSION 5.8 ;
MACRO first_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END first_1
MACRO second_1
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
END second_1
MACRO nosize_1
  CLASS CORE ;
END nosize_1
END LIBRARY
