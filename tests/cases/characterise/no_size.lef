VERSION 5.8 ;
MACRO weft_fill_1
  CLASS CORE SPACER ;
  SITE WeftSite ;
END weft_fill_1
END LIBRARY
