VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO rxo_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rxo_core -0 -0 ;
  SIZE 33.04 BY 56.53 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 8.02 54.13 25.02 54.93 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 15.52 0 17.52 0.6 ;
    END
  END VSS
  PIN OP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.62 51.06 10.42 51.56 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.62 51.06 23.42 51.56 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.195 47.81 5.985 48.11 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.055 47.81 28.845 48.11 ;
    END
  END CN
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.96 29.5 5.96 30.5 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.08 29.5 28.08 30.5 ;
    END
  END SN
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.64 30.49 24.4 30.79 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 8.25 31 8.41 31.25 ;
      RECT 8.225 31.25 8.435 35.85 ;
      RECT 8.25 35.85 8.41 41 ;
      RECT 9.13 31 9.29 36.15 ;
      RECT 9.105 36.15 9.315 40.75 ;
      RECT 9.13 40.75 9.29 41 ;
      RECT 10.01 31 10.17 31.25 ;
      RECT 9.985 31.25 10.195 35.85 ;
      RECT 10.01 35.85 10.17 41 ;
      RECT 10.89 31 11.05 36.15 ;
      RECT 10.865 36.15 11.075 40.75 ;
      RECT 10.89 40.75 11.05 41 ;
      RECT 11.77 31 11.93 31.25 ;
      RECT 11.745 31.25 11.955 35.85 ;
      RECT 11.77 35.85 11.93 41 ;
      RECT 12.65 31 12.81 36.15 ;
      RECT 12.625 36.15 12.835 40.75 ;
      RECT 12.65 40.75 12.81 41 ;
      RECT 13.53 31 13.69 31.25 ;
      RECT 13.505 31.25 13.715 35.85 ;
      RECT 13.53 35.85 13.69 41 ;
      RECT 14.41 31 14.57 36.15 ;
      RECT 14.385 36.15 14.595 40.75 ;
      RECT 14.41 40.75 14.57 41 ;
      RECT 15.29 31 15.45 31.25 ;
      RECT 15.265 31.25 15.475 35.85 ;
      RECT 15.29 35.85 15.45 41 ;
      RECT 17.59 31 17.75 31.25 ;
      RECT 17.565 31.25 17.775 35.85 ;
      RECT 17.59 35.85 17.75 41 ;
      RECT 18.47 31 18.63 36.15 ;
      RECT 18.445 36.15 18.655 40.75 ;
      RECT 18.47 40.75 18.63 41 ;
      RECT 19.35 31 19.51 31.25 ;
      RECT 19.325 31.25 19.535 35.85 ;
      RECT 19.35 35.85 19.51 41 ;
      RECT 20.23 31 20.39 36.15 ;
      RECT 20.205 36.15 20.415 40.75 ;
      RECT 20.23 40.75 20.39 41 ;
      RECT 21.11 31 21.27 31.25 ;
      RECT 21.085 31.25 21.295 35.85 ;
      RECT 21.11 35.85 21.27 41 ;
      RECT 21.99 31 22.15 36.15 ;
      RECT 21.965 36.15 22.175 40.75 ;
      RECT 21.99 40.75 22.15 41 ;
      RECT 22.87 31 23.03 31.25 ;
      RECT 22.845 31.25 23.055 35.85 ;
      RECT 22.87 35.85 23.03 41 ;
      RECT 23.75 31 23.91 36.15 ;
      RECT 23.725 36.15 23.935 40.75 ;
      RECT 23.75 40.75 23.91 41 ;
      RECT 24.63 31 24.79 31.25 ;
      RECT 24.605 31.25 24.815 35.85 ;
      RECT 24.63 35.85 24.79 41 ;
      RECT 3.99 42.6 4.15 42.85 ;
      RECT 3.965 42.85 4.175 44.95 ;
      RECT 3.99 44.95 4.15 47.6 ;
      RECT 4.5 42.6 4.66 45.25 ;
      RECT 4.475 45.25 4.685 47.35 ;
      RECT 4.5 47.35 4.66 47.6 ;
      RECT 5.01 42.6 5.17 42.85 ;
      RECT 4.985 42.85 5.195 44.95 ;
      RECT 5.01 44.95 5.17 47.6 ;
      RECT 5.52 42.6 5.68 45.25 ;
      RECT 5.495 45.25 5.705 47.35 ;
      RECT 5.52 47.35 5.68 47.6 ;
      RECT 6.03 42.6 6.19 42.85 ;
      RECT 6.005 42.85 6.215 44.95 ;
      RECT 6.03 44.95 6.19 47.6 ;
      RECT 7.13 42.6 7.29 42.85 ;
      RECT 7.105 42.85 7.315 44.95 ;
      RECT 7.13 44.95 7.29 47.6 ;
      RECT 7.64 42.6 7.8 45.25 ;
      RECT 7.615 45.25 7.825 47.35 ;
      RECT 7.64 47.35 7.8 47.6 ;
      RECT 8.15 42.6 8.31 42.85 ;
      RECT 8.125 42.85 8.335 44.95 ;
      RECT 8.15 44.95 8.31 47.6 ;
      RECT 8.66 42.6 8.82 45.25 ;
      RECT 8.635 45.25 8.845 47.35 ;
      RECT 8.66 47.35 8.82 47.6 ;
      RECT 9.17 42.6 9.33 42.85 ;
      RECT 9.145 42.85 9.355 44.95 ;
      RECT 9.17 44.95 9.33 47.6 ;
      RECT 9.68 42.6 9.84 45.25 ;
      RECT 9.655 45.25 9.865 47.35 ;
      RECT 9.68 47.35 9.84 47.6 ;
      RECT 10.19 42.6 10.35 42.85 ;
      RECT 10.165 42.85 10.375 44.95 ;
      RECT 10.19 44.95 10.35 47.6 ;
      RECT 10.7 42.6 10.86 45.25 ;
      RECT 10.675 45.25 10.885 47.35 ;
      RECT 10.7 47.35 10.86 47.6 ;
      RECT 11.21 42.6 11.37 42.85 ;
      RECT 11.185 42.85 11.395 44.95 ;
      RECT 11.21 44.95 11.37 47.6 ;
      RECT 11.72 42.6 11.88 45.25 ;
      RECT 11.695 45.25 11.905 47.35 ;
      RECT 11.72 47.35 11.88 47.6 ;
      RECT 12.23 42.6 12.39 42.85 ;
      RECT 12.205 42.85 12.415 44.95 ;
      RECT 12.23 44.95 12.39 47.6 ;
      RECT 12.74 42.6 12.9 45.25 ;
      RECT 12.715 45.25 12.925 47.35 ;
      RECT 12.74 47.35 12.9 47.6 ;
      RECT 13.25 42.6 13.41 42.85 ;
      RECT 13.225 42.85 13.435 44.95 ;
      RECT 13.25 44.95 13.41 47.6 ;
      RECT 13.76 42.6 13.92 45.25 ;
      RECT 13.735 45.25 13.945 47.35 ;
      RECT 13.76 47.35 13.92 47.6 ;
      RECT 14.27 42.6 14.43 42.85 ;
      RECT 14.245 42.85 14.455 44.95 ;
      RECT 14.27 44.95 14.43 47.6 ;
      RECT 14.78 42.6 14.94 45.25 ;
      RECT 14.755 45.25 14.965 47.35 ;
      RECT 14.78 47.35 14.94 47.6 ;
      RECT 15.29 42.6 15.45 42.85 ;
      RECT 15.265 42.85 15.475 44.95 ;
      RECT 15.29 44.95 15.45 47.6 ;
      RECT 17.59 42.6 17.75 42.85 ;
      RECT 17.565 42.85 17.775 44.95 ;
      RECT 17.59 44.95 17.75 47.6 ;
      RECT 18.1 42.6 18.26 45.25 ;
      RECT 18.075 45.25 18.285 47.35 ;
      RECT 18.1 47.35 18.26 47.6 ;
      RECT 18.61 42.6 18.77 42.85 ;
      RECT 18.585 42.85 18.795 44.95 ;
      RECT 18.61 44.95 18.77 47.6 ;
      RECT 19.12 42.6 19.28 45.25 ;
      RECT 19.095 45.25 19.305 47.35 ;
      RECT 19.12 47.35 19.28 47.6 ;
      RECT 19.63 42.6 19.79 42.85 ;
      RECT 19.605 42.85 19.815 44.95 ;
      RECT 19.63 44.95 19.79 47.6 ;
      RECT 20.14 42.6 20.3 45.25 ;
      RECT 20.115 45.25 20.325 47.35 ;
      RECT 20.14 47.35 20.3 47.6 ;
      RECT 20.65 42.6 20.81 42.85 ;
      RECT 20.625 42.85 20.835 44.95 ;
      RECT 20.65 44.95 20.81 47.6 ;
      RECT 21.16 42.6 21.32 45.25 ;
      RECT 21.135 45.25 21.345 47.35 ;
      RECT 21.16 47.35 21.32 47.6 ;
      RECT 21.67 42.6 21.83 42.85 ;
      RECT 21.645 42.85 21.855 44.95 ;
      RECT 21.67 44.95 21.83 47.6 ;
      RECT 22.18 42.6 22.34 45.25 ;
      RECT 22.155 45.25 22.365 47.35 ;
      RECT 22.18 47.35 22.34 47.6 ;
      RECT 22.69 42.6 22.85 42.85 ;
      RECT 22.665 42.85 22.875 44.95 ;
      RECT 22.69 44.95 22.85 47.6 ;
      RECT 23.2 42.6 23.36 45.25 ;
      RECT 23.175 45.25 23.385 47.35 ;
      RECT 23.2 47.35 23.36 47.6 ;
      RECT 23.71 42.6 23.87 42.85 ;
      RECT 23.685 42.85 23.895 44.95 ;
      RECT 23.71 44.95 23.87 47.6 ;
      RECT 24.22 42.6 24.38 45.25 ;
      RECT 24.195 45.25 24.405 47.35 ;
      RECT 24.22 47.35 24.38 47.6 ;
      RECT 24.73 42.6 24.89 42.85 ;
      RECT 24.705 42.85 24.915 44.95 ;
      RECT 24.73 44.95 24.89 47.6 ;
      RECT 25.24 42.6 25.4 45.25 ;
      RECT 25.215 45.25 25.425 47.35 ;
      RECT 25.24 47.35 25.4 47.6 ;
      RECT 25.75 42.6 25.91 42.85 ;
      RECT 25.725 42.85 25.935 44.95 ;
      RECT 25.75 44.95 25.91 47.6 ;
      RECT 26.85 42.6 27.01 42.85 ;
      RECT 26.825 42.85 27.035 44.95 ;
      RECT 26.85 44.95 27.01 47.6 ;
      RECT 27.36 42.6 27.52 45.25 ;
      RECT 27.335 45.25 27.545 47.35 ;
      RECT 27.36 47.35 27.52 47.6 ;
      RECT 27.87 42.6 28.03 42.85 ;
      RECT 27.845 42.85 28.055 44.95 ;
      RECT 27.87 44.95 28.03 47.6 ;
      RECT 28.38 42.6 28.54 45.25 ;
      RECT 28.355 45.25 28.565 47.35 ;
      RECT 28.38 47.35 28.54 47.6 ;
      RECT 28.89 42.6 29.05 42.85 ;
      RECT 28.865 42.85 29.075 44.95 ;
      RECT 28.89 44.95 29.05 47.6 ;
      RECT 7.335 47.81 15.245 48.11 ;
      RECT 17.795 47.81 25.705 48.11 ;
      RECT 8.04 51.73 12 52.03 ;
      RECT 21.04 51.73 25 52.03 ;
      RECT 8.04 53.83 12 54.13 ;
      RECT 21.04 53.83 25 54.13 ;
      RECT 0 0 15.52 0.6 ;
      RECT 17.52 0 33.04 0.6 ;
      RECT 0 0.6 0.6 42.09 ;
      RECT 32.44 0.6 33.04 42.09 ;
      RECT 0 42.09 3.12 42.39 ;
      RECT 29.92 42.09 33.04 42.39 ;
      RECT 1.8 42.39 3.12 42.61 ;
      RECT 29.92 42.39 31.24 42.61 ;
      RECT 1.87 42.61 2.03 47.6 ;
      RECT 2.38 42.61 2.54 47.6 ;
      RECT 2.89 42.61 3.05 47.6 ;
      RECT 29.99 42.61 30.15 47.6 ;
      RECT 30.5 42.61 30.66 47.6 ;
      RECT 31.01 42.61 31.17 47.6 ;
      RECT 0 42.39 0.6 55.93 ;
      RECT 32.44 42.39 33.04 55.93 ;
      RECT 0 55.93 33.04 56.53 ;
    LAYER Metal2 ;
      RECT 0 31.25 15.52 35.85 ;
      RECT 17.52 31.25 33.04 35.85 ;
      RECT 4.66 36.15 15.52 40.75 ;
      RECT 17.52 36.15 28.38 40.75 ;
      RECT 3.92 42.85 15.52 44.95 ;
      RECT 17.52 42.85 29.12 44.95 ;
      RECT 3.92 45.25 15.52 47.35 ;
      RECT 17.52 45.25 29.12 47.35 ;
      RECT 13.22 47.81 13.82 48.11 ;
      RECT 19.22 47.81 19.82 48.11 ;
      RECT 9.62 51.73 10.42 52.03 ;
      RECT 22.62 51.73 23.42 52.03 ;
      RECT 8.04 53.83 12 54.13 ;
      RECT 21.04 53.83 25 54.13 ;
    LAYER Metal3 ;
      RECT 4.96 6.65 5.96 29.5 ;
      RECT 27.08 6.65 28.08 29.5 ;
      RECT 4.96 30.5 5.96 44.95 ;
      RECT 8.18 36.15 8.78 44.95 ;
      RECT 10.325 36.15 10.925 44.95 ;
      RECT 12.475 36.15 13.075 44.95 ;
      RECT 14.62 36.15 15.22 44.95 ;
      RECT 17.82 36.15 18.42 44.95 ;
      RECT 19.965 36.15 20.565 44.95 ;
      RECT 22.115 36.15 22.715 44.95 ;
      RECT 24.26 36.15 24.86 44.95 ;
      RECT 27.08 30.5 28.08 44.95 ;
      RECT 19.22 47.81 19.82 49.86 ;
      RECT 9.62 45.25 10.42 51.06 ;
      RECT 13.22 47.81 13.82 51.06 ;
      RECT 22.62 45.25 23.42 51.06 ;
      RECT 9.62 51.56 10.42 52.03 ;
      RECT 22.62 51.56 23.42 52.03 ;
    LAYER Metal4 ;
      RECT 4.96 7.65 5.96 8.65 ;
      RECT 27.08 7.65 28.08 8.65 ;
      RECT 4.96 21.55 5.96 22.55 ;
      RECT 27.08 21.55 28.08 22.55 ;
      RECT 9.62 49.36 19.82 49.86 ;
      RECT 13.22 50.56 23.42 51.06 ;
    LAYER Metal5 ;
      RECT 26.48 7.05 28.68 9.25 ;
      RECT 9.97 1.6 23.07 7.65 ;
      RECT 4.96 7.65 23.07 8.65 ;
      RECT 9.97 8.65 23.07 14.7 ;
      RECT 4.36 20.95 6.56 23.15 ;
      RECT 9.97 15.5 23.07 21.55 ;
      RECT 9.97 21.55 28.08 22.55 ;
      RECT 9.97 22.55 23.07 28.6 ;
    LAYER TopMetal1 ;
      RECT 10.85 2.48 22.19 7.05 ;
      RECT 10.85 7.05 28.68 9.25 ;
      RECT 10.85 9.25 22.19 13.82 ;
      RECT 10.85 16.38 22.19 20.95 ;
      RECT 4.36 20.95 22.19 23.15 ;
      RECT 10.85 23.15 22.19 27.72 ;
  END
END rxo_core

END LIBRARY
