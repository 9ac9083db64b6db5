VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tdc_samp
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tdc_samp 0 0 ;
  SIZE 15.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3250 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.025 2.81 1.185 2.96 ;
        RECT 1.025 2.96 1.33 3.015 ;
        RECT 1.025 3.015 1.575 3.225 ;
        RECT 1.315 3.225 1.575 3.275 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3744 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.565 2.675 5.825 2.935 ;
        RECT 5.615 2.935 5.775 3.14 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2793 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.905 1.01 12.065 1.11 ;
        RECT 11.905 1.11 12.49 1.27 ;
        RECT 12.33 1.27 12.49 1.45 ;
        RECT 12.33 1.45 13.255 1.61 ;
        RECT 12.415 2.145 12.575 2.385 ;
        RECT 12.415 2.385 12.66 2.545 ;
        RECT 12.5 2.545 12.66 2.98 ;
        RECT 12.5 2.98 14.105 3.14 ;
        RECT 13.095 1.61 13.255 1.62 ;
        RECT 13.095 1.62 14.325 1.78 ;
        RECT 13.945 2.81 14.495 2.85 ;
        RECT 13.945 2.85 14.445 2.97 ;
        RECT 13.945 2.97 14.105 2.98 ;
        RECT 14.065 1.57 14.325 1.62 ;
        RECT 14.065 1.78 14.325 1.83 ;
        RECT 14.235 2.59 14.495 2.81 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.36 4 ;
        RECT 0.685 2.21 0.845 3.56 ;
        RECT 2.215 2.13 2.375 2.3 ;
        RECT 2.215 2.3 2.8 2.46 ;
        RECT 2.64 2.46 2.8 3.56 ;
        RECT 4.8 1.4 5.06 1.45 ;
        RECT 4.8 1.45 5.095 1.66 ;
        RECT 4.935 1.66 5.095 1.705 ;
        RECT 4.935 1.705 5.265 1.79 ;
        RECT 4.935 1.79 5.435 1.865 ;
        RECT 5.105 1.865 5.435 1.95 ;
        RECT 5.19 2.3 5.435 2.46 ;
        RECT 5.19 2.46 5.35 3.56 ;
        RECT 5.275 1.95 5.435 2.3 ;
        RECT 7.315 2.13 7.475 3.56 ;
        RECT 10.035 2.385 10.535 2.545 ;
        RECT 10.035 2.545 10.195 3.56 ;
        RECT 10.375 2.13 10.535 2.385 ;
        RECT 11.905 1.79 12.915 1.95 ;
        RECT 11.905 1.95 12.065 3.56 ;
        RECT 12.755 1.95 12.915 2.045 ;
        RECT 12.755 2.045 13.085 2.205 ;
        RECT 12.925 2.205 13.085 2.215 ;
        RECT 12.925 2.215 14.105 2.375 ;
        RECT 12.925 2.375 13.085 2.405 ;
        RECT 13.945 2.145 14.105 2.215 ;
        RECT 13.945 2.375 14.105 2.405 ;
        RECT 14.965 2.145 15.125 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
        RECT 0.685 0.22 0.845 1.42 ;
        RECT 7.315 0.22 7.475 1.37 ;
        RECT 12.925 0.855 14.105 1.015 ;
        RECT 12.925 1.015 13.085 1.27 ;
        RECT 13.605 0.22 13.765 0.855 ;
        RECT 13.945 1.015 14.105 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.16 0.335 1.62 ;
      RECT 0.175 1.62 1.185 1.78 ;
      RECT 0.175 1.78 0.335 3.15 ;
      RECT 1.025 1.78 1.185 1.79 ;
      RECT 1.025 1.79 1.27 1.875 ;
      RECT 1.025 1.875 1.525 1.95 ;
      RECT 1.11 1.95 1.525 2.035 ;
      RECT 1.365 2.035 1.525 2.555 ;
      RECT 1.365 2.555 1.61 2.64 ;
      RECT 1.365 2.64 1.95 2.715 ;
      RECT 1.45 2.715 1.95 2.8 ;
      RECT 1.705 0.77 1.865 1.365 ;
      RECT 1.705 1.365 2.035 1.525 ;
      RECT 1.705 2.13 2.035 2.205 ;
      RECT 1.705 2.205 1.95 2.29 ;
      RECT 1.705 2.29 1.865 2.39 ;
      RECT 1.79 2.045 2.035 2.13 ;
      RECT 1.79 2.8 1.95 2.895 ;
      RECT 1.79 2.895 2.425 3.055 ;
      RECT 1.875 1.525 2.035 1.79 ;
      RECT 1.875 1.79 3.395 1.95 ;
      RECT 1.875 1.95 2.035 2.045 ;
      RECT 2.165 2.845 2.425 2.895 ;
      RECT 2.165 3.055 2.425 3.105 ;
      RECT 2.215 0.77 3.395 0.93 ;
      RECT 2.215 0.93 2.375 1.37 ;
      RECT 2.59 1.315 3.035 1.575 ;
      RECT 2.745 1.3 3.035 1.315 ;
      RECT 2.745 1.575 3.035 1.59 ;
      RECT 3.015 2.76 3.275 2.81 ;
      RECT 3.015 2.81 4.925 2.93 ;
      RECT 3.015 2.93 4.975 2.97 ;
      RECT 3.015 2.97 3.275 3.02 ;
      RECT 3.235 0.66 3.395 0.77 ;
      RECT 3.235 0.93 3.395 1.195 ;
      RECT 3.235 1.195 3.565 1.355 ;
      RECT 3.235 1.95 3.395 1.96 ;
      RECT 3.235 1.96 3.565 2.12 ;
      RECT 3.405 1.355 3.565 1.45 ;
      RECT 3.405 1.45 3.735 1.535 ;
      RECT 3.405 1.535 4.245 1.61 ;
      RECT 3.405 2.12 3.565 2.13 ;
      RECT 3.405 2.13 3.65 2.215 ;
      RECT 3.405 2.215 4.33 2.25 ;
      RECT 3.405 2.25 4.38 2.29 ;
      RECT 3.49 2.29 4.38 2.375 ;
      RECT 3.575 1.61 4.245 1.695 ;
      RECT 3.745 0.515 6.88 0.675 ;
      RECT 3.745 0.675 3.905 1.26 ;
      RECT 3.83 1.695 3.99 1.875 ;
      RECT 3.83 1.875 4.755 2.035 ;
      RECT 4.085 1.365 4.585 1.525 ;
      RECT 4.085 1.525 4.245 1.535 ;
      RECT 4.12 2.375 4.38 2.51 ;
      RECT 4.425 1.11 5.435 1.185 ;
      RECT 4.425 1.185 4.67 1.27 ;
      RECT 4.425 1.27 4.585 1.365 ;
      RECT 4.51 1.025 5.435 1.11 ;
      RECT 4.595 2.035 4.755 2.045 ;
      RECT 4.595 2.045 4.84 2.08 ;
      RECT 4.595 2.08 4.925 2.205 ;
      RECT 4.68 2.205 4.925 2.29 ;
      RECT 4.715 2.97 4.975 3.19 ;
      RECT 4.765 2.29 4.925 2.34 ;
      RECT 5.275 1.185 5.435 1.42 ;
      RECT 5.785 1.16 5.945 1.365 ;
      RECT 5.785 1.365 6.03 1.525 ;
      RECT 5.785 1.96 6.03 2.12 ;
      RECT 5.785 2.12 5.945 2.3 ;
      RECT 5.785 2.3 6.2 2.46 ;
      RECT 5.87 1.525 6.03 1.96 ;
      RECT 6.04 2.46 6.2 2.725 ;
      RECT 6.04 2.725 6.285 2.885 ;
      RECT 6.125 2.885 6.285 2.895 ;
      RECT 6.125 2.895 6.855 2.93 ;
      RECT 6.125 2.93 7.1 3.055 ;
      RECT 6.16 0.89 6.42 0.94 ;
      RECT 6.16 0.94 6.54 1.11 ;
      RECT 6.16 1.11 6.625 1.15 ;
      RECT 6.38 1.15 6.625 1.27 ;
      RECT 6.465 1.27 6.625 1.705 ;
      RECT 6.465 1.705 6.795 1.865 ;
      RECT 6.55 3.055 7.1 3.14 ;
      RECT 6.635 1.865 6.795 1.875 ;
      RECT 6.635 1.875 6.88 2.035 ;
      RECT 6.695 2.875 6.855 2.895 ;
      RECT 6.72 0.675 6.88 0.77 ;
      RECT 6.72 0.77 6.965 0.93 ;
      RECT 6.72 2.035 6.88 2.13 ;
      RECT 6.72 2.13 6.965 2.29 ;
      RECT 6.805 0.93 6.965 1.365 ;
      RECT 6.805 1.365 7.135 1.525 ;
      RECT 6.805 2.29 6.965 2.405 ;
      RECT 6.805 2.405 7.115 2.63 ;
      RECT 6.825 2.63 7.115 2.695 ;
      RECT 6.84 3.14 7.1 3.19 ;
      RECT 6.975 1.525 7.135 1.535 ;
      RECT 6.975 1.535 7.22 1.62 ;
      RECT 6.975 1.62 7.815 1.695 ;
      RECT 7.06 1.695 7.73 1.78 ;
      RECT 7.57 1.535 7.815 1.62 ;
      RECT 7.655 1.365 7.985 1.525 ;
      RECT 7.655 1.525 7.815 1.535 ;
      RECT 7.825 0.77 9.005 0.93 ;
      RECT 7.825 0.93 7.985 1.365 ;
      RECT 7.825 1.96 8.665 2.035 ;
      RECT 7.825 2.035 8.07 2.12 ;
      RECT 7.825 2.12 7.985 2.39 ;
      RECT 7.91 1.875 8.665 1.96 ;
      RECT 8.115 2.845 9.005 2.885 ;
      RECT 8.115 2.885 8.75 2.97 ;
      RECT 8.115 2.97 8.375 3.105 ;
      RECT 8.165 2.81 9.005 2.845 ;
      RECT 8.185 1.3 8.475 1.565 ;
      RECT 8.185 1.565 8.52 1.59 ;
      RECT 8.25 1.59 8.52 1.705 ;
      RECT 8.25 1.705 9.09 1.81 ;
      RECT 8.25 1.81 9.325 1.865 ;
      RECT 8.25 1.865 8.665 1.875 ;
      RECT 8.59 2.725 9.005 2.81 ;
      RECT 8.845 0.66 9.005 0.77 ;
      RECT 8.845 0.93 9.005 1.26 ;
      RECT 8.845 2.555 9.26 2.715 ;
      RECT 8.845 2.715 9.005 2.725 ;
      RECT 8.93 1.865 9.325 2.035 ;
      RECT 9.035 2.035 9.325 2.1 ;
      RECT 9.1 2.3 9.685 2.46 ;
      RECT 9.1 2.46 9.26 2.555 ;
      RECT 9.355 0.66 9.515 1.365 ;
      RECT 9.355 1.365 10.535 1.525 ;
      RECT 9.46 2.66 9.75 2.675 ;
      RECT 9.46 2.675 9.82 2.935 ;
      RECT 9.46 2.935 9.75 2.95 ;
      RECT 9.525 1.875 9.77 2.035 ;
      RECT 9.525 2.035 9.685 2.3 ;
      RECT 9.61 1.525 9.77 1.875 ;
      RECT 10.375 0.77 10.535 1.365 ;
      RECT 10.735 1.81 11.025 2.035 ;
      RECT 10.735 2.035 11.07 2.1 ;
      RECT 10.8 1.365 11.045 1.525 ;
      RECT 10.8 1.525 10.96 1.81 ;
      RECT 10.8 2.1 11.07 2.195 ;
      RECT 10.8 2.195 11.045 2.29 ;
      RECT 10.885 0.77 11.045 1.365 ;
      RECT 10.885 2.29 11.045 2.64 ;
      RECT 10.885 2.64 11.64 2.8 ;
      RECT 11.43 3.015 11.69 3.275 ;
      RECT 11.48 2.8 11.64 3.015 ;
      RECT 12.435 0.62 12.795 0.725 ;
      RECT 12.435 0.725 12.745 0.845 ;
      RECT 12.435 0.845 12.725 0.91 ;
      RECT 12.535 0.465 12.795 0.62 ;
      RECT 14.305 0.62 14.595 0.91 ;
      RECT 14.37 0.91 14.53 1.11 ;
      RECT 14.37 1.11 15.125 1.27 ;
      RECT 14.455 1.96 14.7 2.12 ;
      RECT 14.455 2.12 14.615 2.405 ;
      RECT 14.54 1.27 14.7 1.96 ;
      RECT 14.965 1.01 15.125 1.11 ;
    LAYER Metal2 ;
      RECT 2.745 1.3 3.035 1.345 ;
      RECT 2.745 1.345 8.475 1.545 ;
      RECT 2.745 1.545 3.035 1.59 ;
      RECT 6.825 2.405 7.115 2.45 ;
      RECT 6.825 2.45 9.705 2.65 ;
      RECT 6.825 2.65 7.115 2.695 ;
      RECT 8.185 1.3 8.475 1.345 ;
      RECT 8.185 1.545 8.475 1.59 ;
      RECT 9.035 1.81 9.325 1.855 ;
      RECT 9.035 1.855 11.025 2.055 ;
      RECT 9.035 2.055 9.325 2.1 ;
      RECT 9.38 2.65 9.705 2.66 ;
      RECT 9.38 2.66 9.75 2.755 ;
      RECT 9.46 2.755 9.75 2.95 ;
      RECT 10.735 1.81 11.025 1.855 ;
      RECT 10.735 2.055 11.025 2.1 ;
      RECT 12.435 0.62 12.725 0.665 ;
      RECT 12.435 0.665 14.595 0.865 ;
      RECT 12.435 0.865 12.725 0.91 ;
      RECT 14.305 0.62 14.595 0.665 ;
      RECT 14.305 0.865 14.595 0.91 ;
  END
END tdc_samp

END LIBRARY
