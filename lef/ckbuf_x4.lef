VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ckbuf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ckbuf_x4 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5421 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.55 1.485 0.81 1.745 ;
        RECT 0.6 1.745 0.76 1.95 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.7841 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 0.595 2.375 1.11 ;
        RECT 2.215 1.11 4.33 1.27 ;
        RECT 2.215 1.27 2.375 3.235 ;
        RECT 3.15 0.685 3.395 0.855 ;
        RECT 3.15 0.855 3.31 1.11 ;
        RECT 3.15 1.27 3.31 2.295 ;
        RECT 3.15 2.295 3.395 2.46 ;
        RECT 3.235 0.595 3.395 0.685 ;
        RECT 3.235 2.46 3.395 3.235 ;
        RECT 4.17 0.685 4.415 0.855 ;
        RECT 4.17 0.855 4.33 1.11 ;
        RECT 4.17 1.27 4.33 2.295 ;
        RECT 4.17 2.295 4.415 2.46 ;
        RECT 4.255 0.595 4.415 0.685 ;
        RECT 4.255 2.46 4.415 3.235 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.685 2.405 0.845 3.56 ;
        RECT 1.705 2.405 1.865 3.56 ;
        RECT 2.725 2.295 2.885 3.56 ;
        RECT 3.745 2.295 3.905 3.56 ;
        RECT 4.765 2.295 4.925 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.685 0.22 0.845 0.885 ;
        RECT 1.705 0.22 1.865 0.885 ;
        RECT 2.725 0.22 2.885 0.855 ;
        RECT 3.745 0.22 3.905 0.855 ;
        RECT 4.765 0.22 4.925 0.855 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.625 0.335 1.11 ;
      RECT 0.175 1.11 1.355 1.27 ;
      RECT 0.175 1.27 0.335 3.005 ;
      RECT 1.195 0.625 1.355 1.11 ;
      RECT 1.195 1.27 1.355 1.365 ;
      RECT 1.195 1.365 2 1.525 ;
      RECT 1.195 1.525 1.355 3.005 ;
      RECT 1.74 1.315 2 1.365 ;
      RECT 1.74 1.525 2 1.575 ;
      RECT 4.545 1.145 4.805 1.405 ;
      RECT 4.545 1.825 4.805 2.085 ;
      RECT 4.595 1.405 4.755 1.825 ;
  END
END ckbuf_x4

END LIBRARY
