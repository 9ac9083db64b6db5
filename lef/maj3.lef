VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN maj3 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4199 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.44 3.015 3.7 3.275 ;
        RECT 3.49 2.81 3.65 3.015 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4199 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.76 1.655 3.02 1.705 ;
        RECT 2.76 1.705 3.225 1.865 ;
        RECT 2.76 1.865 3.02 1.915 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2099 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 1.655 2.085 1.705 ;
        RECT 1.825 1.705 2.29 1.865 ;
        RECT 1.825 1.865 2.085 1.915 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.13 0.4 1.42 ;
        RECT 0.11 2.15 0.4 2.44 ;
        RECT 0.175 0.77 0.335 1.13 ;
        RECT 0.175 2.125 0.335 2.15 ;
        RECT 0.175 2.44 0.335 3.065 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.685 2.235 0.845 3.56 ;
        RECT 2.555 2.235 2.715 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.685 0.22 0.845 1.41 ;
        RECT 2.555 0.22 2.715 1.41 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.38 1.655 0.64 1.705 ;
      RECT 0.38 1.705 1.61 1.865 ;
      RECT 0.38 1.865 0.64 1.915 ;
      RECT 1.45 1.365 1.695 1.525 ;
      RECT 1.45 1.525 1.61 1.705 ;
      RECT 1.45 1.865 1.61 2.13 ;
      RECT 1.45 2.13 1.695 2.29 ;
      RECT 1.535 0.81 1.695 1.365 ;
      RECT 1.535 2.29 1.695 2.835 ;
      RECT 2.045 0.81 2.355 1.08 ;
      RECT 2.045 1.08 2.205 1.41 ;
      RECT 2.045 2.235 2.355 2.525 ;
      RECT 2.045 2.525 2.205 2.835 ;
      RECT 2.065 0.79 2.355 0.81 ;
      RECT 2.915 0.79 3.205 0.81 ;
      RECT 2.915 0.81 3.225 1.08 ;
      RECT 2.915 2.235 3.225 2.525 ;
      RECT 3.065 1.08 3.225 1.41 ;
      RECT 3.065 2.525 3.225 2.835 ;
    LAYER Metal2 ;
      RECT 0.11 1.13 0.4 1.42 ;
      RECT 0.11 2.15 0.4 2.44 ;
      RECT 0.155 1.42 0.355 2.15 ;
      RECT 2.065 0.79 2.355 0.835 ;
      RECT 2.065 0.835 3.205 1.035 ;
      RECT 2.065 1.035 2.355 1.08 ;
      RECT 2.065 2.235 2.355 2.28 ;
      RECT 2.065 2.28 3.205 2.48 ;
      RECT 2.065 2.48 2.355 2.525 ;
      RECT 2.915 0.79 3.205 0.835 ;
      RECT 2.915 1.035 3.205 1.08 ;
      RECT 2.915 2.235 3.205 2.28 ;
      RECT 2.915 2.48 3.205 2.525 ;
  END
END maj3

END LIBRARY
