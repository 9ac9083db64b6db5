VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcostg_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcostg_x1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5642 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 1.57 1.915 1.62 ;
        RECT 1.315 1.62 3.615 1.78 ;
        RECT 1.315 1.78 1.915 1.83 ;
        RECT 1.535 1.565 1.695 1.57 ;
        RECT 1.535 1.83 1.695 1.885 ;
        RECT 3.015 1.57 3.615 1.62 ;
        RECT 3.015 1.78 3.615 1.83 ;
        RECT 3.235 1.565 3.395 1.57 ;
        RECT 3.235 1.83 3.395 1.885 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2971 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 1.655 0.555 1.705 ;
        RECT 0.295 1.705 0.76 1.865 ;
        RECT 0.295 1.865 0.555 1.915 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8246 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.11 2.185 1.27 ;
        RECT 1.535 1.27 1.695 1.385 ;
        RECT 1.535 2.115 1.695 2.13 ;
        RECT 1.535 2.13 2.185 2.29 ;
        RECT 1.535 2.29 1.695 2.715 ;
        RECT 1.895 1.045 2.185 1.11 ;
        RECT 1.895 1.27 2.185 1.335 ;
        RECT 1.895 2.065 2.185 2.13 ;
        RECT 1.895 2.29 2.185 2.355 ;
        RECT 2.745 1.045 3.035 1.195 ;
        RECT 2.745 1.195 3.395 1.335 ;
        RECT 2.745 2.065 3.035 2.13 ;
        RECT 2.745 2.13 3.395 2.29 ;
        RECT 2.745 2.29 3.035 2.355 ;
        RECT 2.81 1.335 3.395 1.355 ;
        RECT 3.235 1.125 3.395 1.195 ;
        RECT 3.235 1.355 3.395 1.385 ;
        RECT 3.235 2.115 3.395 2.13 ;
        RECT 3.235 2.29 3.395 2.715 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.685 2.165 0.845 3.56 ;
        RECT 2.385 2.115 2.545 3.56 ;
        RECT 4.085 2.115 4.245 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.685 0.22 0.845 1.405 ;
        RECT 2.385 0.22 2.545 1.385 ;
        RECT 4.085 0.22 4.245 1.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.13 0.4 1.42 ;
      RECT 0.11 2.15 0.4 2.385 ;
      RECT 0.11 2.385 0.42 2.44 ;
      RECT 0.175 1.025 0.335 1.13 ;
      RECT 0.175 2.44 0.42 2.545 ;
      RECT 0.21 2.93 0.47 3.19 ;
      RECT 0.26 2.545 0.42 2.93 ;
    LAYER Metal2 ;
      RECT 0.11 1.13 0.4 1.42 ;
      RECT 0.11 2.15 0.4 2.44 ;
      RECT 0.155 1.42 0.355 2.15 ;
      RECT 1.895 1.045 2.185 1.09 ;
      RECT 1.895 1.09 3.035 1.29 ;
      RECT 1.895 1.29 2.185 1.335 ;
      RECT 1.895 2.065 2.185 2.11 ;
      RECT 1.895 2.11 3.035 2.31 ;
      RECT 1.895 2.31 2.185 2.355 ;
      RECT 1.94 1.335 2.14 2.065 ;
      RECT 2.745 1.045 3.035 1.09 ;
      RECT 2.745 1.29 3.035 1.335 ;
      RECT 2.745 2.065 3.035 2.11 ;
      RECT 2.745 2.31 3.035 2.355 ;
  END
END dcostg_x1

END LIBRARY
