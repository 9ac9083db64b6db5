VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xorpd_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN xorpd_x2 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4368 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 1.655 0.555 1.705 ;
        RECT 0.295 1.705 2.085 1.865 ;
        RECT 0.295 1.865 0.555 1.915 ;
        RECT 1.315 1.655 1.575 1.705 ;
        RECT 1.315 1.865 1.575 1.915 ;
        RECT 1.825 1.655 2.085 1.705 ;
        RECT 1.825 1.865 2.085 1.915 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4368 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.39 3.015 9.65 3.275 ;
        RECT 9.44 2.81 9.6 3.015 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5428 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.235 0.77 3.395 2.065 ;
        RECT 3.235 2.065 3.545 2.355 ;
        RECT 3.235 2.355 3.395 2.68 ;
        RECT 4.105 2.065 4.395 2.08 ;
        RECT 4.105 2.08 4.415 2.355 ;
        RECT 4.255 2.355 4.415 2.68 ;
        RECT 4.615 1.13 4.905 1.195 ;
        RECT 4.615 1.195 5.435 1.355 ;
        RECT 4.615 1.355 4.905 1.42 ;
        RECT 5.125 2.065 5.415 2.08 ;
        RECT 5.125 2.08 5.435 2.355 ;
        RECT 5.275 0.77 5.435 1.195 ;
        RECT 5.275 1.355 5.435 1.37 ;
        RECT 5.275 2.355 5.435 2.68 ;
        RECT 6.145 2.065 6.435 2.08 ;
        RECT 6.145 2.08 6.455 2.355 ;
        RECT 6.295 2.355 6.455 2.68 ;
        RECT 6.655 1.13 6.945 1.195 ;
        RECT 6.655 1.195 7.475 1.355 ;
        RECT 6.655 1.355 6.945 1.42 ;
        RECT 7.165 2.065 7.455 2.08 ;
        RECT 7.165 2.08 7.475 2.355 ;
        RECT 7.315 0.77 7.475 1.195 ;
        RECT 7.315 1.355 7.475 1.37 ;
        RECT 7.315 2.355 7.475 2.68 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 0.685 2.215 0.845 3.56 ;
        RECT 1.705 2.215 1.865 3.56 ;
        RECT 2.725 2.215 2.885 3.56 ;
        RECT 3.745 2.08 3.905 3.56 ;
        RECT 4.765 2.08 4.925 3.56 ;
        RECT 5.785 2.08 5.945 3.56 ;
        RECT 6.805 2.08 6.965 3.56 ;
        RECT 7.825 2.215 7.985 3.56 ;
        RECT 8.845 2.215 9.005 3.56 ;
        RECT 9.865 2.215 10.025 3.56 ;
        RECT 10.885 2.215 11.045 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0.685 0.22 0.845 1.405 ;
        RECT 2.725 0.22 2.885 1.41 ;
        RECT 4.255 0.22 4.415 1.37 ;
        RECT 6.295 0.22 6.455 1.37 ;
        RECT 8.845 0.22 9.005 1.41 ;
        RECT 10.885 0.22 11.045 1.405 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.09 2.42 0.445 2.515 ;
      RECT 0.09 2.515 0.505 2.58 ;
      RECT 0.11 1.13 0.4 1.42 ;
      RECT 0.11 2.15 0.4 2.375 ;
      RECT 0.11 2.375 0.445 2.42 ;
      RECT 0.145 2.58 0.505 2.675 ;
      RECT 0.145 2.675 0.485 2.725 ;
      RECT 0.175 1.025 0.335 1.13 ;
      RECT 0.195 2.725 0.485 2.95 ;
      RECT 1.175 2.91 1.44 3.015 ;
      RECT 1.175 3.015 1.49 3.07 ;
      RECT 1.195 2.215 1.355 2.81 ;
      RECT 1.195 2.81 1.44 2.91 ;
      RECT 1.23 3.07 1.49 3.275 ;
      RECT 1.705 0.81 1.865 1.28 ;
      RECT 1.705 1.28 2.375 1.365 ;
      RECT 1.705 1.365 2.46 1.44 ;
      RECT 2.08 3.015 2.34 3.275 ;
      RECT 2.13 2.47 2.375 2.63 ;
      RECT 2.13 2.63 2.29 3.015 ;
      RECT 2.215 1.44 2.46 1.525 ;
      RECT 2.215 2.045 2.46 2.205 ;
      RECT 2.215 2.205 2.375 2.47 ;
      RECT 2.3 1.525 2.46 2.045 ;
      RECT 2.675 1.655 3.035 1.915 ;
      RECT 2.745 1.64 3.035 1.655 ;
      RECT 2.745 1.915 3.035 1.93 ;
      RECT 3.595 1.13 3.885 1.42 ;
      RECT 3.66 0.685 4.055 0.91 ;
      RECT 3.66 0.91 3.82 1.13 ;
      RECT 3.765 0.62 4.055 0.685 ;
      RECT 4.035 1.57 4.295 1.62 ;
      RECT 4.035 1.62 7.985 1.78 ;
      RECT 4.035 1.78 4.295 1.83 ;
      RECT 5.055 1.57 5.315 1.62 ;
      RECT 5.055 1.78 5.315 1.83 ;
      RECT 6.075 1.57 6.335 1.62 ;
      RECT 6.075 1.78 6.335 1.83 ;
      RECT 7.095 1.57 7.355 1.62 ;
      RECT 7.095 1.78 7.355 1.83 ;
      RECT 7.825 0.81 7.985 1.62 ;
      RECT 7.825 1.78 7.985 1.875 ;
      RECT 7.825 1.875 9.345 2.035 ;
      RECT 8.165 2.035 8.325 2.215 ;
      RECT 8.165 2.215 8.495 2.375 ;
      RECT 8.185 0.62 8.475 0.91 ;
      RECT 8.185 2.66 8.475 2.725 ;
      RECT 8.185 2.725 8.58 2.95 ;
      RECT 8.25 0.91 8.41 1.385 ;
      RECT 8.25 1.385 8.645 1.61 ;
      RECT 8.315 2.95 8.58 3.015 ;
      RECT 8.315 3.015 8.63 3.06 ;
      RECT 8.335 2.375 8.495 2.475 ;
      RECT 8.355 1.61 8.645 1.675 ;
      RECT 8.37 3.06 8.63 3.275 ;
      RECT 9.185 1.365 10.025 1.525 ;
      RECT 9.185 1.525 9.345 1.875 ;
      RECT 9.185 2.035 9.345 2.215 ;
      RECT 9.185 2.215 9.515 2.375 ;
      RECT 9.355 2.375 9.515 2.475 ;
      RECT 9.545 1.725 9.835 1.79 ;
      RECT 9.545 1.79 10.535 1.95 ;
      RECT 9.545 1.95 9.835 2.015 ;
      RECT 9.865 0.81 10.025 1.365 ;
      RECT 10.375 1.145 10.535 1.79 ;
      RECT 10.375 1.95 10.535 2.475 ;
    LAYER Metal2 ;
      RECT 0.11 1.13 0.4 1.42 ;
      RECT 0.11 2.15 0.4 2.44 ;
      RECT 0.155 1.42 0.355 2.15 ;
      RECT 0.195 2.66 0.485 2.705 ;
      RECT 0.195 2.705 8.475 2.905 ;
      RECT 0.195 2.905 0.485 2.95 ;
      RECT 2.745 1.64 3.035 1.93 ;
      RECT 2.79 1.175 3.885 1.375 ;
      RECT 2.79 1.375 2.99 1.64 ;
      RECT 3.255 2.065 3.545 2.11 ;
      RECT 3.255 2.11 7.455 2.31 ;
      RECT 3.255 2.31 3.545 2.355 ;
      RECT 3.595 1.13 3.885 1.175 ;
      RECT 3.595 1.375 3.885 1.42 ;
      RECT 3.765 0.62 4.055 0.665 ;
      RECT 3.765 0.665 8.475 0.865 ;
      RECT 3.765 0.865 4.055 0.91 ;
      RECT 4.105 2.065 4.395 2.11 ;
      RECT 4.105 2.31 4.395 2.355 ;
      RECT 4.615 1.13 4.905 1.42 ;
      RECT 4.66 1.42 4.86 2.11 ;
      RECT 5.125 2.065 5.415 2.11 ;
      RECT 5.125 2.31 5.415 2.355 ;
      RECT 6.145 2.065 6.435 2.11 ;
      RECT 6.145 2.31 6.435 2.355 ;
      RECT 6.655 1.13 6.945 1.42 ;
      RECT 6.7 1.42 6.9 2.11 ;
      RECT 7.165 2.065 7.455 2.11 ;
      RECT 7.165 2.31 7.455 2.355 ;
      RECT 8.185 0.62 8.475 0.665 ;
      RECT 8.185 0.865 8.475 0.91 ;
      RECT 8.185 2.66 8.475 2.705 ;
      RECT 8.185 2.905 8.475 2.95 ;
      RECT 8.355 1.385 8.645 1.62 ;
      RECT 8.355 1.62 8.72 1.675 ;
      RECT 8.4 1.675 8.72 1.77 ;
      RECT 8.4 1.77 9.835 1.97 ;
      RECT 9.545 1.725 9.835 1.77 ;
      RECT 9.545 1.97 9.835 2.015 ;
  END
END xorpd_x2

END LIBRARY
