VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tdc_dly_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tdc_dly_x1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 1.655 2.255 1.915 ;
        RECT 2.045 1.915 2.205 2.12 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4845 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 1.125 1.355 2.81 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.685 2.16 0.845 3.56 ;
        RECT 1.705 2.21 1.865 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.685 0.22 0.845 1.405 ;
        RECT 1.705 0.22 1.865 1.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.025 0.42 1.185 ;
      RECT 0.175 1.185 0.335 2.76 ;
      RECT 0.21 0.465 0.47 0.725 ;
      RECT 0.26 0.725 0.42 1.025 ;
  END
END tdc_dly_x1

END LIBRARY
