VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tdc_vslow
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tdc_vslow 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1046 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 2.675 2.34 2.935 ;
        RECT 2.13 2.935 2.29 3.14 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.55 0.72 0.81 0.77 ;
        RECT 0.55 0.77 1.355 0.93 ;
        RECT 0.55 0.93 0.81 0.98 ;
        RECT 1.195 0.93 1.355 3.065 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.175 2.08 0.335 2.13 ;
        RECT 0.175 2.13 0.845 2.29 ;
        RECT 0.175 2.29 0.335 3.56 ;
        RECT 0.685 2.08 0.845 2.13 ;
        RECT 0.685 2.29 0.845 2.34 ;
        RECT 1.705 2.165 1.865 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.175 0.22 0.335 1.195 ;
        RECT 0.175 1.195 0.845 1.355 ;
        RECT 0.175 1.355 0.335 1.42 ;
        RECT 0.685 1.16 0.845 1.195 ;
        RECT 0.685 1.355 0.845 1.42 ;
        RECT 1.705 0.22 1.865 1.405 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.08 0.465 2.34 0.725 ;
      RECT 2.13 0.725 2.29 1.025 ;
      RECT 2.13 1.025 2.375 1.185 ;
      RECT 2.215 1.185 2.375 2.425 ;
  END
END tdc_vslow

END LIBRARY
