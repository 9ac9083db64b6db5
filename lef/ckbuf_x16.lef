VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ckbuf_x16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ckbuf_x16 0 0 ;
  SIZE 16.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.1580 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.21 1.145 0.47 1.405 ;
        RECT 0.21 1.655 0.47 1.915 ;
        RECT 0.26 1.405 0.42 1.655 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 7.1022 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.785 0.63 5.945 1.11 ;
        RECT 5.785 1.11 16.06 1.27 ;
        RECT 5.785 1.27 5.945 3.16 ;
        RECT 6.72 0.855 6.965 0.98 ;
        RECT 6.72 0.98 7 1.11 ;
        RECT 6.72 1.27 6.88 2.13 ;
        RECT 6.72 2.13 6.965 2.29 ;
        RECT 6.805 0.63 6.965 0.855 ;
        RECT 6.805 2.29 6.965 3.16 ;
        RECT 7.74 0.855 7.985 0.98 ;
        RECT 7.74 0.98 8.02 1.11 ;
        RECT 7.74 1.27 7.9 2.13 ;
        RECT 7.74 2.13 7.985 2.29 ;
        RECT 7.825 0.63 7.985 0.855 ;
        RECT 7.825 2.29 7.985 3.16 ;
        RECT 8.76 0.855 9.005 0.98 ;
        RECT 8.76 0.98 9.04 1.11 ;
        RECT 8.76 1.27 8.92 2.13 ;
        RECT 8.76 2.13 9.005 2.29 ;
        RECT 8.845 0.63 9.005 0.855 ;
        RECT 8.845 2.29 9.005 3.16 ;
        RECT 9.78 0.855 10.025 0.98 ;
        RECT 9.78 0.98 10.06 1.11 ;
        RECT 9.78 1.27 9.94 2.13 ;
        RECT 9.78 2.13 10.025 2.29 ;
        RECT 9.865 0.63 10.025 0.855 ;
        RECT 9.865 2.29 10.025 3.16 ;
        RECT 10.8 0.855 11.045 0.98 ;
        RECT 10.8 0.98 11.08 1.11 ;
        RECT 10.8 1.27 10.96 2.13 ;
        RECT 10.8 2.13 11.045 2.29 ;
        RECT 10.885 0.63 11.045 0.855 ;
        RECT 10.885 2.29 11.045 3.16 ;
        RECT 11.82 0.855 12.065 0.98 ;
        RECT 11.82 0.98 12.1 1.11 ;
        RECT 11.82 1.27 11.98 2.13 ;
        RECT 11.82 2.13 12.065 2.29 ;
        RECT 11.905 0.63 12.065 0.855 ;
        RECT 11.905 2.29 12.065 3.16 ;
        RECT 12.84 0.855 13.085 0.98 ;
        RECT 12.84 0.98 13.12 1.11 ;
        RECT 12.84 1.27 13 2.13 ;
        RECT 12.84 2.13 13.085 2.29 ;
        RECT 12.925 0.63 13.085 0.855 ;
        RECT 12.925 2.29 13.085 3.16 ;
        RECT 13.86 0.855 14.105 0.98 ;
        RECT 13.86 0.98 14.14 1.11 ;
        RECT 13.86 1.27 14.02 2.13 ;
        RECT 13.86 2.13 14.105 2.29 ;
        RECT 13.945 0.63 14.105 0.855 ;
        RECT 13.945 2.29 14.105 3.16 ;
        RECT 14.88 0.855 15.125 0.98 ;
        RECT 14.88 0.98 15.16 1.11 ;
        RECT 14.88 1.27 15.04 2.13 ;
        RECT 14.88 2.13 15.125 2.29 ;
        RECT 14.965 0.63 15.125 0.855 ;
        RECT 14.965 2.29 15.125 3.16 ;
        RECT 15.9 0.855 16.145 1.015 ;
        RECT 15.9 1.015 16.06 1.11 ;
        RECT 15.9 1.27 16.06 2.13 ;
        RECT 15.9 2.13 16.145 2.29 ;
        RECT 15.985 0.63 16.145 0.855 ;
        RECT 15.985 2.29 16.145 3.16 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.32 4 ;
        RECT 0.175 2.18 0.335 3.56 ;
        RECT 1.195 2.18 1.355 3.56 ;
        RECT 2.215 2.18 2.375 3.56 ;
        RECT 3.235 2.18 3.395 3.56 ;
        RECT 4.255 2.18 4.415 3.56 ;
        RECT 5.275 2.18 5.435 3.56 ;
        RECT 6.295 2.22 6.455 3.56 ;
        RECT 7.315 2.22 7.475 3.56 ;
        RECT 8.335 2.22 8.495 3.56 ;
        RECT 9.355 2.22 9.515 3.56 ;
        RECT 10.375 2.22 10.535 3.56 ;
        RECT 11.395 2.22 11.555 3.56 ;
        RECT 12.415 2.22 12.575 3.56 ;
        RECT 13.435 2.22 13.595 3.56 ;
        RECT 14.455 2.22 14.615 3.56 ;
        RECT 15.475 2.22 15.635 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.32 0.22 ;
        RECT 0.175 0.22 0.335 0.91 ;
        RECT 1.195 0.22 1.355 0.91 ;
        RECT 2.215 0.22 2.375 0.91 ;
        RECT 3.235 0.22 3.395 0.91 ;
        RECT 4.255 0.22 4.415 0.91 ;
        RECT 5.275 0.22 5.435 0.91 ;
        RECT 6.295 0.22 6.455 0.89 ;
        RECT 7.315 0.22 7.475 0.89 ;
        RECT 8.335 0.22 8.495 0.89 ;
        RECT 9.355 0.22 9.515 0.89 ;
        RECT 10.375 0.22 10.535 0.89 ;
        RECT 11.395 0.22 11.555 0.89 ;
        RECT 12.415 0.22 12.575 0.89 ;
        RECT 13.435 0.22 13.595 0.89 ;
        RECT 14.455 0.22 14.615 0.89 ;
        RECT 15.475 0.22 15.635 0.89 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.65 0.845 1.11 ;
      RECT 0.685 1.11 4.925 1.27 ;
      RECT 0.685 1.27 0.845 3.12 ;
      RECT 1.705 0.65 1.865 1.11 ;
      RECT 1.705 1.27 1.865 3.12 ;
      RECT 2.725 0.65 2.885 1.11 ;
      RECT 2.725 1.27 2.885 3.12 ;
      RECT 3.745 0.65 3.905 1.11 ;
      RECT 3.745 1.27 3.905 3.12 ;
      RECT 4.765 0.65 4.925 1.11 ;
      RECT 4.765 1.27 4.925 1.535 ;
      RECT 4.765 1.535 5.57 1.695 ;
      RECT 4.765 1.695 4.925 3.12 ;
      RECT 5.31 1.485 5.57 1.535 ;
      RECT 5.31 1.695 5.57 1.745 ;
  END
END ckbuf_x16

END LIBRARY
