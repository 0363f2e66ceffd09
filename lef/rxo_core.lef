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
  SIZE 35.08 BY 58.59 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 56.19 35.08 56.99 ;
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
        RECT 13.74 50.46 21.34 51.36 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.74 52.06 21.34 52.96 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 48.41 7.005 49.31 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 28.075 48.41 30.885 49.31 ;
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
        RECT 0 30.79 35.08 31.39 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 9.66 30.79 25.42 31.39 ;
      RECT 9.27 31.6 9.43 31.85 ;
      RECT 9.245 31.85 9.455 36.45 ;
      RECT 9.27 36.45 9.43 41.6 ;
      RECT 10.15 31.6 10.31 36.75 ;
      RECT 10.125 36.75 10.335 41.35 ;
      RECT 10.15 41.35 10.31 41.6 ;
      RECT 11.03 31.6 11.19 31.85 ;
      RECT 11.005 31.85 11.215 36.45 ;
      RECT 11.03 36.45 11.19 41.6 ;
      RECT 11.91 31.6 12.07 36.75 ;
      RECT 11.885 36.75 12.095 41.35 ;
      RECT 11.91 41.35 12.07 41.6 ;
      RECT 12.79 31.6 12.95 31.85 ;
      RECT 12.765 31.85 12.975 36.45 ;
      RECT 12.79 36.45 12.95 41.6 ;
      RECT 13.67 31.6 13.83 36.75 ;
      RECT 13.645 36.75 13.855 41.35 ;
      RECT 13.67 41.35 13.83 41.6 ;
      RECT 14.55 31.6 14.71 31.85 ;
      RECT 14.525 31.85 14.735 36.45 ;
      RECT 14.55 36.45 14.71 41.6 ;
      RECT 15.43 31.6 15.59 36.75 ;
      RECT 15.405 36.75 15.615 41.35 ;
      RECT 15.43 41.35 15.59 41.6 ;
      RECT 16.31 31.6 16.47 31.85 ;
      RECT 16.285 31.85 16.495 36.45 ;
      RECT 16.31 36.45 16.47 41.6 ;
      RECT 18.61 31.6 18.77 31.85 ;
      RECT 18.585 31.85 18.795 36.45 ;
      RECT 18.61 36.45 18.77 41.6 ;
      RECT 19.49 31.6 19.65 36.75 ;
      RECT 19.465 36.75 19.675 41.35 ;
      RECT 19.49 41.35 19.65 41.6 ;
      RECT 20.37 31.6 20.53 31.85 ;
      RECT 20.345 31.85 20.555 36.45 ;
      RECT 20.37 36.45 20.53 41.6 ;
      RECT 21.25 31.6 21.41 36.75 ;
      RECT 21.225 36.75 21.435 41.35 ;
      RECT 21.25 41.35 21.41 41.6 ;
      RECT 22.13 31.6 22.29 31.85 ;
      RECT 22.105 31.85 22.315 36.45 ;
      RECT 22.13 36.45 22.29 41.6 ;
      RECT 23.01 31.6 23.17 36.75 ;
      RECT 22.985 36.75 23.195 41.35 ;
      RECT 23.01 41.35 23.17 41.6 ;
      RECT 23.89 31.6 24.05 31.85 ;
      RECT 23.865 31.85 24.075 36.45 ;
      RECT 23.89 36.45 24.05 41.6 ;
      RECT 24.77 31.6 24.93 36.75 ;
      RECT 24.745 36.75 24.955 41.35 ;
      RECT 24.77 41.35 24.93 41.6 ;
      RECT 25.65 31.6 25.81 31.85 ;
      RECT 25.625 31.85 25.835 36.45 ;
      RECT 25.65 36.45 25.81 41.6 ;
      RECT 3.965 43.45 4.175 45.55 ;
      RECT 3.99 45.55 4.15 48.2 ;
      RECT 4.5 44.7 4.66 45.85 ;
      RECT 4.475 45.85 4.685 47.95 ;
      RECT 4.5 47.95 4.66 48.2 ;
      RECT 4.985 43.45 5.195 45.55 ;
      RECT 5.01 45.55 5.17 48.2 ;
      RECT 5.52 44.7 5.68 45.85 ;
      RECT 5.495 45.85 5.705 47.95 ;
      RECT 5.52 47.95 5.68 48.2 ;
      RECT 6.005 43.45 6.215 45.55 ;
      RECT 6.03 45.55 6.19 48.2 ;
      RECT 6.54 44.7 6.7 45.85 ;
      RECT 6.515 45.85 6.725 47.95 ;
      RECT 6.54 47.95 6.7 48.2 ;
      RECT 7.025 43.45 7.235 45.55 ;
      RECT 7.05 45.55 7.21 48.2 ;
      RECT 8.15 43.2 8.31 43.45 ;
      RECT 8.125 43.45 8.335 45.55 ;
      RECT 8.15 45.55 8.31 48.2 ;
      RECT 8.66 43.2 8.82 45.85 ;
      RECT 8.635 45.85 8.845 47.95 ;
      RECT 8.66 47.95 8.82 48.2 ;
      RECT 9.17 43.2 9.33 43.45 ;
      RECT 9.145 43.45 9.355 45.55 ;
      RECT 9.17 45.55 9.33 48.2 ;
      RECT 9.68 43.2 9.84 45.85 ;
      RECT 9.655 45.85 9.865 47.95 ;
      RECT 9.68 47.95 9.84 48.2 ;
      RECT 10.19 43.2 10.35 43.45 ;
      RECT 10.165 43.45 10.375 45.55 ;
      RECT 10.19 45.55 10.35 48.2 ;
      RECT 10.7 43.2 10.86 45.85 ;
      RECT 10.675 45.85 10.885 47.95 ;
      RECT 10.7 47.95 10.86 48.2 ;
      RECT 11.21 43.2 11.37 43.45 ;
      RECT 11.185 43.45 11.395 45.55 ;
      RECT 11.21 45.55 11.37 48.2 ;
      RECT 11.72 43.2 11.88 45.85 ;
      RECT 11.695 45.85 11.905 47.95 ;
      RECT 11.72 47.95 11.88 48.2 ;
      RECT 12.23 43.2 12.39 43.45 ;
      RECT 12.205 43.45 12.415 45.55 ;
      RECT 12.23 45.55 12.39 48.2 ;
      RECT 12.74 43.2 12.9 45.85 ;
      RECT 12.715 45.85 12.925 47.95 ;
      RECT 12.74 47.95 12.9 48.2 ;
      RECT 13.25 43.2 13.41 43.45 ;
      RECT 13.225 43.45 13.435 45.55 ;
      RECT 13.25 45.55 13.41 48.2 ;
      RECT 13.76 43.2 13.92 45.85 ;
      RECT 13.735 45.85 13.945 47.95 ;
      RECT 13.76 47.95 13.92 48.2 ;
      RECT 14.27 43.2 14.43 43.45 ;
      RECT 14.245 43.45 14.455 45.55 ;
      RECT 14.27 45.55 14.43 48.2 ;
      RECT 14.78 43.2 14.94 45.85 ;
      RECT 14.755 45.85 14.965 47.95 ;
      RECT 14.78 47.95 14.94 48.2 ;
      RECT 15.29 43.2 15.45 43.45 ;
      RECT 15.265 43.45 15.475 45.55 ;
      RECT 15.29 45.55 15.45 48.2 ;
      RECT 15.8 43.2 15.96 45.85 ;
      RECT 15.775 45.85 15.985 47.95 ;
      RECT 15.8 47.95 15.96 48.2 ;
      RECT 16.31 43.2 16.47 43.45 ;
      RECT 16.285 43.45 16.495 45.55 ;
      RECT 16.31 45.55 16.47 48.2 ;
      RECT 18.61 43.2 18.77 43.45 ;
      RECT 18.585 43.45 18.795 45.55 ;
      RECT 18.61 45.55 18.77 48.2 ;
      RECT 19.12 43.2 19.28 45.85 ;
      RECT 19.095 45.85 19.305 47.95 ;
      RECT 19.12 47.95 19.28 48.2 ;
      RECT 19.63 43.2 19.79 43.45 ;
      RECT 19.605 43.45 19.815 45.55 ;
      RECT 19.63 45.55 19.79 48.2 ;
      RECT 20.14 43.2 20.3 45.85 ;
      RECT 20.115 45.85 20.325 47.95 ;
      RECT 20.14 47.95 20.3 48.2 ;
      RECT 20.65 43.2 20.81 43.45 ;
      RECT 20.625 43.45 20.835 45.55 ;
      RECT 20.65 45.55 20.81 48.2 ;
      RECT 21.16 43.2 21.32 45.85 ;
      RECT 21.135 45.85 21.345 47.95 ;
      RECT 21.16 47.95 21.32 48.2 ;
      RECT 21.67 43.2 21.83 43.45 ;
      RECT 21.645 43.45 21.855 45.55 ;
      RECT 21.67 45.55 21.83 48.2 ;
      RECT 22.18 43.2 22.34 45.85 ;
      RECT 22.155 45.85 22.365 47.95 ;
      RECT 22.18 47.95 22.34 48.2 ;
      RECT 22.69 43.2 22.85 43.45 ;
      RECT 22.665 43.45 22.875 45.55 ;
      RECT 22.69 45.55 22.85 48.2 ;
      RECT 23.2 43.2 23.36 45.85 ;
      RECT 23.175 45.85 23.385 47.95 ;
      RECT 23.2 47.95 23.36 48.2 ;
      RECT 23.71 43.2 23.87 43.45 ;
      RECT 23.685 43.45 23.895 45.55 ;
      RECT 23.71 45.55 23.87 48.2 ;
      RECT 24.22 43.2 24.38 45.85 ;
      RECT 24.195 45.85 24.405 47.95 ;
      RECT 24.22 47.95 24.38 48.2 ;
      RECT 24.73 43.2 24.89 43.45 ;
      RECT 24.705 43.45 24.915 45.55 ;
      RECT 24.73 45.55 24.89 48.2 ;
      RECT 25.24 43.2 25.4 45.85 ;
      RECT 25.215 45.85 25.425 47.95 ;
      RECT 25.24 47.95 25.4 48.2 ;
      RECT 25.75 43.2 25.91 43.45 ;
      RECT 25.725 43.45 25.935 45.55 ;
      RECT 25.75 45.55 25.91 48.2 ;
      RECT 26.26 43.2 26.42 45.85 ;
      RECT 26.235 45.85 26.445 47.95 ;
      RECT 26.26 47.95 26.42 48.2 ;
      RECT 26.77 43.2 26.93 43.45 ;
      RECT 26.745 43.45 26.955 45.55 ;
      RECT 26.77 45.55 26.93 48.2 ;
      RECT 27.845 43.45 28.055 45.55 ;
      RECT 27.87 45.55 28.03 48.2 ;
      RECT 28.38 44.7 28.54 45.85 ;
      RECT 28.355 45.85 28.565 47.95 ;
      RECT 28.38 47.95 28.54 48.2 ;
      RECT 28.865 43.45 29.075 45.55 ;
      RECT 28.89 45.55 29.05 48.2 ;
      RECT 29.4 44.7 29.56 45.85 ;
      RECT 29.375 45.85 29.585 47.95 ;
      RECT 29.4 47.95 29.56 48.2 ;
      RECT 29.885 43.45 30.095 45.55 ;
      RECT 29.91 45.55 30.07 48.2 ;
      RECT 30.42 44.7 30.58 45.85 ;
      RECT 30.395 45.85 30.605 47.95 ;
      RECT 30.42 47.95 30.58 48.2 ;
      RECT 30.905 43.45 31.115 45.55 ;
      RECT 30.93 45.55 31.09 48.2 ;
      RECT 4.195 48.41 7.005 49.31 ;
      RECT 8.355 48.41 16.265 49.01 ;
      RECT 13.74 49.01 15.34 49.31 ;
      RECT 18.815 48.41 26.725 49.01 ;
      RECT 19.74 49.01 21.34 49.31 ;
      RECT 28.075 48.41 30.885 49.31 ;
      RECT 9.06 53.63 13.02 53.93 ;
      RECT 22.06 53.63 26.02 53.93 ;
      RECT 9.06 55.89 13.02 56.19 ;
      RECT 22.06 55.89 26.02 56.19 ;
      RECT 0 0 16.54 0.6 ;
      RECT 18.54 0 35.08 0.6 ;
      RECT 0 0.6 0.6 42.69 ;
      RECT 2.075 42.39 2.845 42.69 ;
      RECT 32.235 42.39 33.005 42.69 ;
      RECT 34.48 0.6 35.08 42.69 ;
      RECT 0 42.69 3.12 42.99 ;
      RECT 31.96 42.69 35.08 42.99 ;
      RECT 1.8 42.99 3.12 43.21 ;
      RECT 31.96 42.99 33.28 43.21 ;
      RECT 1.87 43.21 2.03 48.2 ;
      RECT 2.38 43.21 2.54 48.2 ;
      RECT 2.89 43.21 3.05 48.2 ;
      RECT 32.03 43.21 32.19 48.2 ;
      RECT 32.54 43.21 32.7 48.2 ;
      RECT 33.05 43.21 33.21 48.2 ;
      RECT 0 42.99 0.6 57.99 ;
      RECT 34.48 42.99 35.08 57.99 ;
      RECT 0 57.99 35.08 58.59 ;
    LAYER Metal2 ;
      RECT 0 31.85 16.54 36.45 ;
      RECT 18.54 31.85 35.08 36.45 ;
      RECT 5.68 36.75 16.54 41.35 ;
      RECT 18.54 36.75 29.4 41.35 ;
      RECT 3.92 43.45 16.54 45.55 ;
      RECT 18.54 43.45 31.16 45.55 ;
      RECT 3.92 45.85 16.54 47.95 ;
      RECT 18.54 45.85 31.16 47.95 ;
      RECT 4.195 48.41 7.005 49.31 ;
      RECT 13.74 48.41 15.34 49.31 ;
      RECT 19.74 48.41 21.34 49.31 ;
      RECT 28.075 48.41 30.885 49.31 ;
      RECT 9.14 53.63 12.94 53.93 ;
      RECT 22.14 53.63 25.94 53.93 ;
      RECT 9.06 55.89 13.02 56.19 ;
      RECT 22.06 55.89 26.02 56.19 ;
    LAYER Metal3 ;
      RECT 5.48 1 7.48 7.8 ;
      RECT 5.98 7.8 6.98 45.55 ;
      RECT 9.2 36.75 9.8 45.55 ;
      RECT 11.345 36.75 11.945 45.55 ;
      RECT 13.495 36.75 14.095 45.55 ;
      RECT 15.64 36.75 16.24 45.55 ;
      RECT 18.84 36.75 19.44 45.55 ;
      RECT 20.985 36.75 21.585 45.55 ;
      RECT 23.135 36.75 23.735 45.55 ;
      RECT 25.28 36.75 25.88 45.55 ;
      RECT 27.6 1 29.6 7.8 ;
      RECT 28.1 7.8 29.1 45.55 ;
      RECT 4.195 48.41 7.005 49.31 ;
      RECT 28.075 48.41 30.885 49.31 ;
      RECT 19.74 48.41 21.34 51.36 ;
      RECT 13.74 48.41 15.34 52.96 ;
      RECT 10.64 45.85 11.44 50.46 ;
      RECT 10.24 50.46 11.84 51.36 ;
      RECT 10.64 51.36 11.44 53.63 ;
      RECT 9.14 53.63 12.94 53.93 ;
      RECT 23.64 45.85 24.44 52.06 ;
      RECT 23.24 52.06 24.84 52.96 ;
      RECT 23.64 52.96 24.44 53.63 ;
      RECT 22.14 53.63 25.94 53.93 ;
    LAYER Metal4 ;
      RECT 5.98 7.8 6.98 8.8 ;
      RECT 28.1 7.8 29.1 8.8 ;
      RECT 5.98 22 6.98 23 ;
      RECT 28.1 22 29.1 23 ;
      RECT 4.195 48.41 7.005 49.31 ;
      RECT 28.075 48.41 30.885 49.31 ;
      RECT 10.24 50.46 13.74 51.36 ;
      RECT 21.34 52.06 24.84 52.96 ;
    LAYER Metal5 ;
      RECT 27.5 7.2 29.7 9.4 ;
      RECT 10.84 1.6 24.24 7.8 ;
      RECT 5.98 7.8 24.24 8.8 ;
      RECT 10.84 8.8 24.24 15 ;
      RECT 5.38 21.4 7.58 23.6 ;
      RECT 10.84 15.8 24.24 22 ;
      RECT 10.84 22 29.1 23 ;
      RECT 10.84 23 24.24 29.2 ;
    LAYER TopMetal1 ;
      RECT 11.87 2.63 23.21 7.2 ;
      RECT 11.87 7.2 29.7 9.4 ;
      RECT 11.87 9.4 23.21 13.97 ;
      RECT 11.87 16.83 23.21 21.4 ;
      RECT 5.38 21.4 23.21 23.6 ;
      RECT 11.87 23.6 23.21 28.17 ;
  END
END rxo_core

END LIBRARY
