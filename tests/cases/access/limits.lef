VERSION 5.7 ;
MACRO two_crossings
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.500 ;
        RECT 0.635 1.500 0.805 1.750 ;
    END
  END A
  PIN VPWR
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 0.100 2.310 1.100 2.570 ;
  END
END two_crossings
MACRO one_crossing
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.745 ;
    END
  END A
END one_crossing
MACRO long_met1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.750 ;
    END
  END A
  PIN VGND
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.100 1.000 0.360 2.005 ;
    END
  END VGND
END long_met1
END LIBRARY
