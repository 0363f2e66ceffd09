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
  SIZE 33.04 BY 55.93 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 8.02 53.53 25.02 54.33 ;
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
        RECT 9.62 50.26 10.42 50.76 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.62 50.26 23.42 50.76 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.195 47.01 5.985 47.31 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.055 47.01 28.845 47.31 ;
    END
  END CN
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.96 28.7 5.96 29.7 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.08 28.7 28.08 29.7 ;
    END
  END SN
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.64 29.69 24.4 29.99 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 8.25 30.2 8.41 30.45 ;
      RECT 8.225 30.45 8.435 35.05 ;
      RECT 8.25 35.05 8.41 40.2 ;
      RECT 9.13 30.2 9.29 35.35 ;
      RECT 9.105 35.35 9.315 39.95 ;
      RECT 9.13 39.95 9.29 40.2 ;
      RECT 10.01 30.2 10.17 30.45 ;
      RECT 9.985 30.45 10.195 35.05 ;
      RECT 10.01 35.05 10.17 40.2 ;
      RECT 10.89 30.2 11.05 35.35 ;
      RECT 10.865 35.35 11.075 39.95 ;
      RECT 10.89 39.95 11.05 40.2 ;
      RECT 11.77 30.2 11.93 30.45 ;
      RECT 11.745 30.45 11.955 35.05 ;
      RECT 11.77 35.05 11.93 40.2 ;
      RECT 12.65 30.2 12.81 35.35 ;
      RECT 12.625 35.35 12.835 39.95 ;
      RECT 12.65 39.95 12.81 40.2 ;
      RECT 13.53 30.2 13.69 30.45 ;
      RECT 13.505 30.45 13.715 35.05 ;
      RECT 13.53 35.05 13.69 40.2 ;
      RECT 14.41 30.2 14.57 35.35 ;
      RECT 14.385 35.35 14.595 39.95 ;
      RECT 14.41 39.95 14.57 40.2 ;
      RECT 15.29 30.2 15.45 30.45 ;
      RECT 15.265 30.45 15.475 35.05 ;
      RECT 15.29 35.05 15.45 40.2 ;
      RECT 17.59 30.2 17.75 30.45 ;
      RECT 17.565 30.45 17.775 35.05 ;
      RECT 17.59 35.05 17.75 40.2 ;
      RECT 18.47 30.2 18.63 35.35 ;
      RECT 18.445 35.35 18.655 39.95 ;
      RECT 18.47 39.95 18.63 40.2 ;
      RECT 19.35 30.2 19.51 30.45 ;
      RECT 19.325 30.45 19.535 35.05 ;
      RECT 19.35 35.05 19.51 40.2 ;
      RECT 20.23 30.2 20.39 35.35 ;
      RECT 20.205 35.35 20.415 39.95 ;
      RECT 20.23 39.95 20.39 40.2 ;
      RECT 21.11 30.2 21.27 30.45 ;
      RECT 21.085 30.45 21.295 35.05 ;
      RECT 21.11 35.05 21.27 40.2 ;
      RECT 21.99 30.2 22.15 35.35 ;
      RECT 21.965 35.35 22.175 39.95 ;
      RECT 21.99 39.95 22.15 40.2 ;
      RECT 22.87 30.2 23.03 30.45 ;
      RECT 22.845 30.45 23.055 35.05 ;
      RECT 22.87 35.05 23.03 40.2 ;
      RECT 23.75 30.2 23.91 35.35 ;
      RECT 23.725 35.35 23.935 39.95 ;
      RECT 23.75 39.95 23.91 40.2 ;
      RECT 24.63 30.2 24.79 30.45 ;
      RECT 24.605 30.45 24.815 35.05 ;
      RECT 24.63 35.05 24.79 40.2 ;
      RECT 3.99 41.8 4.15 42.05 ;
      RECT 3.965 42.05 4.175 44.15 ;
      RECT 3.99 44.15 4.15 46.8 ;
      RECT 4.5 41.8 4.66 44.45 ;
      RECT 4.475 44.45 4.685 46.55 ;
      RECT 4.5 46.55 4.66 46.8 ;
      RECT 5.01 41.8 5.17 42.05 ;
      RECT 4.985 42.05 5.195 44.15 ;
      RECT 5.01 44.15 5.17 46.8 ;
      RECT 5.52 41.8 5.68 44.45 ;
      RECT 5.495 44.45 5.705 46.55 ;
      RECT 5.52 46.55 5.68 46.8 ;
      RECT 6.03 41.8 6.19 42.05 ;
      RECT 6.005 42.05 6.215 44.15 ;
      RECT 6.03 44.15 6.19 46.8 ;
      RECT 7.13 41.8 7.29 42.05 ;
      RECT 7.105 42.05 7.315 44.15 ;
      RECT 7.13 44.15 7.29 46.8 ;
      RECT 7.64 41.8 7.8 44.45 ;
      RECT 7.615 44.45 7.825 46.55 ;
      RECT 7.64 46.55 7.8 46.8 ;
      RECT 8.15 41.8 8.31 42.05 ;
      RECT 8.125 42.05 8.335 44.15 ;
      RECT 8.15 44.15 8.31 46.8 ;
      RECT 8.66 41.8 8.82 44.45 ;
      RECT 8.635 44.45 8.845 46.55 ;
      RECT 8.66 46.55 8.82 46.8 ;
      RECT 9.17 41.8 9.33 42.05 ;
      RECT 9.145 42.05 9.355 44.15 ;
      RECT 9.17 44.15 9.33 46.8 ;
      RECT 9.68 41.8 9.84 44.45 ;
      RECT 9.655 44.45 9.865 46.55 ;
      RECT 9.68 46.55 9.84 46.8 ;
      RECT 10.19 41.8 10.35 42.05 ;
      RECT 10.165 42.05 10.375 44.15 ;
      RECT 10.19 44.15 10.35 46.8 ;
      RECT 10.7 41.8 10.86 44.45 ;
      RECT 10.675 44.45 10.885 46.55 ;
      RECT 10.7 46.55 10.86 46.8 ;
      RECT 11.21 41.8 11.37 42.05 ;
      RECT 11.185 42.05 11.395 44.15 ;
      RECT 11.21 44.15 11.37 46.8 ;
      RECT 11.72 41.8 11.88 44.45 ;
      RECT 11.695 44.45 11.905 46.55 ;
      RECT 11.72 46.55 11.88 46.8 ;
      RECT 12.23 41.8 12.39 42.05 ;
      RECT 12.205 42.05 12.415 44.15 ;
      RECT 12.23 44.15 12.39 46.8 ;
      RECT 12.74 41.8 12.9 44.45 ;
      RECT 12.715 44.45 12.925 46.55 ;
      RECT 12.74 46.55 12.9 46.8 ;
      RECT 13.25 41.8 13.41 42.05 ;
      RECT 13.225 42.05 13.435 44.15 ;
      RECT 13.25 44.15 13.41 46.8 ;
      RECT 13.76 41.8 13.92 44.45 ;
      RECT 13.735 44.45 13.945 46.55 ;
      RECT 13.76 46.55 13.92 46.8 ;
      RECT 14.27 41.8 14.43 42.05 ;
      RECT 14.245 42.05 14.455 44.15 ;
      RECT 14.27 44.15 14.43 46.8 ;
      RECT 14.78 41.8 14.94 44.45 ;
      RECT 14.755 44.45 14.965 46.55 ;
      RECT 14.78 46.55 14.94 46.8 ;
      RECT 15.29 41.8 15.45 42.05 ;
      RECT 15.265 42.05 15.475 44.15 ;
      RECT 15.29 44.15 15.45 46.8 ;
      RECT 17.59 41.8 17.75 42.05 ;
      RECT 17.565 42.05 17.775 44.15 ;
      RECT 17.59 44.15 17.75 46.8 ;
      RECT 18.1 41.8 18.26 44.45 ;
      RECT 18.075 44.45 18.285 46.55 ;
      RECT 18.1 46.55 18.26 46.8 ;
      RECT 18.61 41.8 18.77 42.05 ;
      RECT 18.585 42.05 18.795 44.15 ;
      RECT 18.61 44.15 18.77 46.8 ;
      RECT 19.12 41.8 19.28 44.45 ;
      RECT 19.095 44.45 19.305 46.55 ;
      RECT 19.12 46.55 19.28 46.8 ;
      RECT 19.63 41.8 19.79 42.05 ;
      RECT 19.605 42.05 19.815 44.15 ;
      RECT 19.63 44.15 19.79 46.8 ;
      RECT 20.14 41.8 20.3 44.45 ;
      RECT 20.115 44.45 20.325 46.55 ;
      RECT 20.14 46.55 20.3 46.8 ;
      RECT 20.65 41.8 20.81 42.05 ;
      RECT 20.625 42.05 20.835 44.15 ;
      RECT 20.65 44.15 20.81 46.8 ;
      RECT 21.16 41.8 21.32 44.45 ;
      RECT 21.135 44.45 21.345 46.55 ;
      RECT 21.16 46.55 21.32 46.8 ;
      RECT 21.67 41.8 21.83 42.05 ;
      RECT 21.645 42.05 21.855 44.15 ;
      RECT 21.67 44.15 21.83 46.8 ;
      RECT 22.18 41.8 22.34 44.45 ;
      RECT 22.155 44.45 22.365 46.55 ;
      RECT 22.18 46.55 22.34 46.8 ;
      RECT 22.69 41.8 22.85 42.05 ;
      RECT 22.665 42.05 22.875 44.15 ;
      RECT 22.69 44.15 22.85 46.8 ;
      RECT 23.2 41.8 23.36 44.45 ;
      RECT 23.175 44.45 23.385 46.55 ;
      RECT 23.2 46.55 23.36 46.8 ;
      RECT 23.71 41.8 23.87 42.05 ;
      RECT 23.685 42.05 23.895 44.15 ;
      RECT 23.71 44.15 23.87 46.8 ;
      RECT 24.22 41.8 24.38 44.45 ;
      RECT 24.195 44.45 24.405 46.55 ;
      RECT 24.22 46.55 24.38 46.8 ;
      RECT 24.73 41.8 24.89 42.05 ;
      RECT 24.705 42.05 24.915 44.15 ;
      RECT 24.73 44.15 24.89 46.8 ;
      RECT 25.24 41.8 25.4 44.45 ;
      RECT 25.215 44.45 25.425 46.55 ;
      RECT 25.24 46.55 25.4 46.8 ;
      RECT 25.75 41.8 25.91 42.05 ;
      RECT 25.725 42.05 25.935 44.15 ;
      RECT 25.75 44.15 25.91 46.8 ;
      RECT 26.85 41.8 27.01 42.05 ;
      RECT 26.825 42.05 27.035 44.15 ;
      RECT 26.85 44.15 27.01 46.8 ;
      RECT 27.36 41.8 27.52 44.45 ;
      RECT 27.335 44.45 27.545 46.55 ;
      RECT 27.36 46.55 27.52 46.8 ;
      RECT 27.87 41.8 28.03 42.05 ;
      RECT 27.845 42.05 28.055 44.15 ;
      RECT 27.87 44.15 28.03 46.8 ;
      RECT 28.38 41.8 28.54 44.45 ;
      RECT 28.355 44.45 28.565 46.55 ;
      RECT 28.38 46.55 28.54 46.8 ;
      RECT 28.89 41.8 29.05 42.05 ;
      RECT 28.865 42.05 29.075 44.15 ;
      RECT 28.89 44.15 29.05 46.8 ;
      RECT 7.335 47.01 15.245 47.31 ;
      RECT 17.795 47.01 25.705 47.31 ;
      RECT 8.04 50.93 12 51.23 ;
      RECT 21.04 50.93 25 51.23 ;
      RECT 8.04 53.23 12 53.53 ;
      RECT 21.04 53.23 25 53.53 ;
      RECT 0 0 15.52 0.6 ;
      RECT 17.52 0 33.04 0.6 ;
      RECT 0 0.6 0.6 41.29 ;
      RECT 32.44 0.6 33.04 41.29 ;
      RECT 0 41.29 3.12 41.59 ;
      RECT 29.92 41.29 33.04 41.59 ;
      RECT 1.8 41.59 3.12 41.81 ;
      RECT 29.92 41.59 31.24 41.81 ;
      RECT 1.87 41.81 2.03 46.8 ;
      RECT 2.38 41.81 2.54 46.8 ;
      RECT 2.89 41.81 3.05 46.8 ;
      RECT 29.99 41.81 30.15 46.8 ;
      RECT 30.5 41.81 30.66 46.8 ;
      RECT 31.01 41.81 31.17 46.8 ;
      RECT 0 41.59 0.6 55.33 ;
      RECT 32.44 41.59 33.04 55.33 ;
      RECT 0 55.33 33.04 55.93 ;
    LAYER Metal2 ;
      RECT 0 30.45 15.52 35.05 ;
      RECT 17.52 30.45 33.04 35.05 ;
      RECT 4.66 35.35 15.52 39.95 ;
      RECT 17.52 35.35 28.38 39.95 ;
      RECT 3.92 42.05 15.52 44.15 ;
      RECT 17.52 42.05 29.12 44.15 ;
      RECT 3.92 44.45 15.52 46.55 ;
      RECT 17.52 44.45 29.12 46.55 ;
      RECT 13.22 47.01 13.82 47.31 ;
      RECT 19.22 47.01 19.82 47.31 ;
      RECT 9.62 50.93 10.42 51.23 ;
      RECT 22.62 50.93 23.42 51.23 ;
      RECT 8.04 53.23 12 53.53 ;
      RECT 21.04 53.23 25 53.53 ;
    LAYER Metal3 ;
      RECT 4.96 6.45 5.96 28.7 ;
      RECT 27.08 6.45 28.08 28.7 ;
      RECT 4.96 29.7 5.96 44.15 ;
      RECT 8.18 35.35 8.78 44.15 ;
      RECT 10.325 35.35 10.925 44.15 ;
      RECT 12.475 35.35 13.075 44.15 ;
      RECT 14.62 35.35 15.22 44.15 ;
      RECT 17.82 35.35 18.42 44.15 ;
      RECT 19.965 35.35 20.565 44.15 ;
      RECT 22.115 35.35 22.715 44.15 ;
      RECT 24.26 35.35 24.86 44.15 ;
      RECT 27.08 29.7 28.08 44.15 ;
      RECT 19.22 47.01 19.82 49.06 ;
      RECT 9.62 44.45 10.42 50.26 ;
      RECT 13.22 47.01 13.82 50.26 ;
      RECT 22.62 44.45 23.42 50.26 ;
      RECT 9.62 50.76 10.42 51.23 ;
      RECT 22.62 50.76 23.42 51.23 ;
    LAYER Metal4 ;
      RECT 4.96 7.45 5.96 8.45 ;
      RECT 27.08 7.45 28.08 8.45 ;
      RECT 4.96 20.95 5.96 21.95 ;
      RECT 27.08 20.95 28.08 21.95 ;
      RECT 9.62 48.56 19.82 49.06 ;
      RECT 13.22 49.76 23.42 50.26 ;
    LAYER Metal5 ;
      RECT 26.48 6.85 28.68 9.05 ;
      RECT 10.17 1.6 22.87 7.45 ;
      RECT 4.96 7.45 22.87 8.45 ;
      RECT 10.17 8.45 22.87 14.3 ;
      RECT 4.36 20.35 6.56 22.55 ;
      RECT 10.17 15.1 22.87 20.95 ;
      RECT 10.17 20.95 28.08 21.95 ;
      RECT 10.17 21.95 22.87 27.8 ;
    LAYER TopMetal1 ;
      RECT 10.85 2.28 22.19 6.85 ;
      RECT 10.85 6.85 28.68 9.05 ;
      RECT 10.85 9.05 22.19 13.62 ;
      RECT 10.85 15.78 22.19 20.35 ;
      RECT 4.36 20.35 22.19 22.55 ;
      RECT 10.85 22.55 22.19 27.12 ;
  END
END rxo_core

END LIBRARY
