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
        RECT 2.59 3.015 3.225 3.14 ;
        RECT 2.59 3.14 2.85 3.275 ;
        RECT 2.64 2.98 3.225 3.015 ;
        RECT 3.065 2.81 3.225 2.98 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4845 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.125 1.865 2.81 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.145 1.46 0.685 1.495 ;
        RECT 0.145 1.495 0.515 1.575 ;
        RECT 0.145 1.575 0.485 1.62 ;
        RECT 0.175 1.16 0.335 1.195 ;
        RECT 0.175 1.195 0.845 1.42 ;
        RECT 0.175 1.42 0.685 1.46 ;
        RECT 0.195 1.62 0.485 1.845 ;
        RECT 0.195 2.575 0.485 2.59 ;
        RECT 0.195 2.59 0.64 2.64 ;
        RECT 0.195 2.64 1.355 2.8 ;
        RECT 0.195 2.8 0.64 2.85 ;
        RECT 0.195 2.85 0.485 2.865 ;
        RECT 0.685 1.16 0.845 1.195 ;
        RECT 1.195 2.21 1.355 2.64 ;
        RECT 1.195 2.8 1.355 3.56 ;
        RECT 2.215 2.16 2.375 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.175 2.08 0.335 2.13 ;
        RECT 0.175 2.13 0.845 2.29 ;
        RECT 0.175 2.29 0.335 2.34 ;
        RECT 0.38 0.72 0.64 0.98 ;
        RECT 0.43 0.22 0.59 0.72 ;
        RECT 0.685 1.96 0.93 2.12 ;
        RECT 0.685 2.12 0.845 2.13 ;
        RECT 0.685 2.29 0.845 2.34 ;
        RECT 0.77 1.79 1.355 1.95 ;
        RECT 0.77 1.95 0.93 1.96 ;
        RECT 1.195 0.22 1.355 1.79 ;
        RECT 2.215 0.22 2.375 1.405 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.59 0.465 2.85 0.725 ;
      RECT 2.64 0.725 2.8 1.025 ;
      RECT 2.64 1.025 2.885 1.185 ;
      RECT 2.725 1.185 2.885 1.365 ;
      RECT 2.725 1.365 2.97 1.525 ;
      RECT 2.725 1.96 2.97 2.12 ;
      RECT 2.725 2.12 2.885 2.76 ;
      RECT 2.81 1.525 2.97 1.96 ;
    LAYER Metal2 ;
      RECT 0.195 1.555 0.485 1.845 ;
      RECT 0.195 2.575 0.485 2.865 ;
      RECT 0.24 1.845 0.44 2.575 ;
  END
END tdc_vfast

END LIBRARY
