VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ckbuf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ckbuf_x8 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0888 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.55 1.485 0.81 1.745 ;
        RECT 0.6 1.745 0.76 1.95 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.5844 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.235 0.62 3.395 1.11 ;
        RECT 3.235 1.11 8.41 1.27 ;
        RECT 3.235 1.27 3.395 3.18 ;
        RECT 4.17 0.855 4.415 0.98 ;
        RECT 4.17 0.98 4.45 1.11 ;
        RECT 4.17 1.27 4.33 2.13 ;
        RECT 4.17 2.13 4.415 2.29 ;
        RECT 4.255 0.62 4.415 0.855 ;
        RECT 4.255 2.29 4.415 3.18 ;
        RECT 5.19 0.855 5.435 0.98 ;
        RECT 5.19 0.98 5.47 1.11 ;
        RECT 5.19 1.27 5.35 2.13 ;
        RECT 5.19 2.13 5.435 2.29 ;
        RECT 5.275 0.62 5.435 0.855 ;
        RECT 5.275 2.29 5.435 3.18 ;
        RECT 6.21 0.855 6.455 0.98 ;
        RECT 6.21 0.98 6.49 1.11 ;
        RECT 6.21 1.27 6.37 2.13 ;
        RECT 6.21 2.13 6.455 2.29 ;
        RECT 6.295 0.62 6.455 0.855 ;
        RECT 6.295 2.29 6.455 3.18 ;
        RECT 7.23 0.855 7.475 0.98 ;
        RECT 7.23 0.98 7.51 1.11 ;
        RECT 7.23 1.27 7.39 2.13 ;
        RECT 7.23 2.13 7.475 2.29 ;
        RECT 7.315 0.62 7.475 0.855 ;
        RECT 7.315 2.29 7.475 3.18 ;
        RECT 8.25 0.855 8.495 1.015 ;
        RECT 8.25 1.015 8.41 1.11 ;
        RECT 8.25 1.27 8.41 2.13 ;
        RECT 8.25 2.13 8.495 2.29 ;
        RECT 8.335 0.62 8.495 0.855 ;
        RECT 8.335 2.29 8.495 3.18 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.685 2.23 0.845 3.56 ;
        RECT 1.705 2.23 1.865 3.56 ;
        RECT 2.725 2.23 2.885 3.56 ;
        RECT 3.745 2.24 3.905 3.56 ;
        RECT 4.765 2.24 4.925 3.56 ;
        RECT 5.785 2.24 5.945 3.56 ;
        RECT 6.805 2.24 6.965 3.56 ;
        RECT 7.825 2.24 7.985 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.685 0.22 0.845 0.885 ;
        RECT 1.705 0.22 1.865 0.885 ;
        RECT 2.725 0.22 2.885 0.885 ;
        RECT 3.745 0.22 3.905 0.88 ;
        RECT 4.765 0.22 4.925 0.88 ;
        RECT 5.785 0.22 5.945 0.88 ;
        RECT 6.805 0.22 6.965 0.88 ;
        RECT 7.825 0.22 7.985 0.88 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.625 0.335 1.11 ;
      RECT 0.175 1.11 2.375 1.27 ;
      RECT 0.175 1.27 0.335 3.17 ;
      RECT 1.195 0.625 1.355 1.11 ;
      RECT 1.195 1.27 1.355 3.17 ;
      RECT 2.215 0.625 2.375 1.11 ;
      RECT 2.215 1.27 2.375 1.45 ;
      RECT 2.215 1.45 3.02 1.61 ;
      RECT 2.215 1.61 2.375 3.17 ;
      RECT 2.76 1.4 3.02 1.45 ;
      RECT 2.76 1.61 3.02 1.66 ;
  END
END ckbuf_x8

END LIBRARY
