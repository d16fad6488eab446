# guard_ring_double, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO guard_ring_double
  CLASS BLOCK ;
  FOREIGN guard_ring_double ;
  ORIGIN 0 0 ;
  SIZE 7.140 BY 7.140 ;
  SYMMETRY X Y ;
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.230 1.570 1.570 5.570 ;
        RECT 1.230 5.570 5.570 5.910 ;
        RECT 5.570 1.570 5.910 5.910 ;
        RECT 1.230 1.230 5.910 1.570 ;
    END
  END b
  PIN guard
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.480 0.820 0.820 6.320 ;
        RECT 0.480 6.320 6.320 6.660 ;
        RECT 6.320 0.820 6.660 6.660 ;
        RECT 0.480 0.480 6.660 0.820 ;
    END
  END guard
  OBS
    LAYER li1 ;
      RECT 1.230 1.570 1.570 5.570 ;
      RECT 1.230 5.570 5.570 5.910 ;
      RECT 5.570 1.570 5.910 5.910 ;
      RECT 1.230 1.230 5.910 1.570 ;
      RECT 0.480 0.820 0.820 6.320 ;
      RECT 0.480 6.320 6.320 6.660 ;
      RECT 6.320 0.820 6.660 6.660 ;
      RECT 0.480 0.480 6.660 0.820 ;
  END
END guard_ring_double

END LIBRARY
