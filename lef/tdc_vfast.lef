VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tdc_vfast
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tdc_vfast 0 0 ;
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
        RECT 2.505 0.72 2.765 0.98 ;
        RECT 2.555 0.98 2.715 1.185 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.77 0.335 3.065 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.685 2.165 0.845 3.56 ;
        RECT 1.705 1.16 1.865 1.195 ;
        RECT 1.705 1.195 2.375 1.355 ;
        RECT 1.705 1.355 1.865 1.42 ;
        RECT 1.91 2.59 2.715 2.715 ;
        RECT 1.91 2.715 2.17 2.85 ;
        RECT 1.96 2.555 2.715 2.59 ;
        RECT 1.96 2.85 2.12 3.56 ;
        RECT 2.215 1.16 2.375 1.195 ;
        RECT 2.215 1.355 2.375 1.365 ;
        RECT 2.215 1.365 2.46 1.525 ;
        RECT 2.3 1.525 2.46 1.705 ;
        RECT 2.3 1.705 2.715 1.865 ;
        RECT 2.555 1.865 2.715 2.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.685 0.22 0.845 1.79 ;
        RECT 0.685 1.79 1.695 1.95 ;
        RECT 1.535 1.95 1.695 1.96 ;
        RECT 1.535 1.96 1.865 2.12 ;
        RECT 1.705 2.12 1.865 2.13 ;
        RECT 1.705 2.13 2.375 2.29 ;
        RECT 1.705 2.29 1.865 2.34 ;
        RECT 1.91 0.72 2.17 0.98 ;
        RECT 1.96 0.22 2.12 0.72 ;
        RECT 2.215 2.08 2.375 2.13 ;
        RECT 2.215 2.29 2.375 2.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.06 0.465 1.32 0.725 ;
      RECT 1.06 3.015 1.32 3.275 ;
      RECT 1.11 0.725 1.27 1.025 ;
      RECT 1.11 1.025 1.355 1.185 ;
      RECT 1.11 2.385 1.355 2.545 ;
      RECT 1.11 2.545 1.27 3.015 ;
      RECT 1.195 1.185 1.355 1.405 ;
      RECT 1.195 2.165 1.355 2.385 ;
  END
END tdc_vfast

END LIBRARY
