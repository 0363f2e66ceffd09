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
  SIZE 35.08 BY 60.82 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 58.42 35.08 59.22 ;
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
        RECT 13.74 52.66 21.34 53.56 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.74 54.26 21.34 55.16 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 50.61 7.005 51.51 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 28.075 50.61 30.885 51.51 ;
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
        RECT 0 32.99 35.08 33.59 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 9.66 32.99 25.42 33.59 ;
      RECT 9.27 33.8 9.43 34.05 ;
      RECT 9.245 34.05 9.455 38.65 ;
      RECT 9.27 38.65 9.43 43.8 ;
      RECT 10.15 33.8 10.31 38.95 ;
      RECT 10.125 38.95 10.335 43.55 ;
      RECT 10.15 43.55 10.31 43.8 ;
      RECT 11.03 33.8 11.19 34.05 ;
      RECT 11.005 34.05 11.215 38.65 ;
      RECT 11.03 38.65 11.19 43.8 ;
      RECT 11.91 33.8 12.07 38.95 ;
      RECT 11.885 38.95 12.095 43.55 ;
      RECT 11.91 43.55 12.07 43.8 ;
      RECT 12.79 33.8 12.95 34.05 ;
      RECT 12.765 34.05 12.975 38.65 ;
      RECT 12.79 38.65 12.95 43.8 ;
      RECT 13.67 33.8 13.83 38.95 ;
      RECT 13.645 38.95 13.855 43.55 ;
      RECT 13.67 43.55 13.83 43.8 ;
      RECT 14.55 33.8 14.71 34.05 ;
      RECT 14.525 34.05 14.735 38.65 ;
      RECT 14.55 38.65 14.71 43.8 ;
      RECT 15.43 33.8 15.59 38.95 ;
      RECT 15.405 38.95 15.615 43.55 ;
      RECT 15.43 43.55 15.59 43.8 ;
      RECT 16.31 33.8 16.47 34.05 ;
      RECT 16.285 34.05 16.495 38.65 ;
      RECT 16.31 38.65 16.47 43.8 ;
      RECT 18.61 33.8 18.77 34.05 ;
      RECT 18.585 34.05 18.795 38.65 ;
      RECT 18.61 38.65 18.77 43.8 ;
      RECT 19.49 33.8 19.65 38.95 ;
      RECT 19.465 38.95 19.675 43.55 ;
      RECT 19.49 43.55 19.65 43.8 ;
      RECT 20.37 33.8 20.53 34.05 ;
      RECT 20.345 34.05 20.555 38.65 ;
      RECT 20.37 38.65 20.53 43.8 ;
      RECT 21.25 33.8 21.41 38.95 ;
      RECT 21.225 38.95 21.435 43.55 ;
      RECT 21.25 43.55 21.41 43.8 ;
      RECT 22.13 33.8 22.29 34.05 ;
      RECT 22.105 34.05 22.315 38.65 ;
      RECT 22.13 38.65 22.29 43.8 ;
      RECT 23.01 33.8 23.17 38.95 ;
      RECT 22.985 38.95 23.195 43.55 ;
      RECT 23.01 43.55 23.17 43.8 ;
      RECT 23.89 33.8 24.05 34.05 ;
      RECT 23.865 34.05 24.075 38.65 ;
      RECT 23.89 38.65 24.05 43.8 ;
      RECT 24.77 33.8 24.93 38.95 ;
      RECT 24.745 38.95 24.955 43.55 ;
      RECT 24.77 43.55 24.93 43.8 ;
      RECT 25.65 33.8 25.81 34.05 ;
      RECT 25.625 34.05 25.835 38.65 ;
      RECT 25.65 38.65 25.81 43.8 ;
      RECT 3.965 45.65 4.175 47.75 ;
      RECT 3.99 47.75 4.15 50.4 ;
      RECT 4.5 46.65 4.66 48.05 ;
      RECT 4.475 48.05 4.685 50.15 ;
      RECT 4.5 50.15 4.66 50.4 ;
      RECT 4.985 45.65 5.195 47.75 ;
      RECT 5.01 47.75 5.17 50.4 ;
      RECT 5.52 46.65 5.68 48.05 ;
      RECT 5.495 48.05 5.705 50.15 ;
      RECT 5.52 50.15 5.68 50.4 ;
      RECT 6.005 45.65 6.215 47.75 ;
      RECT 6.03 47.75 6.19 50.4 ;
      RECT 6.54 46.65 6.7 48.05 ;
      RECT 6.515 48.05 6.725 50.15 ;
      RECT 6.54 50.15 6.7 50.4 ;
      RECT 7.025 45.65 7.235 47.75 ;
      RECT 7.05 47.75 7.21 50.4 ;
      RECT 8.15 45.4 8.31 45.65 ;
      RECT 8.125 45.65 8.335 47.75 ;
      RECT 8.15 47.75 8.31 50.4 ;
      RECT 8.66 45.4 8.82 48.05 ;
      RECT 8.635 48.05 8.845 50.15 ;
      RECT 8.66 50.15 8.82 50.4 ;
      RECT 9.17 45.4 9.33 45.65 ;
      RECT 9.145 45.65 9.355 47.75 ;
      RECT 9.17 47.75 9.33 50.4 ;
      RECT 9.68 45.4 9.84 48.05 ;
      RECT 9.655 48.05 9.865 50.15 ;
      RECT 9.68 50.15 9.84 50.4 ;
      RECT 10.19 45.4 10.35 45.65 ;
      RECT 10.165 45.65 10.375 47.75 ;
      RECT 10.19 47.75 10.35 50.4 ;
      RECT 10.7 45.4 10.86 48.05 ;
      RECT 10.675 48.05 10.885 50.15 ;
      RECT 10.7 50.15 10.86 50.4 ;
      RECT 11.21 45.4 11.37 45.65 ;
      RECT 11.185 45.65 11.395 47.75 ;
      RECT 11.21 47.75 11.37 50.4 ;
      RECT 11.72 45.4 11.88 48.05 ;
      RECT 11.695 48.05 11.905 50.15 ;
      RECT 11.72 50.15 11.88 50.4 ;
      RECT 12.23 45.4 12.39 45.65 ;
      RECT 12.205 45.65 12.415 47.75 ;
      RECT 12.23 47.75 12.39 50.4 ;
      RECT 12.74 45.4 12.9 48.05 ;
      RECT 12.715 48.05 12.925 50.15 ;
      RECT 12.74 50.15 12.9 50.4 ;
      RECT 13.25 45.4 13.41 45.65 ;
      RECT 13.225 45.65 13.435 47.75 ;
      RECT 13.25 47.75 13.41 50.4 ;
      RECT 13.76 45.4 13.92 48.05 ;
      RECT 13.735 48.05 13.945 50.15 ;
      RECT 13.76 50.15 13.92 50.4 ;
      RECT 14.27 45.4 14.43 45.65 ;
      RECT 14.245 45.65 14.455 47.75 ;
      RECT 14.27 47.75 14.43 50.4 ;
      RECT 14.78 45.4 14.94 48.05 ;
      RECT 14.755 48.05 14.965 50.15 ;
      RECT 14.78 50.15 14.94 50.4 ;
      RECT 15.29 45.4 15.45 45.65 ;
      RECT 15.265 45.65 15.475 47.75 ;
      RECT 15.29 47.75 15.45 50.4 ;
      RECT 15.8 45.4 15.96 48.05 ;
      RECT 15.775 48.05 15.985 50.15 ;
      RECT 15.8 50.15 15.96 50.4 ;
      RECT 16.31 45.4 16.47 45.65 ;
      RECT 16.285 45.65 16.495 47.75 ;
      RECT 16.31 47.75 16.47 50.4 ;
      RECT 18.61 45.4 18.77 45.65 ;
      RECT 18.585 45.65 18.795 47.75 ;
      RECT 18.61 47.75 18.77 50.4 ;
      RECT 19.12 45.4 19.28 48.05 ;
      RECT 19.095 48.05 19.305 50.15 ;
      RECT 19.12 50.15 19.28 50.4 ;
      RECT 19.63 45.4 19.79 45.65 ;
      RECT 19.605 45.65 19.815 47.75 ;
      RECT 19.63 47.75 19.79 50.4 ;
      RECT 20.14 45.4 20.3 48.05 ;
      RECT 20.115 48.05 20.325 50.15 ;
      RECT 20.14 50.15 20.3 50.4 ;
      RECT 20.65 45.4 20.81 45.65 ;
      RECT 20.625 45.65 20.835 47.75 ;
      RECT 20.65 47.75 20.81 50.4 ;
      RECT 21.16 45.4 21.32 48.05 ;
      RECT 21.135 48.05 21.345 50.15 ;
      RECT 21.16 50.15 21.32 50.4 ;
      RECT 21.67 45.4 21.83 45.65 ;
      RECT 21.645 45.65 21.855 47.75 ;
      RECT 21.67 47.75 21.83 50.4 ;
      RECT 22.18 45.4 22.34 48.05 ;
      RECT 22.155 48.05 22.365 50.15 ;
      RECT 22.18 50.15 22.34 50.4 ;
      RECT 22.69 45.4 22.85 45.65 ;
      RECT 22.665 45.65 22.875 47.75 ;
      RECT 22.69 47.75 22.85 50.4 ;
      RECT 23.2 45.4 23.36 48.05 ;
      RECT 23.175 48.05 23.385 50.15 ;
      RECT 23.2 50.15 23.36 50.4 ;
      RECT 23.71 45.4 23.87 45.65 ;
      RECT 23.685 45.65 23.895 47.75 ;
      RECT 23.71 47.75 23.87 50.4 ;
      RECT 24.22 45.4 24.38 48.05 ;
      RECT 24.195 48.05 24.405 50.15 ;
      RECT 24.22 50.15 24.38 50.4 ;
      RECT 24.73 45.4 24.89 45.65 ;
      RECT 24.705 45.65 24.915 47.75 ;
      RECT 24.73 47.75 24.89 50.4 ;
      RECT 25.24 45.4 25.4 48.05 ;
      RECT 25.215 48.05 25.425 50.15 ;
      RECT 25.24 50.15 25.4 50.4 ;
      RECT 25.75 45.4 25.91 45.65 ;
      RECT 25.725 45.65 25.935 47.75 ;
      RECT 25.75 47.75 25.91 50.4 ;
      RECT 26.26 45.4 26.42 48.05 ;
      RECT 26.235 48.05 26.445 50.15 ;
      RECT 26.26 50.15 26.42 50.4 ;
      RECT 26.77 45.4 26.93 45.65 ;
      RECT 26.745 45.65 26.955 47.75 ;
      RECT 26.77 47.75 26.93 50.4 ;
      RECT 27.845 45.65 28.055 47.75 ;
      RECT 27.87 47.75 28.03 50.4 ;
      RECT 28.38 46.65 28.54 48.05 ;
      RECT 28.355 48.05 28.565 50.15 ;
      RECT 28.38 50.15 28.54 50.4 ;
      RECT 28.865 45.65 29.075 47.75 ;
      RECT 28.89 47.75 29.05 50.4 ;
      RECT 29.4 46.65 29.56 48.05 ;
      RECT 29.375 48.05 29.585 50.15 ;
      RECT 29.4 50.15 29.56 50.4 ;
      RECT 29.885 45.65 30.095 47.75 ;
      RECT 29.91 47.75 30.07 50.4 ;
      RECT 30.42 46.65 30.58 48.05 ;
      RECT 30.395 48.05 30.605 50.15 ;
      RECT 30.42 50.15 30.58 50.4 ;
      RECT 30.905 45.65 31.115 47.75 ;
      RECT 30.93 47.75 31.09 50.4 ;
      RECT 4.195 50.61 7.005 51.51 ;
      RECT 8.355 50.61 16.265 51.21 ;
      RECT 13.74 51.21 15.34 51.51 ;
      RECT 18.815 50.61 26.725 51.21 ;
      RECT 19.74 51.21 21.34 51.51 ;
      RECT 28.075 50.61 30.885 51.51 ;
      RECT 9.06 55.83 13.02 56.13 ;
      RECT 22.06 55.83 26.02 56.13 ;
      RECT 9.06 58.12 13.02 58.42 ;
      RECT 22.06 58.12 26.02 58.42 ;
      RECT 0 0 16.54 0.6 ;
      RECT 18.54 0 35.08 0.6 ;
      RECT 0 0.6 0.6 44.89 ;
      RECT 2.075 44.59 2.845 44.89 ;
      RECT 32.235 44.59 33.005 44.89 ;
      RECT 34.48 0.6 35.08 44.89 ;
      RECT 0 44.89 3.12 45.19 ;
      RECT 31.96 44.89 35.08 45.19 ;
      RECT 1.8 45.19 3.12 45.41 ;
      RECT 31.96 45.19 33.28 45.41 ;
      RECT 1.87 45.41 2.03 50.4 ;
      RECT 2.38 45.41 2.54 50.4 ;
      RECT 2.89 45.41 3.05 50.4 ;
      RECT 32.03 45.41 32.19 50.4 ;
      RECT 32.54 45.41 32.7 50.4 ;
      RECT 33.05 45.41 33.21 50.4 ;
      RECT 0 45.19 0.6 60.22 ;
      RECT 34.48 45.19 35.08 60.22 ;
      RECT 0 60.22 35.08 60.82 ;
    LAYER Metal2 ;
      RECT 0 34.05 16.54 38.65 ;
      RECT 18.54 34.05 35.08 38.65 ;
      RECT 5.68 38.95 16.54 43.55 ;
      RECT 18.54 38.95 29.4 43.55 ;
      RECT 3.92 45.65 16.54 47.75 ;
      RECT 18.54 45.65 31.16 47.75 ;
      RECT 3.92 48.05 16.54 50.15 ;
      RECT 18.54 48.05 31.16 50.15 ;
      RECT 4.195 50.61 7.005 51.51 ;
      RECT 13.74 50.61 15.34 51.51 ;
      RECT 19.74 50.61 21.34 51.51 ;
      RECT 28.075 50.61 30.885 51.51 ;
      RECT 9.14 55.83 12.94 56.13 ;
      RECT 22.14 55.83 25.94 56.13 ;
      RECT 9.06 58.12 13.02 58.42 ;
      RECT 22.06 58.12 26.02 58.42 ;
    LAYER Metal3 ;
      RECT 5.48 1 7.48 8.35 ;
      RECT 5.98 8.35 6.98 47.75 ;
      RECT 9.2 38.95 9.8 47.75 ;
      RECT 11.345 38.95 11.945 47.75 ;
      RECT 13.495 38.95 14.095 47.75 ;
      RECT 15.64 38.95 16.24 47.75 ;
      RECT 18.84 38.95 19.44 47.75 ;
      RECT 20.985 38.95 21.585 47.75 ;
      RECT 23.135 38.95 23.735 47.75 ;
      RECT 25.28 38.95 25.88 47.75 ;
      RECT 27.6 1 29.6 8.35 ;
      RECT 28.1 8.35 29.1 47.75 ;
      RECT 4.195 50.61 7.005 51.51 ;
      RECT 28.075 50.61 30.885 51.51 ;
      RECT 19.74 50.61 21.34 53.56 ;
      RECT 13.74 50.61 15.34 55.16 ;
      RECT 10.64 48.05 11.44 52.66 ;
      RECT 10.24 52.66 11.84 53.56 ;
      RECT 10.64 53.56 11.44 55.83 ;
      RECT 9.14 55.83 12.94 56.13 ;
      RECT 23.64 48.05 24.44 54.26 ;
      RECT 23.24 54.26 24.84 55.16 ;
      RECT 23.64 55.16 24.44 55.83 ;
      RECT 22.14 55.83 25.94 56.13 ;
    LAYER Metal4 ;
      RECT 5.98 8.35 6.98 9.35 ;
      RECT 28.1 8.35 29.1 9.35 ;
      RECT 5.98 23.65 6.98 24.65 ;
      RECT 28.1 23.65 29.1 24.65 ;
      RECT 4.195 50.61 7.005 51.51 ;
      RECT 28.075 50.61 30.885 51.51 ;
      RECT 10.24 52.66 13.74 53.56 ;
      RECT 21.34 54.26 24.84 55.16 ;
    LAYER Metal5 ;
      RECT 27.5 7.75 29.7 9.95 ;
      RECT 10.29 1.6 24.79 8.35 ;
      RECT 5.98 8.35 24.79 9.35 ;
      RECT 10.29 9.35 24.79 16.1 ;
      RECT 5.38 23.05 7.58 25.25 ;
      RECT 10.29 16.9 24.79 23.65 ;
      RECT 10.29 23.65 29.1 24.65 ;
      RECT 10.29 24.65 24.79 31.4 ;
    LAYER TopMetal1 ;
      RECT 11.24 2.55 23.84 7.75 ;
      RECT 11.24 7.75 29.7 9.95 ;
      RECT 11.24 9.95 23.84 15.15 ;
      RECT 11.24 17.85 23.84 23.05 ;
      RECT 5.38 23.05 23.84 25.25 ;
      RECT 11.24 25.25 23.84 30.45 ;
  END
END rxo_core

END LIBRARY
