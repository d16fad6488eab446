# guard_ring_p, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_p
  CLASS BLOCK ;
  FOREIGN guard_ring_p ;
  ORIGIN 0 0 ;
  SIZE 4.930 BY 4.930 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 4.465 ;
        RECT 0.125 4.465 4.465 4.805 ;
        RECT 4.465 0.465 4.805 4.805 ;
        RECT 0.125 0.125 4.805 0.465 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.465 0.465 4.465 ;
      RECT 0.125 4.465 4.465 4.805 ;
      RECT 4.465 0.465 4.805 4.805 ;
      RECT 0.125 0.125 4.805 0.465 ;
  END
END guard_ring_p

END LIBRARY
