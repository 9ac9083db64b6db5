VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xorpd_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN xorpd_x1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2769 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.21 2.76 0.47 3.02 ;
        RECT 0.26 3.02 0.42 3.225 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2769 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.16 0.635 6.42 0.685 ;
        RECT 6.16 0.685 6.625 0.845 ;
        RECT 6.16 0.845 6.42 0.895 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7714 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 0.77 3.035 0.93 ;
        RECT 2.215 0.93 2.53 1.065 ;
        RECT 2.215 1.065 2.525 1.335 ;
        RECT 2.215 1.335 2.375 1.37 ;
        RECT 2.215 2.08 2.525 2.355 ;
        RECT 2.215 2.355 2.375 2.68 ;
        RECT 2.235 2.065 2.525 2.08 ;
        RECT 2.745 0.705 3.035 0.77 ;
        RECT 2.745 0.93 3.035 0.995 ;
        RECT 3.085 2.065 3.375 2.08 ;
        RECT 3.085 2.08 3.395 2.355 ;
        RECT 3.235 2.355 3.395 2.68 ;
        RECT 3.595 0.705 3.885 0.77 ;
        RECT 3.595 0.77 4.415 0.93 ;
        RECT 3.595 0.93 3.885 0.995 ;
        RECT 4.105 2.065 4.395 2.08 ;
        RECT 4.105 2.08 4.415 2.355 ;
        RECT 4.255 0.93 4.415 1.37 ;
        RECT 4.255 2.355 4.415 2.68 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.685 2.215 0.845 3.56 ;
        RECT 1.705 2.215 1.865 3.56 ;
        RECT 2.725 2.08 2.885 3.56 ;
        RECT 3.745 2.08 3.905 3.56 ;
        RECT 4.765 2.215 4.925 3.56 ;
        RECT 5.785 2.215 5.945 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.685 0.22 0.845 1.405 ;
        RECT 3.235 0.22 3.395 1.37 ;
        RECT 5.785 0.22 5.945 1.405 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.025 0.42 1.185 ;
      RECT 0.175 1.185 0.335 2.475 ;
      RECT 0.195 0.45 0.485 0.74 ;
      RECT 0.26 0.74 0.42 1.025 ;
      RECT 1.195 1.365 2.035 1.525 ;
      RECT 1.195 1.525 1.355 2.475 ;
      RECT 1.705 0.81 1.865 1.365 ;
      RECT 1.875 1.525 2.035 1.535 ;
      RECT 1.875 1.535 2.12 1.62 ;
      RECT 1.875 1.62 2.595 1.695 ;
      RECT 1.96 1.695 2.595 1.78 ;
      RECT 2.335 1.57 2.595 1.62 ;
      RECT 2.335 1.78 2.595 1.83 ;
      RECT 3.015 1.57 3.275 1.62 ;
      RECT 3.015 1.62 4.925 1.78 ;
      RECT 3.015 1.78 3.275 1.83 ;
      RECT 4.035 1.57 4.295 1.62 ;
      RECT 4.035 1.78 4.295 1.83 ;
      RECT 4.765 0.81 4.925 1.62 ;
      RECT 4.765 1.78 4.925 1.875 ;
      RECT 4.765 1.875 5.265 2.035 ;
      RECT 5.105 2.035 5.265 2.215 ;
      RECT 5.105 2.215 5.435 2.375 ;
      RECT 5.125 0.45 5.415 0.515 ;
      RECT 5.125 0.515 5.605 0.74 ;
      RECT 5.275 2.375 5.435 2.475 ;
      RECT 5.35 0.74 5.605 0.785 ;
      RECT 5.445 0.785 5.605 1.655 ;
      RECT 5.445 1.655 5.74 1.865 ;
      RECT 5.48 1.865 5.74 1.915 ;
      RECT 6.16 3.015 6.42 3.275 ;
      RECT 6.21 2.47 6.455 2.63 ;
      RECT 6.21 2.63 6.37 3.015 ;
      RECT 6.295 1.145 6.455 2.47 ;
    LAYER Metal2 ;
      RECT 0.195 0.45 0.485 0.495 ;
      RECT 0.195 0.495 2.565 0.525 ;
      RECT 0.195 0.525 2.48 0.695 ;
      RECT 0.195 0.695 0.485 0.74 ;
      RECT 2.235 1.045 2.525 1.335 ;
      RECT 2.235 2.065 2.525 2.11 ;
      RECT 2.235 2.11 4.395 2.31 ;
      RECT 2.235 2.31 2.525 2.355 ;
      RECT 2.28 0.325 4.35 0.44 ;
      RECT 2.28 0.44 2.565 0.495 ;
      RECT 2.28 1.335 2.48 2.065 ;
      RECT 2.365 0.24 4.265 0.325 ;
      RECT 2.745 0.705 3.035 0.75 ;
      RECT 2.745 0.75 3.885 0.95 ;
      RECT 2.745 0.95 3.035 0.995 ;
      RECT 3.085 2.065 3.375 2.11 ;
      RECT 3.085 2.31 3.375 2.355 ;
      RECT 3.595 0.705 3.885 0.75 ;
      RECT 3.595 0.95 3.885 0.995 ;
      RECT 4.065 0.44 4.35 0.495 ;
      RECT 4.065 0.495 5.415 0.525 ;
      RECT 4.105 2.065 4.395 2.11 ;
      RECT 4.105 2.31 4.395 2.355 ;
      RECT 4.15 0.525 5.415 0.695 ;
      RECT 5.125 0.45 5.415 0.495 ;
      RECT 5.125 0.695 5.415 0.74 ;
  END
END xorpd_x1

END LIBRARY
