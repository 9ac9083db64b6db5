VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfd_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfd_x1 0 0 ;
  SIZE 25.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.55 1.57 0.81 1.83 ;
        RECT 0.6 1.83 0.76 2.035 ;
    END
  END REF
  PIN FB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 24.18 1.57 24.44 1.83 ;
        RECT 24.23 1.83 24.39 2.035 ;
    END
  END FB
  PIN UP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.885 0.55 11.045 0.94 ;
        RECT 10.885 0.94 11.47 1.09 ;
        RECT 10.885 1.09 11.57 1.1 ;
        RECT 10.885 1.1 11.045 1.15 ;
        RECT 10.885 2.29 11.045 2.3 ;
        RECT 10.885 2.3 11.86 2.46 ;
        RECT 10.885 2.46 11.045 3.23 ;
        RECT 11.31 1.1 11.57 1.145 ;
        RECT 11.31 1.145 11.775 1.355 ;
        RECT 11.515 1.355 11.775 1.405 ;
        RECT 11.6 2.25 11.86 2.3 ;
        RECT 11.6 2.46 11.86 2.51 ;
    END
  END UP
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.705 2.25 12.965 2.3 ;
        RECT 12.705 2.3 14.105 2.46 ;
        RECT 12.705 2.46 12.965 2.51 ;
        RECT 13.3 0.975 14.105 1.1 ;
        RECT 13.3 1.1 13.56 1.235 ;
        RECT 13.35 0.94 14.105 0.975 ;
        RECT 13.945 0.55 14.105 0.94 ;
        RECT 13.945 1.1 14.105 1.15 ;
        RECT 13.945 2.29 14.105 2.3 ;
        RECT 13.945 2.46 14.105 3.23 ;
    END
  END DN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 25.44 4 ;
        RECT 0.685 2.99 0.845 3.56 ;
        RECT 1.705 2.99 1.865 3.56 ;
        RECT 2.725 2.99 2.885 3.56 ;
        RECT 3.745 2.99 3.905 3.56 ;
        RECT 4.765 2.99 4.925 3.56 ;
        RECT 5.785 2.99 5.945 3.56 ;
        RECT 6.805 2.99 6.965 3.56 ;
        RECT 8.335 2.99 8.495 3.56 ;
        RECT 9.355 2.99 9.515 3.56 ;
        RECT 10.375 2.29 10.535 3.56 ;
        RECT 11.905 2.99 12.065 3.56 ;
        RECT 12.925 2.99 13.085 3.56 ;
        RECT 14.455 2.29 14.615 3.56 ;
        RECT 15.475 2.99 15.635 3.56 ;
        RECT 16.495 2.99 16.655 3.56 ;
        RECT 18.025 2.99 18.185 3.56 ;
        RECT 19.045 2.99 19.205 3.56 ;
        RECT 20.065 2.99 20.225 3.56 ;
        RECT 21.085 2.99 21.245 3.56 ;
        RECT 22.105 2.99 22.265 3.56 ;
        RECT 23.125 2.99 23.285 3.56 ;
        RECT 24.145 2.99 24.305 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 25.44 0.22 ;
        RECT 0.685 0.22 0.845 0.76 ;
        RECT 1.705 0.22 1.865 0.86 ;
        RECT 4.765 0.22 4.925 0.86 ;
        RECT 5.785 0.22 5.945 0.86 ;
        RECT 9.355 0.22 9.515 1.155 ;
        RECT 10.375 0.22 10.535 1.15 ;
        RECT 12.925 0.22 13.085 0.86 ;
        RECT 14.455 0.22 14.615 1.15 ;
        RECT 15.475 0.22 15.635 1.155 ;
        RECT 19.045 0.22 19.205 0.86 ;
        RECT 20.065 0.22 20.225 0.86 ;
        RECT 23.125 0.22 23.285 0.86 ;
        RECT 24.145 0.22 24.305 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.335 1.195 ;
      RECT 0.175 1.195 2.595 1.355 ;
      RECT 0.175 1.355 0.335 3.25 ;
      RECT 1.47 2.405 1.76 2.695 ;
      RECT 1.535 2.695 1.695 2.8 ;
      RECT 1.96 2.045 2.29 2.205 ;
      RECT 1.96 2.205 2.12 2.64 ;
      RECT 1.96 2.64 2.29 2.8 ;
      RECT 2.13 1.79 2.885 1.95 ;
      RECT 2.13 1.95 2.29 2.045 ;
      RECT 2.13 2.8 2.29 2.895 ;
      RECT 2.13 2.895 2.375 3.055 ;
      RECT 2.215 3.055 2.375 3.25 ;
      RECT 2.335 1.145 2.595 1.195 ;
      RECT 2.335 1.355 2.595 1.405 ;
      RECT 2.49 2.405 2.78 2.64 ;
      RECT 2.49 2.64 3.225 2.695 ;
      RECT 2.555 2.695 3.32 2.745 ;
      RECT 2.555 2.745 3.545 2.8 ;
      RECT 2.725 0.6 2.885 0.855 ;
      RECT 2.725 0.855 2.97 1.005 ;
      RECT 2.725 1.005 3.07 1.015 ;
      RECT 2.725 1.535 2.97 1.695 ;
      RECT 2.725 1.695 2.885 1.79 ;
      RECT 2.81 1.015 3.07 1.06 ;
      RECT 2.81 1.06 3.275 1.215 ;
      RECT 2.81 1.215 3.29 1.505 ;
      RECT 2.81 1.505 2.97 1.535 ;
      RECT 3.065 2.8 3.545 2.97 ;
      RECT 3.255 2.97 3.545 3.035 ;
      RECT 3.49 1.195 3.905 1.355 ;
      RECT 3.49 1.355 3.65 1.705 ;
      RECT 3.49 1.705 5.435 1.865 ;
      RECT 3.49 1.865 3.65 2.385 ;
      RECT 3.49 2.385 3.99 2.545 ;
      RECT 3.745 0.6 3.905 1.195 ;
      RECT 3.83 2.545 3.99 2.64 ;
      RECT 3.83 2.64 4.245 2.725 ;
      RECT 3.83 2.725 4.33 2.8 ;
      RECT 4.085 2.8 4.33 2.885 ;
      RECT 4.17 2.885 4.33 2.895 ;
      RECT 4.17 2.895 4.415 3.055 ;
      RECT 4.255 3.055 4.415 3.25 ;
      RECT 4.545 1.145 6.285 1.185 ;
      RECT 4.545 1.185 6.2 1.27 ;
      RECT 4.545 1.27 4.805 1.405 ;
      RECT 4.545 2.505 4.805 2.64 ;
      RECT 4.545 2.64 6.285 2.765 ;
      RECT 4.595 1.11 6.285 1.145 ;
      RECT 4.595 2.765 6.285 2.8 ;
      RECT 5.275 1.865 5.435 1.875 ;
      RECT 5.275 1.875 5.86 2.035 ;
      RECT 5.7 2.035 5.86 2.13 ;
      RECT 5.7 2.13 5.945 2.215 ;
      RECT 5.7 2.215 8.715 2.29 ;
      RECT 5.785 2.29 6.88 2.375 ;
      RECT 6.04 1.025 6.285 1.11 ;
      RECT 6.075 1.74 6.335 1.79 ;
      RECT 6.075 1.79 12.235 1.865 ;
      RECT 6.075 1.865 7.135 1.95 ;
      RECT 6.075 1.95 6.335 2 ;
      RECT 6.125 0.855 6.965 1.015 ;
      RECT 6.125 1.015 6.285 1.025 ;
      RECT 6.125 2.8 6.285 2.895 ;
      RECT 6.125 2.895 6.455 3.055 ;
      RECT 6.295 3.055 6.455 3.25 ;
      RECT 6.485 1.215 6.775 1.28 ;
      RECT 6.485 1.28 7.61 1.44 ;
      RECT 6.485 1.44 6.775 1.505 ;
      RECT 6.585 2.165 8.715 2.215 ;
      RECT 6.585 2.375 6.845 2.425 ;
      RECT 6.72 2.13 8.715 2.165 ;
      RECT 6.805 0.6 6.965 0.855 ;
      RECT 6.975 1.705 12.235 1.79 ;
      RECT 7.165 2.745 7.455 2.81 ;
      RECT 7.165 2.81 8.07 2.97 ;
      RECT 7.165 2.97 7.455 3.035 ;
      RECT 7.35 1.23 7.61 1.28 ;
      RECT 7.35 1.44 7.61 1.49 ;
      RECT 7.825 0.555 7.985 0.94 ;
      RECT 7.825 0.94 8.41 1.1 ;
      RECT 7.825 1.1 7.985 1.155 ;
      RECT 7.825 2.97 7.985 3.25 ;
      RECT 7.91 2.64 9.26 2.8 ;
      RECT 7.91 2.8 8.07 2.81 ;
      RECT 8.25 1.1 8.41 1.195 ;
      RECT 8.25 1.195 9.155 1.355 ;
      RECT 8.455 2.08 8.715 2.13 ;
      RECT 8.455 2.29 8.715 2.34 ;
      RECT 8.845 2.8 9.005 3.25 ;
      RECT 8.865 1.13 9.155 1.195 ;
      RECT 8.865 1.355 9.155 1.42 ;
      RECT 9.1 2.13 10.16 2.29 ;
      RECT 9.1 2.29 9.26 2.64 ;
      RECT 9.135 1.655 9.395 1.705 ;
      RECT 9.135 1.865 9.395 1.915 ;
      RECT 9.715 1.13 10.005 1.23 ;
      RECT 9.715 1.23 10.16 1.42 ;
      RECT 9.78 1.42 10.16 1.44 ;
      RECT 9.9 1.44 10.16 1.49 ;
      RECT 9.9 2.08 10.16 2.13 ;
      RECT 9.9 2.29 10.16 2.34 ;
      RECT 11.905 0.6 12.065 0.855 ;
      RECT 11.905 0.855 12.15 1.015 ;
      RECT 11.99 1.015 12.15 1.195 ;
      RECT 11.99 1.195 12.235 1.355 ;
      RECT 12.075 1.355 12.235 1.45 ;
      RECT 12.075 1.45 15.89 1.535 ;
      RECT 12.075 1.535 18.915 1.61 ;
      RECT 12.075 1.61 12.235 1.705 ;
      RECT 12.075 1.865 12.235 2.64 ;
      RECT 12.075 2.64 12.405 2.8 ;
      RECT 12.245 2.8 12.405 2.895 ;
      RECT 12.245 2.895 12.575 3.055 ;
      RECT 12.415 3.055 12.575 3.25 ;
      RECT 14.745 1.825 15.005 1.875 ;
      RECT 14.745 1.875 15.38 1.96 ;
      RECT 14.745 1.96 15.72 2.035 ;
      RECT 14.745 2.035 15.005 2.085 ;
      RECT 14.83 0.975 15.275 1.165 ;
      RECT 14.83 1.165 15.09 1.235 ;
      RECT 14.88 0.94 15.275 0.975 ;
      RECT 14.985 0.875 15.275 0.94 ;
      RECT 15.22 2.035 15.72 2.12 ;
      RECT 15.56 2.12 15.72 2.215 ;
      RECT 15.56 2.215 15.89 2.375 ;
      RECT 15.595 1.4 15.855 1.45 ;
      RECT 15.595 1.61 18.915 1.66 ;
      RECT 15.73 1.66 18.67 1.695 ;
      RECT 15.73 2.375 15.89 2.64 ;
      RECT 15.73 2.64 17.08 2.715 ;
      RECT 15.73 2.715 16.57 2.8 ;
      RECT 15.835 0.875 16.125 0.94 ;
      RECT 15.835 0.94 17.165 1.1 ;
      RECT 15.835 1.1 16.125 1.165 ;
      RECT 15.9 2.8 16.18 2.925 ;
      RECT 15.9 2.925 16.145 3.055 ;
      RECT 15.985 3.055 16.145 3.25 ;
      RECT 16.275 1.995 16.535 2.045 ;
      RECT 16.275 2.045 17.335 2.13 ;
      RECT 16.275 2.13 17.42 2.205 ;
      RECT 16.275 2.205 16.535 2.255 ;
      RECT 16.41 2.555 17.08 2.64 ;
      RECT 16.92 2.715 17.08 2.895 ;
      RECT 16.92 2.895 17.165 3.055 ;
      RECT 17.005 0.555 17.165 0.94 ;
      RECT 17.005 1.1 17.165 1.155 ;
      RECT 17.005 3.055 17.165 3.065 ;
      RECT 17.005 3.065 17.825 3.225 ;
      RECT 17.005 3.225 17.165 3.25 ;
      RECT 17.175 2.205 17.42 2.29 ;
      RECT 17.26 2.29 17.42 2.505 ;
      RECT 17.26 2.505 17.555 2.715 ;
      RECT 17.295 2.715 17.555 2.765 ;
      RECT 17.38 0.465 17.64 0.535 ;
      RECT 17.38 0.535 17.825 0.725 ;
      RECT 17.43 0.725 17.825 0.76 ;
      RECT 17.535 0.76 17.825 0.825 ;
      RECT 17.535 3 17.825 3.065 ;
      RECT 17.535 3.225 17.825 3.29 ;
      RECT 17.635 1.06 18.185 1.27 ;
      RECT 17.635 1.27 17.895 1.32 ;
      RECT 17.635 1.995 17.895 2.045 ;
      RECT 17.635 2.045 17.93 2.255 ;
      RECT 17.77 2.255 17.93 2.47 ;
      RECT 17.77 2.47 18.27 2.63 ;
      RECT 17.88 1.005 18.185 1.06 ;
      RECT 18.025 0.6 18.185 1.005 ;
      RECT 18.11 2.63 18.27 2.64 ;
      RECT 18.11 2.64 18.525 2.725 ;
      RECT 18.11 2.725 20.445 2.765 ;
      RECT 18.11 2.765 20.395 2.8 ;
      RECT 18.315 1.91 18.575 1.96 ;
      RECT 18.315 1.96 19.63 2.035 ;
      RECT 18.315 2.035 18.95 2.12 ;
      RECT 18.315 2.12 18.575 2.17 ;
      RECT 18.365 1.45 18.915 1.535 ;
      RECT 18.365 2.8 18.865 2.885 ;
      RECT 18.45 2.885 18.73 2.97 ;
      RECT 18.45 2.97 18.695 3.055 ;
      RECT 18.51 1.695 18.67 1.715 ;
      RECT 18.535 3.055 18.695 3.25 ;
      RECT 18.655 1.4 18.915 1.45 ;
      RECT 18.705 2.64 20.445 2.725 ;
      RECT 18.79 1.875 21.5 1.95 ;
      RECT 18.79 1.95 19.63 1.96 ;
      RECT 19.405 0.535 19.695 0.825 ;
      RECT 19.47 0.825 19.63 1.025 ;
      RECT 19.47 1.025 19.97 1.11 ;
      RECT 19.47 1.11 20.565 1.185 ;
      RECT 19.47 1.79 21.5 1.875 ;
      RECT 19.81 1.185 20.48 1.27 ;
      RECT 20.185 2.505 20.445 2.64 ;
      RECT 20.32 1.025 20.565 1.11 ;
      RECT 20.405 0.685 20.885 0.91 ;
      RECT 20.405 0.91 20.66 0.955 ;
      RECT 20.405 0.955 20.565 1.025 ;
      RECT 20.575 2.895 20.82 3.055 ;
      RECT 20.575 3.055 20.735 3.25 ;
      RECT 20.595 0.62 20.885 0.685 ;
      RECT 20.66 2.725 20.905 2.885 ;
      RECT 20.66 2.885 20.82 2.895 ;
      RECT 20.745 2.3 20.99 2.46 ;
      RECT 20.745 2.46 20.905 2.725 ;
      RECT 20.83 2.13 21.5 2.205 ;
      RECT 20.83 2.205 21.075 2.29 ;
      RECT 20.83 2.29 20.99 2.3 ;
      RECT 20.915 1.95 21.5 2.13 ;
      RECT 21.085 0.6 21.245 1.11 ;
      RECT 21.085 1.11 21.5 1.27 ;
      RECT 21.205 2.42 21.465 2.47 ;
      RECT 21.205 2.47 21.84 2.63 ;
      RECT 21.205 2.63 21.465 2.68 ;
      RECT 21.34 1.27 21.5 1.79 ;
      RECT 21.445 0.62 21.735 0.77 ;
      RECT 21.445 0.77 21.84 0.855 ;
      RECT 21.445 0.855 22.265 0.91 ;
      RECT 21.51 0.91 22.265 0.93 ;
      RECT 21.68 0.93 22.265 1.015 ;
      RECT 21.68 1.015 21.84 2.47 ;
      RECT 21.68 2.63 21.84 2.64 ;
      RECT 21.68 2.64 22.605 2.8 ;
      RECT 22.04 2.15 22.33 2.215 ;
      RECT 22.04 2.215 22.995 2.375 ;
      RECT 22.04 2.375 22.33 2.44 ;
      RECT 22.105 0.6 22.265 0.855 ;
      RECT 22.395 1.145 22.655 1.195 ;
      RECT 22.395 1.195 24.815 1.355 ;
      RECT 22.395 1.355 22.655 1.405 ;
      RECT 22.445 2.8 22.605 2.895 ;
      RECT 22.445 2.895 22.775 3.055 ;
      RECT 22.615 3.055 22.775 3.25 ;
      RECT 22.735 2.165 22.995 2.215 ;
      RECT 22.735 2.375 22.995 2.425 ;
      RECT 24.655 0.5 24.815 1.195 ;
      RECT 24.655 1.355 24.815 3.25 ;
    LAYER Metal2 ;
      RECT 1.47 2.405 1.76 2.45 ;
      RECT 1.47 2.45 2.78 2.65 ;
      RECT 1.47 2.65 1.76 2.695 ;
      RECT 2.49 2.405 2.78 2.45 ;
      RECT 2.49 2.65 2.78 2.695 ;
      RECT 3 1.215 3.29 1.26 ;
      RECT 3 1.26 6.775 1.46 ;
      RECT 3 1.46 3.29 1.505 ;
      RECT 3.255 2.745 3.545 2.79 ;
      RECT 3.255 2.79 7.455 2.99 ;
      RECT 3.255 2.99 3.545 3.035 ;
      RECT 6.485 1.215 6.775 1.26 ;
      RECT 6.485 1.46 6.775 1.505 ;
      RECT 7.165 2.745 7.455 2.79 ;
      RECT 7.165 2.99 7.455 3.035 ;
      RECT 8.865 1.13 9.155 1.175 ;
      RECT 8.865 1.175 10.005 1.375 ;
      RECT 8.865 1.375 9.155 1.42 ;
      RECT 9.715 1.13 10.005 1.175 ;
      RECT 9.715 1.375 10.005 1.42 ;
      RECT 14.985 0.875 15.275 0.92 ;
      RECT 14.985 0.92 16.125 1.12 ;
      RECT 14.985 1.12 15.275 1.165 ;
      RECT 15.835 0.875 16.125 0.92 ;
      RECT 15.835 1.12 16.125 1.165 ;
      RECT 17.535 0.535 17.825 0.58 ;
      RECT 17.535 0.58 19.695 0.78 ;
      RECT 17.535 0.78 17.825 0.825 ;
      RECT 17.535 3 17.825 3.045 ;
      RECT 17.535 3.045 22.285 3.245 ;
      RECT 17.535 3.245 17.825 3.29 ;
      RECT 19.405 0.535 19.695 0.58 ;
      RECT 19.405 0.78 19.695 0.825 ;
      RECT 20.595 0.62 20.885 0.665 ;
      RECT 20.595 0.665 21.735 0.865 ;
      RECT 20.595 0.865 20.885 0.91 ;
      RECT 21.445 0.62 21.735 0.665 ;
      RECT 21.445 0.865 21.735 0.91 ;
      RECT 22.04 2.15 22.33 2.44 ;
      RECT 22.085 2.44 22.285 3.045 ;
  END
END pfd_x1

END LIBRARY
