VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcostg_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcostg_x2 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1330 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 1.57 1.915 1.62 ;
        RECT 1.315 1.62 6.675 1.78 ;
        RECT 1.315 1.78 1.915 1.83 ;
        RECT 1.535 1.535 1.695 1.57 ;
        RECT 1.535 1.83 1.695 1.885 ;
        RECT 3.015 1.57 3.615 1.62 ;
        RECT 3.015 1.78 3.615 1.83 ;
        RECT 3.235 1.535 3.395 1.57 ;
        RECT 3.235 1.83 3.395 1.885 ;
        RECT 4.715 1.57 5.315 1.62 ;
        RECT 4.715 1.78 5.315 1.83 ;
        RECT 4.935 1.535 5.095 1.57 ;
        RECT 4.935 1.83 5.095 1.885 ;
        RECT 6.415 1.57 6.675 1.62 ;
        RECT 6.415 1.78 6.675 1.83 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5967 LAYER Metal1 ;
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
    ANTENNADIFFAREA 1.6559 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.095 1.695 1.11 ;
        RECT 1.535 1.11 2.185 1.27 ;
        RECT 1.535 1.27 1.695 1.355 ;
        RECT 1.535 2.13 2.185 2.29 ;
        RECT 1.535 2.29 1.695 2.77 ;
        RECT 1.895 1.045 2.185 1.11 ;
        RECT 1.895 1.27 2.185 1.335 ;
        RECT 1.895 2.065 2.185 2.13 ;
        RECT 1.895 2.29 2.185 2.355 ;
        RECT 2.745 1.045 3.035 1.11 ;
        RECT 2.745 1.11 3.885 1.27 ;
        RECT 2.745 1.27 3.035 1.335 ;
        RECT 2.745 2.065 3.035 2.13 ;
        RECT 2.745 2.13 3.31 2.17 ;
        RECT 2.745 2.17 3.395 2.355 ;
        RECT 3.01 2.355 3.395 2.4 ;
        RECT 3.12 2.4 3.395 2.465 ;
        RECT 3.235 1.095 3.395 1.11 ;
        RECT 3.235 1.27 3.395 1.355 ;
        RECT 3.235 2.465 3.395 2.77 ;
        RECT 3.595 1.045 3.885 1.11 ;
        RECT 3.595 1.27 3.885 1.335 ;
        RECT 4.445 1.045 4.735 1.11 ;
        RECT 4.445 1.11 5.585 1.27 ;
        RECT 4.445 1.27 4.735 1.335 ;
        RECT 4.445 2.065 4.735 2.13 ;
        RECT 4.445 2.13 5.01 2.17 ;
        RECT 4.445 2.17 5.095 2.355 ;
        RECT 4.71 2.355 5.095 2.4 ;
        RECT 4.82 2.4 5.095 2.465 ;
        RECT 4.935 1.095 5.095 1.11 ;
        RECT 4.935 1.27 5.095 1.355 ;
        RECT 4.935 2.465 5.095 2.77 ;
        RECT 5.295 1.045 5.585 1.11 ;
        RECT 5.295 1.27 5.585 1.335 ;
        RECT 6.145 1.045 6.435 1.11 ;
        RECT 6.145 1.11 6.795 1.195 ;
        RECT 6.145 1.195 6.965 1.27 ;
        RECT 6.145 1.27 6.435 1.335 ;
        RECT 6.635 1.095 6.795 1.11 ;
        RECT 6.635 1.27 6.965 1.28 ;
        RECT 6.635 1.28 7.05 1.355 ;
        RECT 6.635 2.045 7.05 2.12 ;
        RECT 6.635 2.12 6.965 2.205 ;
        RECT 6.635 2.205 6.795 2.77 ;
        RECT 6.805 1.355 7.05 1.44 ;
        RECT 6.805 1.96 7.05 2.045 ;
        RECT 6.89 1.44 7.05 1.96 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
        RECT 0.685 2.17 0.845 3.56 ;
        RECT 2.385 2.17 2.545 3.56 ;
        RECT 4.085 2.17 4.245 3.56 ;
        RECT 5.785 2.17 5.945 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.685 0.22 0.845 1.355 ;
        RECT 2.385 0.22 2.545 1.355 ;
        RECT 4.085 0.22 4.245 1.355 ;
        RECT 5.785 0.22 5.945 1.355 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.13 0.4 1.42 ;
      RECT 0.11 2.15 0.4 2.44 ;
      RECT 0.175 0.81 0.335 1.13 ;
      RECT 0.175 2.44 0.335 2.835 ;
      RECT 1.045 2.15 1.335 2.44 ;
      RECT 1.11 2.44 1.27 2.98 ;
      RECT 1.11 2.98 2.185 3.14 ;
      RECT 1.895 2.915 2.185 2.98 ;
      RECT 1.895 3.14 2.185 3.205 ;
      RECT 2.745 2.915 3.035 2.98 ;
      RECT 2.745 2.98 3.885 3.14 ;
      RECT 2.745 3.14 3.035 3.205 ;
      RECT 3.595 2.915 3.885 2.98 ;
      RECT 3.595 3.14 3.885 3.205 ;
      RECT 4.445 2.915 4.735 2.98 ;
      RECT 4.445 2.98 5.52 3 ;
      RECT 4.445 3 5.585 3.14 ;
      RECT 4.445 3.14 4.735 3.205 ;
      RECT 5.295 3.14 5.585 3.29 ;
      RECT 6.145 3 6.435 3.065 ;
      RECT 6.145 3.065 7.015 3.225 ;
      RECT 6.145 3.225 6.435 3.29 ;
      RECT 6.755 3.015 7.015 3.065 ;
      RECT 6.755 3.225 7.015 3.275 ;
    LAYER Metal2 ;
      RECT 0.11 1.13 0.4 1.42 ;
      RECT 0.11 2.15 0.4 2.195 ;
      RECT 0.11 2.195 1.335 2.395 ;
      RECT 0.11 2.395 0.4 2.44 ;
      RECT 0.155 1.42 0.355 2.15 ;
      RECT 1.045 2.15 1.335 2.195 ;
      RECT 1.045 2.395 1.335 2.44 ;
      RECT 1.895 1.045 2.185 1.09 ;
      RECT 1.895 1.09 3.035 1.29 ;
      RECT 1.895 1.29 2.185 1.335 ;
      RECT 1.895 2.065 2.185 2.11 ;
      RECT 1.895 2.11 3.035 2.31 ;
      RECT 1.895 2.31 2.185 2.355 ;
      RECT 1.895 2.915 2.185 2.96 ;
      RECT 1.895 2.96 3.035 3.16 ;
      RECT 1.895 3.16 2.185 3.205 ;
      RECT 1.94 1.335 2.14 2.065 ;
      RECT 2.745 1.045 3.035 1.09 ;
      RECT 2.745 1.29 3.035 1.335 ;
      RECT 2.745 2.065 3.035 2.11 ;
      RECT 2.745 2.31 3.035 2.355 ;
      RECT 2.745 2.915 3.035 2.96 ;
      RECT 2.745 3.16 3.035 3.205 ;
      RECT 3.595 1.045 3.885 1.09 ;
      RECT 3.595 1.09 4.735 1.29 ;
      RECT 3.595 1.29 3.885 1.335 ;
      RECT 3.595 2.915 3.885 2.96 ;
      RECT 3.595 2.96 4.735 3.16 ;
      RECT 3.595 3.16 3.885 3.205 ;
      RECT 4.445 1.045 4.735 1.09 ;
      RECT 4.445 1.29 4.735 1.335 ;
      RECT 4.445 2.065 4.735 2.355 ;
      RECT 4.445 2.915 4.735 2.96 ;
      RECT 4.445 3.16 4.735 3.205 ;
      RECT 4.49 1.335 4.69 2.065 ;
      RECT 5.295 1.045 5.585 1.09 ;
      RECT 5.295 1.09 6.435 1.29 ;
      RECT 5.295 1.29 5.585 1.335 ;
      RECT 5.295 3 5.585 3.045 ;
      RECT 5.295 3.045 6.435 3.245 ;
      RECT 5.295 3.245 5.585 3.29 ;
      RECT 6.145 1.045 6.435 1.09 ;
      RECT 6.145 1.29 6.435 1.335 ;
      RECT 6.145 3 6.435 3.045 ;
      RECT 6.145 3.245 6.435 3.29 ;
  END
END dcostg_x2

END LIBRARY
