VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcocap_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcocap_x1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1046 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 2.93 1.32 3.19 ;
        RECT 1.11 2.385 1.355 2.545 ;
        RECT 1.11 2.545 1.27 2.93 ;
        RECT 1.195 2.18 1.355 2.215 ;
        RECT 1.195 2.215 2.035 2.375 ;
        RECT 1.195 2.375 1.355 2.385 ;
        RECT 1.875 2.18 2.035 2.215 ;
        RECT 1.875 2.375 2.035 2.44 ;
    END
  END EN
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.655 1.66 1.705 ;
        RECT 1.4 1.705 1.865 1.865 ;
        RECT 1.4 1.865 1.66 1.915 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.685 2.165 0.845 3.56 ;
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
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.145 0.335 1.62 ;
      RECT 0.175 1.62 1.185 1.78 ;
      RECT 0.175 1.78 0.335 2.425 ;
      RECT 1.025 1.28 1.355 1.44 ;
      RECT 1.025 1.44 1.185 1.62 ;
      RECT 1.195 1.06 1.355 1.11 ;
      RECT 1.195 1.11 2.035 1.27 ;
      RECT 1.195 1.27 1.355 1.28 ;
      RECT 1.875 1.06 2.035 1.11 ;
      RECT 1.875 1.27 2.035 1.32 ;
  END
END dcocap_x1

END LIBRARY
