VERSION 5.7 ;
MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 -0.25 1.92 0.25 ;
    END
  END VSS
END sg13g2_buf_1
END LIBRARY
