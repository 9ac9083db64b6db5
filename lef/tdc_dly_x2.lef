VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tdc_dly_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tdc_dly_x2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 1.615 0.47 1.915 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.06 1.865 1.535 ;
        RECT 1.705 1.535 2.8 1.695 ;
        RECT 1.705 1.695 1.865 3.09 ;
        RECT 2.64 1.28 2.885 1.44 ;
        RECT 2.64 1.44 2.8 1.535 ;
        RECT 2.64 1.695 2.8 2.045 ;
        RECT 2.64 2.045 2.885 2.205 ;
        RECT 2.725 1.06 2.885 1.28 ;
        RECT 2.725 2.205 2.885 3.09 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.175 2.135 0.335 3.56 ;
        RECT 1.195 2.135 1.355 3.56 ;
        RECT 2.215 2.15 2.375 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.175 0.22 0.335 1.405 ;
        RECT 1.195 0.22 1.355 1.405 ;
        RECT 2.215 0.22 2.375 1.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 1.025 0.93 1.185 ;
      RECT 0.685 1.185 0.845 2.735 ;
      RECT 0.72 0.465 0.98 0.725 ;
      RECT 0.77 0.725 0.93 1.025 ;
  END
END tdc_dly_x2

END LIBRARY
