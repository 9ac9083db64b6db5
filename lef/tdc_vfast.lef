VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tdc_vfast
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tdc_vfast 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.93 0.72 3.19 0.98 ;
        RECT 2.98 0.515 3.14 0.72 ;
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
        RECT 0 3.56 3.36 4 ;
        RECT 0.685 2.16 0.845 3.56 ;
        RECT 1.705 2.21 1.865 2.64 ;
        RECT 1.705 2.64 3.225 2.715 ;
        RECT 1.705 2.715 2.68 2.8 ;
        RECT 1.705 2.8 1.865 3.56 ;
        RECT 2.215 1.16 2.375 1.195 ;
        RECT 2.215 1.195 2.885 1.355 ;
        RECT 2.215 1.355 2.375 1.42 ;
        RECT 2.42 2.59 3.225 2.64 ;
        RECT 2.42 2.8 2.68 2.85 ;
        RECT 2.47 2.555 3.225 2.59 ;
        RECT 2.725 1.16 2.885 1.195 ;
        RECT 2.725 1.355 2.885 1.365 ;
        RECT 2.725 1.365 2.97 1.525 ;
        RECT 2.81 1.525 2.97 1.705 ;
        RECT 2.81 1.705 3.225 1.865 ;
        RECT 3.065 1.865 3.225 2.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.685 0.22 0.845 1.405 ;
        RECT 1.705 0.22 1.865 1.365 ;
        RECT 1.705 1.365 2.035 1.525 ;
        RECT 1.875 1.525 2.035 1.62 ;
        RECT 1.875 1.62 2.29 1.78 ;
        RECT 2.13 1.78 2.29 1.96 ;
        RECT 2.13 1.96 2.375 2.12 ;
        RECT 2.215 2.12 2.375 2.13 ;
        RECT 2.215 2.13 2.885 2.29 ;
        RECT 2.215 2.29 2.375 2.34 ;
        RECT 2.42 0.72 2.68 0.98 ;
        RECT 2.47 0.22 2.63 0.72 ;
        RECT 2.725 2.08 2.885 2.13 ;
        RECT 2.725 2.29 2.885 2.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.025 0.42 1.185 ;
      RECT 0.175 1.185 0.335 2.76 ;
      RECT 0.21 0.465 0.47 0.725 ;
      RECT 0.26 0.725 0.42 1.025 ;
  END
END tdc_vfast

END LIBRARY
