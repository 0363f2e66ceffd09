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
  SIZE 35.08 BY 60.62 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 58.22 35.08 59.02 ;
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
        RECT 13.74 52.46 21.34 53.36 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.74 54.06 21.34 54.96 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 50.41 7.005 51.31 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 28.075 50.41 30.885 51.31 ;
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
        RECT 0 32.79 35.08 33.39 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 9.66 32.79 25.42 33.39 ;
      RECT 9.27 33.6 9.43 33.85 ;
      RECT 9.245 33.85 9.455 38.45 ;
      RECT 9.27 38.45 9.43 43.6 ;
      RECT 10.15 33.6 10.31 38.75 ;
      RECT 10.125 38.75 10.335 43.35 ;
      RECT 10.15 43.35 10.31 43.6 ;
      RECT 11.03 33.6 11.19 33.85 ;
      RECT 11.005 33.85 11.215 38.45 ;
      RECT 11.03 38.45 11.19 43.6 ;
      RECT 11.91 33.6 12.07 38.75 ;
      RECT 11.885 38.75 12.095 43.35 ;
      RECT 11.91 43.35 12.07 43.6 ;
      RECT 12.79 33.6 12.95 33.85 ;
      RECT 12.765 33.85 12.975 38.45 ;
      RECT 12.79 38.45 12.95 43.6 ;
      RECT 13.67 33.6 13.83 38.75 ;
      RECT 13.645 38.75 13.855 43.35 ;
      RECT 13.67 43.35 13.83 43.6 ;
      RECT 14.55 33.6 14.71 33.85 ;
      RECT 14.525 33.85 14.735 38.45 ;
      RECT 14.55 38.45 14.71 43.6 ;
      RECT 15.43 33.6 15.59 38.75 ;
      RECT 15.405 38.75 15.615 43.35 ;
      RECT 15.43 43.35 15.59 43.6 ;
      RECT 16.31 33.6 16.47 33.85 ;
      RECT 16.285 33.85 16.495 38.45 ;
      RECT 16.31 38.45 16.47 43.6 ;
      RECT 18.61 33.6 18.77 33.85 ;
      RECT 18.585 33.85 18.795 38.45 ;
      RECT 18.61 38.45 18.77 43.6 ;
      RECT 19.49 33.6 19.65 38.75 ;
      RECT 19.465 38.75 19.675 43.35 ;
      RECT 19.49 43.35 19.65 43.6 ;
      RECT 20.37 33.6 20.53 33.85 ;
      RECT 20.345 33.85 20.555 38.45 ;
      RECT 20.37 38.45 20.53 43.6 ;
      RECT 21.25 33.6 21.41 38.75 ;
      RECT 21.225 38.75 21.435 43.35 ;
      RECT 21.25 43.35 21.41 43.6 ;
      RECT 22.13 33.6 22.29 33.85 ;
      RECT 22.105 33.85 22.315 38.45 ;
      RECT 22.13 38.45 22.29 43.6 ;
      RECT 23.01 33.6 23.17 38.75 ;
      RECT 22.985 38.75 23.195 43.35 ;
      RECT 23.01 43.35 23.17 43.6 ;
      RECT 23.89 33.6 24.05 33.85 ;
      RECT 23.865 33.85 24.075 38.45 ;
      RECT 23.89 38.45 24.05 43.6 ;
      RECT 24.77 33.6 24.93 38.75 ;
      RECT 24.745 38.75 24.955 43.35 ;
      RECT 24.77 43.35 24.93 43.6 ;
      RECT 25.65 33.6 25.81 33.85 ;
      RECT 25.625 33.85 25.835 38.45 ;
      RECT 25.65 38.45 25.81 43.6 ;
      RECT 3.965 45.45 4.175 47.55 ;
      RECT 3.99 47.55 4.15 50.2 ;
      RECT 4.5 46.45 4.66 47.85 ;
      RECT 4.475 47.85 4.685 49.95 ;
      RECT 4.5 49.95 4.66 50.2 ;
      RECT 4.985 45.45 5.195 47.55 ;
      RECT 5.01 47.55 5.17 50.2 ;
      RECT 5.52 46.45 5.68 47.85 ;
      RECT 5.495 47.85 5.705 49.95 ;
      RECT 5.52 49.95 5.68 50.2 ;
      RECT 6.005 45.45 6.215 47.55 ;
      RECT 6.03 47.55 6.19 50.2 ;
      RECT 6.54 46.45 6.7 47.85 ;
      RECT 6.515 47.85 6.725 49.95 ;
      RECT 6.54 49.95 6.7 50.2 ;
      RECT 7.025 45.45 7.235 47.55 ;
      RECT 7.05 47.55 7.21 50.2 ;
      RECT 8.15 45.2 8.31 45.45 ;
      RECT 8.125 45.45 8.335 47.55 ;
      RECT 8.15 47.55 8.31 50.2 ;
      RECT 8.66 45.2 8.82 47.85 ;
      RECT 8.635 47.85 8.845 49.95 ;
      RECT 8.66 49.95 8.82 50.2 ;
      RECT 9.17 45.2 9.33 45.45 ;
      RECT 9.145 45.45 9.355 47.55 ;
      RECT 9.17 47.55 9.33 50.2 ;
      RECT 9.68 45.2 9.84 47.85 ;
      RECT 9.655 47.85 9.865 49.95 ;
      RECT 9.68 49.95 9.84 50.2 ;
      RECT 10.19 45.2 10.35 45.45 ;
      RECT 10.165 45.45 10.375 47.55 ;
      RECT 10.19 47.55 10.35 50.2 ;
      RECT 10.7 45.2 10.86 47.85 ;
      RECT 10.675 47.85 10.885 49.95 ;
      RECT 10.7 49.95 10.86 50.2 ;
      RECT 11.21 45.2 11.37 45.45 ;
      RECT 11.185 45.45 11.395 47.55 ;
      RECT 11.21 47.55 11.37 50.2 ;
      RECT 11.72 45.2 11.88 47.85 ;
      RECT 11.695 47.85 11.905 49.95 ;
      RECT 11.72 49.95 11.88 50.2 ;
      RECT 12.23 45.2 12.39 45.45 ;
      RECT 12.205 45.45 12.415 47.55 ;
      RECT 12.23 47.55 12.39 50.2 ;
      RECT 12.74 45.2 12.9 47.85 ;
      RECT 12.715 47.85 12.925 49.95 ;
      RECT 12.74 49.95 12.9 50.2 ;
      RECT 13.25 45.2 13.41 45.45 ;
      RECT 13.225 45.45 13.435 47.55 ;
      RECT 13.25 47.55 13.41 50.2 ;
      RECT 13.76 45.2 13.92 47.85 ;
      RECT 13.735 47.85 13.945 49.95 ;
      RECT 13.76 49.95 13.92 50.2 ;
      RECT 14.27 45.2 14.43 45.45 ;
      RECT 14.245 45.45 14.455 47.55 ;
      RECT 14.27 47.55 14.43 50.2 ;
      RECT 14.78 45.2 14.94 47.85 ;
      RECT 14.755 47.85 14.965 49.95 ;
      RECT 14.78 49.95 14.94 50.2 ;
      RECT 15.29 45.2 15.45 45.45 ;
      RECT 15.265 45.45 15.475 47.55 ;
      RECT 15.29 47.55 15.45 50.2 ;
      RECT 15.8 45.2 15.96 47.85 ;
      RECT 15.775 47.85 15.985 49.95 ;
      RECT 15.8 49.95 15.96 50.2 ;
      RECT 16.31 45.2 16.47 45.45 ;
      RECT 16.285 45.45 16.495 47.55 ;
      RECT 16.31 47.55 16.47 50.2 ;
      RECT 18.61 45.2 18.77 45.45 ;
      RECT 18.585 45.45 18.795 47.55 ;
      RECT 18.61 47.55 18.77 50.2 ;
      RECT 19.12 45.2 19.28 47.85 ;
      RECT 19.095 47.85 19.305 49.95 ;
      RECT 19.12 49.95 19.28 50.2 ;
      RECT 19.63 45.2 19.79 45.45 ;
      RECT 19.605 45.45 19.815 47.55 ;
      RECT 19.63 47.55 19.79 50.2 ;
      RECT 20.14 45.2 20.3 47.85 ;
      RECT 20.115 47.85 20.325 49.95 ;
      RECT 20.14 49.95 20.3 50.2 ;
      RECT 20.65 45.2 20.81 45.45 ;
      RECT 20.625 45.45 20.835 47.55 ;
      RECT 20.65 47.55 20.81 50.2 ;
      RECT 21.16 45.2 21.32 47.85 ;
      RECT 21.135 47.85 21.345 49.95 ;
      RECT 21.16 49.95 21.32 50.2 ;
      RECT 21.67 45.2 21.83 45.45 ;
      RECT 21.645 45.45 21.855 47.55 ;
      RECT 21.67 47.55 21.83 50.2 ;
      RECT 22.18 45.2 22.34 47.85 ;
      RECT 22.155 47.85 22.365 49.95 ;
      RECT 22.18 49.95 22.34 50.2 ;
      RECT 22.69 45.2 22.85 45.45 ;
      RECT 22.665 45.45 22.875 47.55 ;
      RECT 22.69 47.55 22.85 50.2 ;
      RECT 23.2 45.2 23.36 47.85 ;
      RECT 23.175 47.85 23.385 49.95 ;
      RECT 23.2 49.95 23.36 50.2 ;
      RECT 23.71 45.2 23.87 45.45 ;
      RECT 23.685 45.45 23.895 47.55 ;
      RECT 23.71 47.55 23.87 50.2 ;
      RECT 24.22 45.2 24.38 47.85 ;
      RECT 24.195 47.85 24.405 49.95 ;
      RECT 24.22 49.95 24.38 50.2 ;
      RECT 24.73 45.2 24.89 45.45 ;
      RECT 24.705 45.45 24.915 47.55 ;
      RECT 24.73 47.55 24.89 50.2 ;
      RECT 25.24 45.2 25.4 47.85 ;
      RECT 25.215 47.85 25.425 49.95 ;
      RECT 25.24 49.95 25.4 50.2 ;
      RECT 25.75 45.2 25.91 45.45 ;
      RECT 25.725 45.45 25.935 47.55 ;
      RECT 25.75 47.55 25.91 50.2 ;
      RECT 26.26 45.2 26.42 47.85 ;
      RECT 26.235 47.85 26.445 49.95 ;
      RECT 26.26 49.95 26.42 50.2 ;
      RECT 26.77 45.2 26.93 45.45 ;
      RECT 26.745 45.45 26.955 47.55 ;
      RECT 26.77 47.55 26.93 50.2 ;
      RECT 27.845 45.45 28.055 47.55 ;
      RECT 27.87 47.55 28.03 50.2 ;
      RECT 28.38 46.45 28.54 47.85 ;
      RECT 28.355 47.85 28.565 49.95 ;
      RECT 28.38 49.95 28.54 50.2 ;
      RECT 28.865 45.45 29.075 47.55 ;
      RECT 28.89 47.55 29.05 50.2 ;
      RECT 29.4 46.45 29.56 47.85 ;
      RECT 29.375 47.85 29.585 49.95 ;
      RECT 29.4 49.95 29.56 50.2 ;
      RECT 29.885 45.45 30.095 47.55 ;
      RECT 29.91 47.55 30.07 50.2 ;
      RECT 30.42 46.45 30.58 47.85 ;
      RECT 30.395 47.85 30.605 49.95 ;
      RECT 30.42 49.95 30.58 50.2 ;
      RECT 30.905 45.45 31.115 47.55 ;
      RECT 30.93 47.55 31.09 50.2 ;
      RECT 4.195 50.41 7.005 51.31 ;
      RECT 8.355 50.41 16.265 51.01 ;
      RECT 13.74 51.01 15.34 51.31 ;
      RECT 18.815 50.41 26.725 51.01 ;
      RECT 19.74 51.01 21.34 51.31 ;
      RECT 28.075 50.41 30.885 51.31 ;
      RECT 9.06 55.63 13.02 55.93 ;
      RECT 22.06 55.63 26.02 55.93 ;
      RECT 9.06 57.92 13.02 58.22 ;
      RECT 22.06 57.92 26.02 58.22 ;
      RECT 0 0 16.54 0.6 ;
      RECT 18.54 0 35.08 0.6 ;
      RECT 0 0.6 0.6 44.69 ;
      RECT 2.075 44.39 2.845 44.69 ;
      RECT 32.235 44.39 33.005 44.69 ;
      RECT 34.48 0.6 35.08 44.69 ;
      RECT 0 44.69 3.12 44.99 ;
      RECT 31.96 44.69 35.08 44.99 ;
      RECT 1.8 44.99 3.12 45.21 ;
      RECT 31.96 44.99 33.28 45.21 ;
      RECT 1.87 45.21 2.03 50.2 ;
      RECT 2.38 45.21 2.54 50.2 ;
      RECT 2.89 45.21 3.05 50.2 ;
      RECT 32.03 45.21 32.19 50.2 ;
      RECT 32.54 45.21 32.7 50.2 ;
      RECT 33.05 45.21 33.21 50.2 ;
      RECT 0 44.99 0.6 60.02 ;
      RECT 34.48 44.99 35.08 60.02 ;
      RECT 0 60.02 35.08 60.62 ;
    LAYER Metal2 ;
      RECT 0 33.85 16.54 38.45 ;
      RECT 18.54 33.85 35.08 38.45 ;
      RECT 5.68 38.75 16.54 43.35 ;
      RECT 18.54 38.75 29.4 43.35 ;
      RECT 3.92 45.45 16.54 47.55 ;
      RECT 18.54 45.45 31.16 47.55 ;
      RECT 3.92 47.85 16.54 49.95 ;
      RECT 18.54 47.85 31.16 49.95 ;
      RECT 4.195 50.41 7.005 51.31 ;
      RECT 13.74 50.41 15.34 51.31 ;
      RECT 19.74 50.41 21.34 51.31 ;
      RECT 28.075 50.41 30.885 51.31 ;
      RECT 9.14 55.63 12.94 55.93 ;
      RECT 22.14 55.63 25.94 55.93 ;
      RECT 9.06 57.92 13.02 58.22 ;
      RECT 22.06 57.92 26.02 58.22 ;
    LAYER Metal3 ;
      RECT 5.48 1 7.48 8.3 ;
      RECT 5.98 8.3 6.98 47.55 ;
      RECT 9.2 38.75 9.8 47.55 ;
      RECT 11.345 38.75 11.945 47.55 ;
      RECT 13.495 38.75 14.095 47.55 ;
      RECT 15.64 38.75 16.24 47.55 ;
      RECT 18.84 38.75 19.44 47.55 ;
      RECT 20.985 38.75 21.585 47.55 ;
      RECT 23.135 38.75 23.735 47.55 ;
      RECT 25.28 38.75 25.88 47.55 ;
      RECT 27.6 1 29.6 8.3 ;
      RECT 28.1 8.3 29.1 47.55 ;
      RECT 4.195 50.41 7.005 51.31 ;
      RECT 28.075 50.41 30.885 51.31 ;
      RECT 19.74 50.41 21.34 53.36 ;
      RECT 13.74 50.41 15.34 54.96 ;
      RECT 10.64 47.85 11.44 52.46 ;
      RECT 10.24 52.46 11.84 53.36 ;
      RECT 10.64 53.36 11.44 55.63 ;
      RECT 9.14 55.63 12.94 55.93 ;
      RECT 23.64 47.85 24.44 54.06 ;
      RECT 23.24 54.06 24.84 54.96 ;
      RECT 23.64 54.96 24.44 55.63 ;
      RECT 22.14 55.63 25.94 55.93 ;
    LAYER Metal4 ;
      RECT 5.98 8.3 6.98 9.3 ;
      RECT 28.1 8.3 29.1 9.3 ;
      RECT 5.98 23.5 6.98 24.5 ;
      RECT 28.1 23.5 29.1 24.5 ;
      RECT 4.195 50.41 7.005 51.31 ;
      RECT 28.075 50.41 30.885 51.31 ;
      RECT 10.24 52.46 13.74 53.36 ;
      RECT 21.34 54.06 24.84 54.96 ;
    LAYER Metal5 ;
      RECT 27.5 7.7 29.7 9.9 ;
      RECT 10.34 1.6 24.74 8.3 ;
      RECT 5.98 8.3 24.74 9.3 ;
      RECT 10.34 9.3 24.74 16 ;
      RECT 5.38 22.9 7.58 25.1 ;
      RECT 10.34 16.8 24.74 23.5 ;
      RECT 10.34 23.5 29.1 24.5 ;
      RECT 10.34 24.5 24.74 31.2 ;
    LAYER TopMetal1 ;
      RECT 11.24 2.5 23.84 7.7 ;
      RECT 11.24 7.7 29.7 9.9 ;
      RECT 11.24 9.9 23.84 15.1 ;
      RECT 11.24 17.7 23.84 22.9 ;
      RECT 5.38 22.9 23.84 25.1 ;
      RECT 11.24 25.1 23.84 30.3 ;
  END
END rxo_core

END LIBRARY
