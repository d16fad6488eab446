# guard_ring_n, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_n
  CLASS BLOCK ;
  FOREIGN guard_ring_n ;
  ORIGIN 0 0 ;
  SIZE 5.040 BY 5.040 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.520 0.520 4.520 ;
        RECT 0.180 4.520 4.520 4.860 ;
        RECT 4.520 0.520 4.860 4.860 ;
        RECT 0.180 0.180 4.860 0.520 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.520 0.520 4.520 ;
      RECT 0.180 4.520 4.520 4.860 ;
      RECT 4.520 0.520 4.860 4.860 ;
      RECT 0.180 0.180 4.860 0.520 ;
  END
END guard_ring_n

END LIBRARY
