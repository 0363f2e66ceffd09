VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO rxo_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rxo_core 0 0 ;
  SIZE 35.08 BY 59.82 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 57.42 35.08 58.22 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 16.54 0 18.54 0.6 ;
    END
  END VSS
  PIN OP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.74 51.66 21.34 52.56 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.74 53.26 21.34 54.16 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 49.61 7.005 50.51 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 28.075 49.61 30.885 50.51 ;
    END
  END CN
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.48 0 7.48 1 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.6 0 29.6 1 ;
    END
  END SN
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 31.99 35.08 32.59 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 9.66 31.99 25.42 32.59 ;
      RECT 9.27 32.8 9.43 33.05 ;
      RECT 9.245 33.05 9.455 37.65 ;
      RECT 9.27 37.65 9.43 42.8 ;
      RECT 10.15 32.8 10.31 37.95 ;
      RECT 10.125 37.95 10.335 42.55 ;
      RECT 10.15 42.55 10.31 42.8 ;
      RECT 11.03 32.8 11.19 33.05 ;
      RECT 11.005 33.05 11.215 37.65 ;
      RECT 11.03 37.65 11.19 42.8 ;
      RECT 11.91 32.8 12.07 37.95 ;
      RECT 11.885 37.95 12.095 42.55 ;
      RECT 11.91 42.55 12.07 42.8 ;
      RECT 12.79 32.8 12.95 33.05 ;
      RECT 12.765 33.05 12.975 37.65 ;
      RECT 12.79 37.65 12.95 42.8 ;
      RECT 13.67 32.8 13.83 37.95 ;
      RECT 13.645 37.95 13.855 42.55 ;
      RECT 13.67 42.55 13.83 42.8 ;
      RECT 14.55 32.8 14.71 33.05 ;
      RECT 14.525 33.05 14.735 37.65 ;
      RECT 14.55 37.65 14.71 42.8 ;
      RECT 15.43 32.8 15.59 37.95 ;
      RECT 15.405 37.95 15.615 42.55 ;
      RECT 15.43 42.55 15.59 42.8 ;
      RECT 16.31 32.8 16.47 33.05 ;
      RECT 16.285 33.05 16.495 37.65 ;
      RECT 16.31 37.65 16.47 42.8 ;
      RECT 18.61 32.8 18.77 33.05 ;
      RECT 18.585 33.05 18.795 37.65 ;
      RECT 18.61 37.65 18.77 42.8 ;
      RECT 19.49 32.8 19.65 37.95 ;
      RECT 19.465 37.95 19.675 42.55 ;
      RECT 19.49 42.55 19.65 42.8 ;
      RECT 20.37 32.8 20.53 33.05 ;
      RECT 20.345 33.05 20.555 37.65 ;
      RECT 20.37 37.65 20.53 42.8 ;
      RECT 21.25 32.8 21.41 37.95 ;
      RECT 21.225 37.95 21.435 42.55 ;
      RECT 21.25 42.55 21.41 42.8 ;
      RECT 22.13 32.8 22.29 33.05 ;
      RECT 22.105 33.05 22.315 37.65 ;
      RECT 22.13 37.65 22.29 42.8 ;
      RECT 23.01 32.8 23.17 37.95 ;
      RECT 22.985 37.95 23.195 42.55 ;
      RECT 23.01 42.55 23.17 42.8 ;
      RECT 23.89 32.8 24.05 33.05 ;
      RECT 23.865 33.05 24.075 37.65 ;
      RECT 23.89 37.65 24.05 42.8 ;
      RECT 24.77 32.8 24.93 37.95 ;
      RECT 24.745 37.95 24.955 42.55 ;
      RECT 24.77 42.55 24.93 42.8 ;
      RECT 25.65 32.8 25.81 33.05 ;
      RECT 25.625 33.05 25.835 37.65 ;
      RECT 25.65 37.65 25.81 42.8 ;
      RECT 3.965 44.65 4.175 46.75 ;
      RECT 3.99 46.75 4.15 49.4 ;
      RECT 4.5 45.65 4.66 47.05 ;
      RECT 4.475 47.05 4.685 49.15 ;
      RECT 4.5 49.15 4.66 49.4 ;
      RECT 4.985 44.65 5.195 46.75 ;
      RECT 5.01 46.75 5.17 49.4 ;
      RECT 5.52 45.65 5.68 47.05 ;
      RECT 5.495 47.05 5.705 49.15 ;
      RECT 5.52 49.15 5.68 49.4 ;
      RECT 6.005 44.65 6.215 46.75 ;
      RECT 6.03 46.75 6.19 49.4 ;
      RECT 6.54 45.65 6.7 47.05 ;
      RECT 6.515 47.05 6.725 49.15 ;
      RECT 6.54 49.15 6.7 49.4 ;
      RECT 7.025 44.65 7.235 46.75 ;
      RECT 7.05 46.75 7.21 49.4 ;
      RECT 8.15 44.4 8.31 44.65 ;
      RECT 8.125 44.65 8.335 46.75 ;
      RECT 8.15 46.75 8.31 49.4 ;
      RECT 8.66 44.4 8.82 47.05 ;
      RECT 8.635 47.05 8.845 49.15 ;
      RECT 8.66 49.15 8.82 49.4 ;
      RECT 9.17 44.4 9.33 44.65 ;
      RECT 9.145 44.65 9.355 46.75 ;
      RECT 9.17 46.75 9.33 49.4 ;
      RECT 9.68 44.4 9.84 47.05 ;
      RECT 9.655 47.05 9.865 49.15 ;
      RECT 9.68 49.15 9.84 49.4 ;
      RECT 10.19 44.4 10.35 44.65 ;
      RECT 10.165 44.65 10.375 46.75 ;
      RECT 10.19 46.75 10.35 49.4 ;
      RECT 10.7 44.4 10.86 47.05 ;
      RECT 10.675 47.05 10.885 49.15 ;
      RECT 10.7 49.15 10.86 49.4 ;
      RECT 11.21 44.4 11.37 44.65 ;
      RECT 11.185 44.65 11.395 46.75 ;
      RECT 11.21 46.75 11.37 49.4 ;
      RECT 11.72 44.4 11.88 47.05 ;
      RECT 11.695 47.05 11.905 49.15 ;
      RECT 11.72 49.15 11.88 49.4 ;
      RECT 12.23 44.4 12.39 44.65 ;
      RECT 12.205 44.65 12.415 46.75 ;
      RECT 12.23 46.75 12.39 49.4 ;
      RECT 12.74 44.4 12.9 47.05 ;
      RECT 12.715 47.05 12.925 49.15 ;
      RECT 12.74 49.15 12.9 49.4 ;
      RECT 13.25 44.4 13.41 44.65 ;
      RECT 13.225 44.65 13.435 46.75 ;
      RECT 13.25 46.75 13.41 49.4 ;
      RECT 13.76 44.4 13.92 47.05 ;
      RECT 13.735 47.05 13.945 49.15 ;
      RECT 13.76 49.15 13.92 49.4 ;
      RECT 14.27 44.4 14.43 44.65 ;
      RECT 14.245 44.65 14.455 46.75 ;
      RECT 14.27 46.75 14.43 49.4 ;
      RECT 14.78 44.4 14.94 47.05 ;
      RECT 14.755 47.05 14.965 49.15 ;
      RECT 14.78 49.15 14.94 49.4 ;
      RECT 15.29 44.4 15.45 44.65 ;
      RECT 15.265 44.65 15.475 46.75 ;
      RECT 15.29 46.75 15.45 49.4 ;
      RECT 15.8 44.4 15.96 47.05 ;
      RECT 15.775 47.05 15.985 49.15 ;
      RECT 15.8 49.15 15.96 49.4 ;
      RECT 16.31 44.4 16.47 44.65 ;
      RECT 16.285 44.65 16.495 46.75 ;
      RECT 16.31 46.75 16.47 49.4 ;
      RECT 18.61 44.4 18.77 44.65 ;
      RECT 18.585 44.65 18.795 46.75 ;
      RECT 18.61 46.75 18.77 49.4 ;
      RECT 19.12 44.4 19.28 47.05 ;
      RECT 19.095 47.05 19.305 49.15 ;
      RECT 19.12 49.15 19.28 49.4 ;
      RECT 19.63 44.4 19.79 44.65 ;
      RECT 19.605 44.65 19.815 46.75 ;
      RECT 19.63 46.75 19.79 49.4 ;
      RECT 20.14 44.4 20.3 47.05 ;
      RECT 20.115 47.05 20.325 49.15 ;
      RECT 20.14 49.15 20.3 49.4 ;
      RECT 20.65 44.4 20.81 44.65 ;
      RECT 20.625 44.65 20.835 46.75 ;
      RECT 20.65 46.75 20.81 49.4 ;
      RECT 21.16 44.4 21.32 47.05 ;
      RECT 21.135 47.05 21.345 49.15 ;
      RECT 21.16 49.15 21.32 49.4 ;
      RECT 21.67 44.4 21.83 44.65 ;
      RECT 21.645 44.65 21.855 46.75 ;
      RECT 21.67 46.75 21.83 49.4 ;
      RECT 22.18 44.4 22.34 47.05 ;
      RECT 22.155 47.05 22.365 49.15 ;
      RECT 22.18 49.15 22.34 49.4 ;
      RECT 22.69 44.4 22.85 44.65 ;
      RECT 22.665 44.65 22.875 46.75 ;
      RECT 22.69 46.75 22.85 49.4 ;
      RECT 23.2 44.4 23.36 47.05 ;
      RECT 23.175 47.05 23.385 49.15 ;
      RECT 23.2 49.15 23.36 49.4 ;
      RECT 23.71 44.4 23.87 44.65 ;
      RECT 23.685 44.65 23.895 46.75 ;
      RECT 23.71 46.75 23.87 49.4 ;
      RECT 24.22 44.4 24.38 47.05 ;
      RECT 24.195 47.05 24.405 49.15 ;
      RECT 24.22 49.15 24.38 49.4 ;
      RECT 24.73 44.4 24.89 44.65 ;
      RECT 24.705 44.65 24.915 46.75 ;
      RECT 24.73 46.75 24.89 49.4 ;
      RECT 25.24 44.4 25.4 47.05 ;
      RECT 25.215 47.05 25.425 49.15 ;
      RECT 25.24 49.15 25.4 49.4 ;
      RECT 25.75 44.4 25.91 44.65 ;
      RECT 25.725 44.65 25.935 46.75 ;
      RECT 25.75 46.75 25.91 49.4 ;
      RECT 26.26 44.4 26.42 47.05 ;
      RECT 26.235 47.05 26.445 49.15 ;
      RECT 26.26 49.15 26.42 49.4 ;
      RECT 26.77 44.4 26.93 44.65 ;
      RECT 26.745 44.65 26.955 46.75 ;
      RECT 26.77 46.75 26.93 49.4 ;
      RECT 27.845 44.65 28.055 46.75 ;
      RECT 27.87 46.75 28.03 49.4 ;
      RECT 28.38 45.65 28.54 47.05 ;
      RECT 28.355 47.05 28.565 49.15 ;
      RECT 28.38 49.15 28.54 49.4 ;
      RECT 28.865 44.65 29.075 46.75 ;
      RECT 28.89 46.75 29.05 49.4 ;
      RECT 29.4 45.65 29.56 47.05 ;
      RECT 29.375 47.05 29.585 49.15 ;
      RECT 29.4 49.15 29.56 49.4 ;
      RECT 29.885 44.65 30.095 46.75 ;
      RECT 29.91 46.75 30.07 49.4 ;
      RECT 30.42 45.65 30.58 47.05 ;
      RECT 30.395 47.05 30.605 49.15 ;
      RECT 30.42 49.15 30.58 49.4 ;
      RECT 30.905 44.65 31.115 46.75 ;
      RECT 30.93 46.75 31.09 49.4 ;
      RECT 4.195 49.61 7.005 50.51 ;
      RECT 8.355 49.61 16.265 50.21 ;
      RECT 13.74 50.21 15.34 50.51 ;
      RECT 18.815 49.61 26.725 50.21 ;
      RECT 19.74 50.21 21.34 50.51 ;
      RECT 28.075 49.61 30.885 50.51 ;
      RECT 9.06 54.83 13.02 55.13 ;
      RECT 22.06 54.83 26.02 55.13 ;
      RECT 9.06 57.12 13.02 57.42 ;
      RECT 22.06 57.12 26.02 57.42 ;
      RECT 0 0 16.54 0.6 ;
      RECT 18.54 0 35.08 0.6 ;
      RECT 0 0.6 0.6 43.89 ;
      RECT 2.075 43.59 2.845 43.89 ;
      RECT 32.235 43.59 33.005 43.89 ;
      RECT 34.48 0.6 35.08 43.89 ;
      RECT 0 43.89 3.12 44.19 ;
      RECT 31.96 43.89 35.08 44.19 ;
      RECT 1.8 44.19 3.12 44.41 ;
      RECT 31.96 44.19 33.28 44.41 ;
      RECT 1.87 44.41 2.03 49.4 ;
      RECT 2.38 44.41 2.54 49.4 ;
      RECT 2.89 44.41 3.05 49.4 ;
      RECT 32.03 44.41 32.19 49.4 ;
      RECT 32.54 44.41 32.7 49.4 ;
      RECT 33.05 44.41 33.21 49.4 ;
      RECT 0 44.19 0.6 59.22 ;
      RECT 34.48 44.19 35.08 59.22 ;
      RECT 0 59.22 35.08 59.82 ;
    LAYER Metal2 ;
      RECT 0 33.05 16.54 37.65 ;
      RECT 18.54 33.05 35.08 37.65 ;
      RECT 5.68 37.95 16.54 42.55 ;
      RECT 18.54 37.95 29.4 42.55 ;
      RECT 3.92 44.65 16.54 46.75 ;
      RECT 18.54 44.65 31.16 46.75 ;
      RECT 3.92 47.05 16.54 49.15 ;
      RECT 18.54 47.05 31.16 49.15 ;
      RECT 4.195 49.61 7.005 50.51 ;
      RECT 13.74 49.61 15.34 50.51 ;
      RECT 19.74 49.61 21.34 50.51 ;
      RECT 28.075 49.61 30.885 50.51 ;
      RECT 9.14 54.83 12.94 55.13 ;
      RECT 22.14 54.83 25.94 55.13 ;
      RECT 9.06 57.12 13.02 57.42 ;
      RECT 22.06 57.12 26.02 57.42 ;
    LAYER Metal3 ;
      RECT 5.48 1 7.48 8.1 ;
      RECT 5.98 8.1 6.98 46.75 ;
      RECT 9.2 37.95 9.8 46.75 ;
      RECT 11.345 37.95 11.945 46.75 ;
      RECT 13.495 37.95 14.095 46.75 ;
      RECT 15.64 37.95 16.24 46.75 ;
      RECT 18.84 37.95 19.44 46.75 ;
      RECT 20.985 37.95 21.585 46.75 ;
      RECT 23.135 37.95 23.735 46.75 ;
      RECT 25.28 37.95 25.88 46.75 ;
      RECT 27.6 1 29.6 8.1 ;
      RECT 28.1 8.1 29.1 46.75 ;
      RECT 4.195 49.61 7.005 50.51 ;
      RECT 28.075 49.61 30.885 50.51 ;
      RECT 19.74 49.61 21.34 52.56 ;
      RECT 13.74 49.61 15.34 54.16 ;
      RECT 10.64 47.05 11.44 51.66 ;
      RECT 10.24 51.66 11.84 52.56 ;
      RECT 10.64 52.56 11.44 54.83 ;
      RECT 9.14 54.83 12.94 55.13 ;
      RECT 23.64 47.05 24.44 53.26 ;
      RECT 23.24 53.26 24.84 54.16 ;
      RECT 23.64 54.16 24.44 54.83 ;
      RECT 22.14 54.83 25.94 55.13 ;
    LAYER Metal4 ;
      RECT 5.98 8.1 6.98 9.1 ;
      RECT 28.1 8.1 29.1 9.1 ;
      RECT 5.98 22.9 6.98 23.9 ;
      RECT 28.1 22.9 29.1 23.9 ;
      RECT 4.195 49.61 7.005 50.51 ;
      RECT 28.075 49.61 30.885 50.51 ;
      RECT 10.24 51.66 13.74 52.56 ;
      RECT 21.34 53.26 24.84 54.16 ;
    LAYER Metal5 ;
      RECT 27.5 7.5 29.7 9.7 ;
      RECT 10.54 1.6 24.54 8.1 ;
      RECT 5.98 8.1 24.54 9.1 ;
      RECT 10.54 9.1 24.54 15.6 ;
      RECT 5.38 22.3 7.58 24.5 ;
      RECT 10.54 16.4 24.54 22.9 ;
      RECT 10.54 22.9 29.1 23.9 ;
      RECT 10.54 23.9 24.54 30.4 ;
    LAYER TopMetal1 ;
      RECT 11.24 2.3 23.84 7.5 ;
      RECT 11.24 7.5 29.7 9.7 ;
      RECT 11.24 9.7 23.84 14.9 ;
      RECT 11.24 17.1 23.84 22.3 ;
      RECT 5.38 22.3 23.84 24.5 ;
      RECT 11.24 24.5 23.84 29.7 ;
  END
END rxo_core

END LIBRARY
