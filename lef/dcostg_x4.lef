VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcostg_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcostg_x4 0 0 ;
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.2477 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 1.57 1.915 1.62 ;
        RECT 1.315 1.62 11.775 1.78 ;
        RECT 1.315 1.78 1.915 1.83 ;
        RECT 1.535 1.52 1.695 1.57 ;
        RECT 1.535 1.83 1.695 1.885 ;
        RECT 3.015 1.57 3.615 1.62 ;
        RECT 3.015 1.78 3.615 1.83 ;
        RECT 3.235 1.52 3.395 1.57 ;
        RECT 3.235 1.83 3.395 1.885 ;
        RECT 4.715 1.57 5.315 1.62 ;
        RECT 4.715 1.78 5.315 1.83 ;
        RECT 4.935 1.52 5.095 1.57 ;
        RECT 4.935 1.83 5.095 1.885 ;
        RECT 6.415 1.57 7.015 1.62 ;
        RECT 6.415 1.78 7.015 1.83 ;
        RECT 6.635 1.52 6.795 1.57 ;
        RECT 6.635 1.83 6.795 1.885 ;
        RECT 8.115 1.57 8.715 1.62 ;
        RECT 8.115 1.78 8.715 1.83 ;
        RECT 8.335 1.52 8.495 1.57 ;
        RECT 8.335 1.83 8.495 1.885 ;
        RECT 9.815 1.57 10.415 1.62 ;
        RECT 9.815 1.78 10.415 1.83 ;
        RECT 10.035 1.52 10.195 1.57 ;
        RECT 10.035 1.83 10.195 1.885 ;
        RECT 11.515 1.57 11.775 1.62 ;
        RECT 11.515 1.78 11.775 1.83 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0550 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 1.57 0.555 1.62 ;
        RECT 0.295 1.62 0.76 1.78 ;
        RECT 0.295 1.78 0.555 1.83 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.2851 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.08 1.695 1.11 ;
        RECT 1.535 1.11 2.185 1.27 ;
        RECT 1.535 1.27 1.695 1.34 ;
        RECT 1.535 2.13 2.185 2.29 ;
        RECT 1.535 2.29 1.695 2.795 ;
        RECT 1.895 1.045 2.185 1.11 ;
        RECT 1.895 1.27 2.185 1.335 ;
        RECT 1.895 2.065 2.185 2.13 ;
        RECT 1.895 2.29 2.185 2.355 ;
        RECT 2.745 1.045 3.035 1.11 ;
        RECT 2.745 1.11 3.885 1.27 ;
        RECT 2.745 1.27 3.035 1.335 ;
        RECT 2.745 2.065 3.035 2.13 ;
        RECT 2.745 2.13 3.31 2.195 ;
        RECT 2.745 2.195 3.395 2.355 ;
        RECT 3.01 2.355 3.395 2.4 ;
        RECT 3.12 2.4 3.395 2.465 ;
        RECT 3.235 1.08 3.395 1.11 ;
        RECT 3.235 1.27 3.395 1.34 ;
        RECT 3.235 2.465 3.395 2.795 ;
        RECT 3.595 1.045 3.885 1.11 ;
        RECT 3.595 1.27 3.885 1.335 ;
        RECT 4.445 1.045 4.735 1.11 ;
        RECT 4.445 1.11 5.585 1.27 ;
        RECT 4.445 1.27 4.735 1.335 ;
        RECT 4.445 2.065 4.735 2.13 ;
        RECT 4.445 2.13 5.01 2.195 ;
        RECT 4.445 2.195 5.095 2.355 ;
        RECT 4.71 2.355 5.095 2.4 ;
        RECT 4.82 2.4 5.095 2.465 ;
        RECT 4.935 1.08 5.095 1.11 ;
        RECT 4.935 1.27 5.095 1.34 ;
        RECT 4.935 2.465 5.095 2.795 ;
        RECT 5.295 1.045 5.585 1.11 ;
        RECT 5.295 1.27 5.585 1.335 ;
        RECT 6.145 1.045 6.435 1.11 ;
        RECT 6.145 1.11 7.285 1.27 ;
        RECT 6.145 1.27 6.435 1.335 ;
        RECT 6.145 2.065 6.435 2.13 ;
        RECT 6.145 2.13 6.71 2.195 ;
        RECT 6.145 2.195 6.795 2.355 ;
        RECT 6.41 2.355 6.795 2.4 ;
        RECT 6.52 2.4 6.795 2.465 ;
        RECT 6.635 1.08 6.795 1.11 ;
        RECT 6.635 1.27 6.795 1.34 ;
        RECT 6.635 2.465 6.795 2.795 ;
        RECT 6.995 1.045 7.285 1.11 ;
        RECT 6.995 1.27 7.285 1.335 ;
        RECT 7.845 1.045 8.135 1.11 ;
        RECT 7.845 1.11 8.985 1.27 ;
        RECT 7.845 1.27 8.135 1.335 ;
        RECT 7.845 2.065 8.135 2.13 ;
        RECT 7.845 2.13 8.41 2.195 ;
        RECT 7.845 2.195 8.495 2.355 ;
        RECT 8.11 2.355 8.495 2.4 ;
        RECT 8.22 2.4 8.495 2.465 ;
        RECT 8.335 1.08 8.495 1.11 ;
        RECT 8.335 1.27 8.495 1.34 ;
        RECT 8.335 2.465 8.495 2.795 ;
        RECT 8.695 1.045 8.985 1.11 ;
        RECT 8.695 1.27 8.985 1.335 ;
        RECT 9.545 1.045 9.835 1.11 ;
        RECT 9.545 1.11 10.685 1.27 ;
        RECT 9.545 1.27 9.835 1.335 ;
        RECT 9.545 2.065 9.835 2.13 ;
        RECT 9.545 2.13 10.11 2.195 ;
        RECT 9.545 2.195 10.195 2.355 ;
        RECT 9.81 2.355 10.195 2.4 ;
        RECT 9.92 2.4 10.195 2.465 ;
        RECT 10.035 1.08 10.195 1.11 ;
        RECT 10.035 1.27 10.195 1.34 ;
        RECT 10.035 2.465 10.195 2.795 ;
        RECT 10.395 1.045 10.685 1.11 ;
        RECT 10.395 1.27 10.685 1.335 ;
        RECT 11.245 1.045 11.535 1.11 ;
        RECT 11.245 1.11 11.895 1.195 ;
        RECT 11.245 1.195 12.065 1.27 ;
        RECT 11.245 1.27 11.535 1.335 ;
        RECT 11.735 1.08 11.895 1.11 ;
        RECT 11.735 1.27 12.065 1.28 ;
        RECT 11.735 1.28 12.15 1.355 ;
        RECT 11.735 2.045 12.15 2.12 ;
        RECT 11.735 2.12 12.065 2.205 ;
        RECT 11.735 2.205 11.895 2.795 ;
        RECT 11.905 1.355 12.15 1.44 ;
        RECT 11.905 1.96 12.15 2.045 ;
        RECT 11.99 1.44 12.15 1.96 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
        RECT 0.685 2.195 0.845 3.56 ;
        RECT 2.385 2.195 2.545 3.56 ;
        RECT 4.085 2.195 4.245 3.56 ;
        RECT 5.785 2.195 5.945 3.56 ;
        RECT 7.485 2.195 7.645 3.56 ;
        RECT 9.185 2.195 9.345 3.56 ;
        RECT 10.885 2.195 11.045 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 0.685 0.22 0.845 1.34 ;
        RECT 2.385 0.22 2.545 1.34 ;
        RECT 4.085 0.22 4.245 1.34 ;
        RECT 5.785 0.22 5.945 1.34 ;
        RECT 7.485 0.22 7.645 1.34 ;
        RECT 9.185 0.22 9.345 1.34 ;
        RECT 10.885 0.22 11.045 1.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.045 0.4 1.335 ;
      RECT 0.11 2.065 0.4 2.355 ;
      RECT 0.175 0.66 0.335 1.045 ;
      RECT 0.175 2.355 0.335 3.15 ;
      RECT 1.045 2.065 1.335 2.355 ;
      RECT 1.11 2.355 1.27 3.065 ;
      RECT 1.11 3.065 2.185 3.225 ;
      RECT 1.895 3 2.185 3.065 ;
      RECT 1.895 3.225 2.185 3.29 ;
      RECT 2.745 3 3.035 3.065 ;
      RECT 2.745 3.065 3.885 3.225 ;
      RECT 2.745 3.225 3.035 3.29 ;
      RECT 3.595 3 3.885 3.065 ;
      RECT 3.595 3.225 3.885 3.29 ;
      RECT 4.445 3 4.735 3.065 ;
      RECT 4.445 3.065 5.585 3.225 ;
      RECT 4.445 3.225 4.735 3.29 ;
      RECT 5.295 3 5.585 3.065 ;
      RECT 5.295 3.225 5.585 3.29 ;
      RECT 6.145 3 6.435 3.065 ;
      RECT 6.145 3.065 7.285 3.225 ;
      RECT 6.145 3.225 6.435 3.29 ;
      RECT 6.995 3 7.285 3.065 ;
      RECT 6.995 3.225 7.285 3.29 ;
      RECT 7.845 3 8.135 3.065 ;
      RECT 7.845 3.065 8.985 3.225 ;
      RECT 7.845 3.225 8.135 3.29 ;
      RECT 8.695 3 8.985 3.065 ;
      RECT 8.695 3.225 8.985 3.29 ;
      RECT 9.545 3 9.835 3.065 ;
      RECT 9.545 3.065 10.685 3.225 ;
      RECT 9.545 3.225 9.835 3.29 ;
      RECT 10.395 3 10.685 3.065 ;
      RECT 10.395 3.225 10.685 3.29 ;
      RECT 11.245 3 11.535 3.065 ;
      RECT 11.245 3.065 12.285 3.225 ;
      RECT 11.245 3.225 11.535 3.29 ;
      RECT 12.025 3.015 12.285 3.065 ;
      RECT 12.025 3.225 12.285 3.275 ;
    LAYER Metal2 ;
      RECT 0.11 1.045 0.4 1.335 ;
      RECT 0.11 2.065 0.4 2.11 ;
      RECT 0.11 2.11 1.335 2.31 ;
      RECT 0.11 2.31 0.4 2.355 ;
      RECT 0.155 1.335 0.355 2.065 ;
      RECT 1.045 2.065 1.335 2.11 ;
      RECT 1.045 2.31 1.335 2.355 ;
      RECT 1.895 1.045 2.185 1.09 ;
      RECT 1.895 1.09 3.035 1.29 ;
      RECT 1.895 1.29 2.185 1.335 ;
      RECT 1.895 2.065 2.185 2.11 ;
      RECT 1.895 2.11 3.035 2.31 ;
      RECT 1.895 2.31 2.185 2.355 ;
      RECT 1.895 3 2.185 3.045 ;
      RECT 1.895 3.045 3.035 3.245 ;
      RECT 1.895 3.245 2.185 3.29 ;
      RECT 1.94 1.335 2.14 2.065 ;
      RECT 2.745 1.045 3.035 1.09 ;
      RECT 2.745 1.29 3.035 1.335 ;
      RECT 2.745 2.065 3.035 2.11 ;
      RECT 2.745 2.31 3.035 2.355 ;
      RECT 2.745 3 3.035 3.045 ;
      RECT 2.745 3.245 3.035 3.29 ;
      RECT 3.595 1.045 3.885 1.09 ;
      RECT 3.595 1.09 4.735 1.29 ;
      RECT 3.595 1.29 3.885 1.335 ;
      RECT 3.595 3 3.885 3.045 ;
      RECT 3.595 3.045 4.735 3.245 ;
      RECT 3.595 3.245 3.885 3.29 ;
      RECT 4.445 1.045 4.735 1.09 ;
      RECT 4.445 1.29 4.735 1.335 ;
      RECT 4.445 2.065 4.735 2.355 ;
      RECT 4.445 3 4.735 3.045 ;
      RECT 4.445 3.245 4.735 3.29 ;
      RECT 4.49 1.335 4.69 2.065 ;
      RECT 5.295 1.045 5.585 1.09 ;
      RECT 5.295 1.09 6.435 1.29 ;
      RECT 5.295 1.29 5.585 1.335 ;
      RECT 5.295 3 5.585 3.045 ;
      RECT 5.295 3.045 6.435 3.245 ;
      RECT 5.295 3.245 5.585 3.29 ;
      RECT 6.145 1.045 6.435 1.09 ;
      RECT 6.145 1.29 6.435 1.335 ;
      RECT 6.145 2.065 6.435 2.355 ;
      RECT 6.145 3 6.435 3.045 ;
      RECT 6.145 3.245 6.435 3.29 ;
      RECT 6.19 1.335 6.39 2.065 ;
      RECT 6.995 1.045 7.285 1.09 ;
      RECT 6.995 1.09 8.135 1.29 ;
      RECT 6.995 1.29 7.285 1.335 ;
      RECT 6.995 3 7.285 3.045 ;
      RECT 6.995 3.045 8.135 3.245 ;
      RECT 6.995 3.245 7.285 3.29 ;
      RECT 7.845 1.045 8.135 1.09 ;
      RECT 7.845 1.29 8.135 1.335 ;
      RECT 7.845 2.065 8.135 2.355 ;
      RECT 7.845 3 8.135 3.045 ;
      RECT 7.845 3.245 8.135 3.29 ;
      RECT 7.89 1.335 8.09 2.065 ;
      RECT 8.695 1.045 8.985 1.09 ;
      RECT 8.695 1.09 9.835 1.29 ;
      RECT 8.695 1.29 8.985 1.335 ;
      RECT 8.695 3 8.985 3.045 ;
      RECT 8.695 3.045 9.835 3.245 ;
      RECT 8.695 3.245 8.985 3.29 ;
      RECT 9.545 1.045 9.835 1.09 ;
      RECT 9.545 1.29 9.835 1.335 ;
      RECT 9.545 2.065 9.835 2.355 ;
      RECT 9.545 3 9.835 3.045 ;
      RECT 9.545 3.245 9.835 3.29 ;
      RECT 9.59 1.335 9.79 2.065 ;
      RECT 10.395 1.045 10.685 1.09 ;
      RECT 10.395 1.09 11.535 1.29 ;
      RECT 10.395 1.29 10.685 1.335 ;
      RECT 10.395 3 10.685 3.045 ;
      RECT 10.395 3.045 11.535 3.245 ;
      RECT 10.395 3.245 10.685 3.29 ;
      RECT 11.245 1.045 11.535 1.09 ;
      RECT 11.245 1.29 11.535 1.335 ;
      RECT 11.245 3 11.535 3.045 ;
      RECT 11.245 3.245 11.535 3.29 ;
  END
END dcostg_x4

END LIBRARY
