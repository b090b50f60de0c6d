VERSION 5.7 ;
MACRO twinsite__linear_2
  CLASS CORE ANTENNACELL ;
  SIZE 0.920 BY 5.440 ;
  SITE twinsite ;
END twinsite__linear_2
END LIBRARY
