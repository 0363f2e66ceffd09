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
  SIZE 35.08 BY 61.62 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 59.22 35.08 60.02 ;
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
        RECT 13.74 53.46 21.34 54.36 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.74 55.06 21.34 55.96 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 51.41 7.005 52.31 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 28.075 51.41 30.885 52.31 ;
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
        RECT 0 33.79 35.08 34.39 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 9.66 33.79 25.42 34.39 ;
      RECT 9.27 34.6 9.43 34.85 ;
      RECT 9.245 34.85 9.455 39.45 ;
      RECT 9.27 39.45 9.43 44.6 ;
      RECT 10.15 34.6 10.31 39.75 ;
      RECT 10.125 39.75 10.335 44.35 ;
      RECT 10.15 44.35 10.31 44.6 ;
      RECT 11.03 34.6 11.19 34.85 ;
      RECT 11.005 34.85 11.215 39.45 ;
      RECT 11.03 39.45 11.19 44.6 ;
      RECT 11.91 34.6 12.07 39.75 ;
      RECT 11.885 39.75 12.095 44.35 ;
      RECT 11.91 44.35 12.07 44.6 ;
      RECT 12.79 34.6 12.95 34.85 ;
      RECT 12.765 34.85 12.975 39.45 ;
      RECT 12.79 39.45 12.95 44.6 ;
      RECT 13.67 34.6 13.83 39.75 ;
      RECT 13.645 39.75 13.855 44.35 ;
      RECT 13.67 44.35 13.83 44.6 ;
      RECT 14.55 34.6 14.71 34.85 ;
      RECT 14.525 34.85 14.735 39.45 ;
      RECT 14.55 39.45 14.71 44.6 ;
      RECT 15.43 34.6 15.59 39.75 ;
      RECT 15.405 39.75 15.615 44.35 ;
      RECT 15.43 44.35 15.59 44.6 ;
      RECT 16.31 34.6 16.47 34.85 ;
      RECT 16.285 34.85 16.495 39.45 ;
      RECT 16.31 39.45 16.47 44.6 ;
      RECT 18.61 34.6 18.77 34.85 ;
      RECT 18.585 34.85 18.795 39.45 ;
      RECT 18.61 39.45 18.77 44.6 ;
      RECT 19.49 34.6 19.65 39.75 ;
      RECT 19.465 39.75 19.675 44.35 ;
      RECT 19.49 44.35 19.65 44.6 ;
      RECT 20.37 34.6 20.53 34.85 ;
      RECT 20.345 34.85 20.555 39.45 ;
      RECT 20.37 39.45 20.53 44.6 ;
      RECT 21.25 34.6 21.41 39.75 ;
      RECT 21.225 39.75 21.435 44.35 ;
      RECT 21.25 44.35 21.41 44.6 ;
      RECT 22.13 34.6 22.29 34.85 ;
      RECT 22.105 34.85 22.315 39.45 ;
      RECT 22.13 39.45 22.29 44.6 ;
      RECT 23.01 34.6 23.17 39.75 ;
      RECT 22.985 39.75 23.195 44.35 ;
      RECT 23.01 44.35 23.17 44.6 ;
      RECT 23.89 34.6 24.05 34.85 ;
      RECT 23.865 34.85 24.075 39.45 ;
      RECT 23.89 39.45 24.05 44.6 ;
      RECT 24.77 34.6 24.93 39.75 ;
      RECT 24.745 39.75 24.955 44.35 ;
      RECT 24.77 44.35 24.93 44.6 ;
      RECT 25.65 34.6 25.81 34.85 ;
      RECT 25.625 34.85 25.835 39.45 ;
      RECT 25.65 39.45 25.81 44.6 ;
      RECT 3.965 46.45 4.175 48.55 ;
      RECT 3.99 48.55 4.15 51.2 ;
      RECT 4.5 47.45 4.66 48.85 ;
      RECT 4.475 48.85 4.685 50.95 ;
      RECT 4.5 50.95 4.66 51.2 ;
      RECT 4.985 46.45 5.195 48.55 ;
      RECT 5.01 48.55 5.17 51.2 ;
      RECT 5.52 47.45 5.68 48.85 ;
      RECT 5.495 48.85 5.705 50.95 ;
      RECT 5.52 50.95 5.68 51.2 ;
      RECT 6.005 46.45 6.215 48.55 ;
      RECT 6.03 48.55 6.19 51.2 ;
      RECT 6.54 47.45 6.7 48.85 ;
      RECT 6.515 48.85 6.725 50.95 ;
      RECT 6.54 50.95 6.7 51.2 ;
      RECT 7.025 46.45 7.235 48.55 ;
      RECT 7.05 48.55 7.21 51.2 ;
      RECT 8.15 46.2 8.31 46.45 ;
      RECT 8.125 46.45 8.335 48.55 ;
      RECT 8.15 48.55 8.31 51.2 ;
      RECT 8.66 46.2 8.82 48.85 ;
      RECT 8.635 48.85 8.845 50.95 ;
      RECT 8.66 50.95 8.82 51.2 ;
      RECT 9.17 46.2 9.33 46.45 ;
      RECT 9.145 46.45 9.355 48.55 ;
      RECT 9.17 48.55 9.33 51.2 ;
      RECT 9.68 46.2 9.84 48.85 ;
      RECT 9.655 48.85 9.865 50.95 ;
      RECT 9.68 50.95 9.84 51.2 ;
      RECT 10.19 46.2 10.35 46.45 ;
      RECT 10.165 46.45 10.375 48.55 ;
      RECT 10.19 48.55 10.35 51.2 ;
      RECT 10.7 46.2 10.86 48.85 ;
      RECT 10.675 48.85 10.885 50.95 ;
      RECT 10.7 50.95 10.86 51.2 ;
      RECT 11.21 46.2 11.37 46.45 ;
      RECT 11.185 46.45 11.395 48.55 ;
      RECT 11.21 48.55 11.37 51.2 ;
      RECT 11.72 46.2 11.88 48.85 ;
      RECT 11.695 48.85 11.905 50.95 ;
      RECT 11.72 50.95 11.88 51.2 ;
      RECT 12.23 46.2 12.39 46.45 ;
      RECT 12.205 46.45 12.415 48.55 ;
      RECT 12.23 48.55 12.39 51.2 ;
      RECT 12.74 46.2 12.9 48.85 ;
      RECT 12.715 48.85 12.925 50.95 ;
      RECT 12.74 50.95 12.9 51.2 ;
      RECT 13.25 46.2 13.41 46.45 ;
      RECT 13.225 46.45 13.435 48.55 ;
      RECT 13.25 48.55 13.41 51.2 ;
      RECT 13.76 46.2 13.92 48.85 ;
      RECT 13.735 48.85 13.945 50.95 ;
      RECT 13.76 50.95 13.92 51.2 ;
      RECT 14.27 46.2 14.43 46.45 ;
      RECT 14.245 46.45 14.455 48.55 ;
      RECT 14.27 48.55 14.43 51.2 ;
      RECT 14.78 46.2 14.94 48.85 ;
      RECT 14.755 48.85 14.965 50.95 ;
      RECT 14.78 50.95 14.94 51.2 ;
      RECT 15.29 46.2 15.45 46.45 ;
      RECT 15.265 46.45 15.475 48.55 ;
      RECT 15.29 48.55 15.45 51.2 ;
      RECT 15.8 46.2 15.96 48.85 ;
      RECT 15.775 48.85 15.985 50.95 ;
      RECT 15.8 50.95 15.96 51.2 ;
      RECT 16.31 46.2 16.47 46.45 ;
      RECT 16.285 46.45 16.495 48.55 ;
      RECT 16.31 48.55 16.47 51.2 ;
      RECT 18.61 46.2 18.77 46.45 ;
      RECT 18.585 46.45 18.795 48.55 ;
      RECT 18.61 48.55 18.77 51.2 ;
      RECT 19.12 46.2 19.28 48.85 ;
      RECT 19.095 48.85 19.305 50.95 ;
      RECT 19.12 50.95 19.28 51.2 ;
      RECT 19.63 46.2 19.79 46.45 ;
      RECT 19.605 46.45 19.815 48.55 ;
      RECT 19.63 48.55 19.79 51.2 ;
      RECT 20.14 46.2 20.3 48.85 ;
      RECT 20.115 48.85 20.325 50.95 ;
      RECT 20.14 50.95 20.3 51.2 ;
      RECT 20.65 46.2 20.81 46.45 ;
      RECT 20.625 46.45 20.835 48.55 ;
      RECT 20.65 48.55 20.81 51.2 ;
      RECT 21.16 46.2 21.32 48.85 ;
      RECT 21.135 48.85 21.345 50.95 ;
      RECT 21.16 50.95 21.32 51.2 ;
      RECT 21.67 46.2 21.83 46.45 ;
      RECT 21.645 46.45 21.855 48.55 ;
      RECT 21.67 48.55 21.83 51.2 ;
      RECT 22.18 46.2 22.34 48.85 ;
      RECT 22.155 48.85 22.365 50.95 ;
      RECT 22.18 50.95 22.34 51.2 ;
      RECT 22.69 46.2 22.85 46.45 ;
      RECT 22.665 46.45 22.875 48.55 ;
      RECT 22.69 48.55 22.85 51.2 ;
      RECT 23.2 46.2 23.36 48.85 ;
      RECT 23.175 48.85 23.385 50.95 ;
      RECT 23.2 50.95 23.36 51.2 ;
      RECT 23.71 46.2 23.87 46.45 ;
      RECT 23.685 46.45 23.895 48.55 ;
      RECT 23.71 48.55 23.87 51.2 ;
      RECT 24.22 46.2 24.38 48.85 ;
      RECT 24.195 48.85 24.405 50.95 ;
      RECT 24.22 50.95 24.38 51.2 ;
      RECT 24.73 46.2 24.89 46.45 ;
      RECT 24.705 46.45 24.915 48.55 ;
      RECT 24.73 48.55 24.89 51.2 ;
      RECT 25.24 46.2 25.4 48.85 ;
      RECT 25.215 48.85 25.425 50.95 ;
      RECT 25.24 50.95 25.4 51.2 ;
      RECT 25.75 46.2 25.91 46.45 ;
      RECT 25.725 46.45 25.935 48.55 ;
      RECT 25.75 48.55 25.91 51.2 ;
      RECT 26.26 46.2 26.42 48.85 ;
      RECT 26.235 48.85 26.445 50.95 ;
      RECT 26.26 50.95 26.42 51.2 ;
      RECT 26.77 46.2 26.93 46.45 ;
      RECT 26.745 46.45 26.955 48.55 ;
      RECT 26.77 48.55 26.93 51.2 ;
      RECT 27.845 46.45 28.055 48.55 ;
      RECT 27.87 48.55 28.03 51.2 ;
      RECT 28.38 47.45 28.54 48.85 ;
      RECT 28.355 48.85 28.565 50.95 ;
      RECT 28.38 50.95 28.54 51.2 ;
      RECT 28.865 46.45 29.075 48.55 ;
      RECT 28.89 48.55 29.05 51.2 ;
      RECT 29.4 47.45 29.56 48.85 ;
      RECT 29.375 48.85 29.585 50.95 ;
      RECT 29.4 50.95 29.56 51.2 ;
      RECT 29.885 46.45 30.095 48.55 ;
      RECT 29.91 48.55 30.07 51.2 ;
      RECT 30.42 47.45 30.58 48.85 ;
      RECT 30.395 48.85 30.605 50.95 ;
      RECT 30.42 50.95 30.58 51.2 ;
      RECT 30.905 46.45 31.115 48.55 ;
      RECT 30.93 48.55 31.09 51.2 ;
      RECT 4.195 51.41 7.005 52.31 ;
      RECT 8.355 51.41 16.265 52.01 ;
      RECT 13.74 52.01 15.34 52.31 ;
      RECT 18.815 51.41 26.725 52.01 ;
      RECT 19.74 52.01 21.34 52.31 ;
      RECT 28.075 51.41 30.885 52.31 ;
      RECT 9.06 56.63 13.02 56.93 ;
      RECT 22.06 56.63 26.02 56.93 ;
      RECT 9.06 58.92 13.02 59.22 ;
      RECT 22.06 58.92 26.02 59.22 ;
      RECT 0 0 16.54 0.6 ;
      RECT 18.54 0 35.08 0.6 ;
      RECT 0 0.6 0.6 45.69 ;
      RECT 2.075 45.39 2.845 45.69 ;
      RECT 32.235 45.39 33.005 45.69 ;
      RECT 34.48 0.6 35.08 45.69 ;
      RECT 0 45.69 3.12 45.99 ;
      RECT 31.96 45.69 35.08 45.99 ;
      RECT 1.8 45.99 3.12 46.21 ;
      RECT 31.96 45.99 33.28 46.21 ;
      RECT 1.87 46.21 2.03 51.2 ;
      RECT 2.38 46.21 2.54 51.2 ;
      RECT 2.89 46.21 3.05 51.2 ;
      RECT 32.03 46.21 32.19 51.2 ;
      RECT 32.54 46.21 32.7 51.2 ;
      RECT 33.05 46.21 33.21 51.2 ;
      RECT 0 45.99 0.6 61.02 ;
      RECT 34.48 45.99 35.08 61.02 ;
      RECT 0 61.02 35.08 61.62 ;
    LAYER Metal2 ;
      RECT 0 34.85 16.54 39.45 ;
      RECT 18.54 34.85 35.08 39.45 ;
      RECT 5.68 39.75 16.54 44.35 ;
      RECT 18.54 39.75 29.4 44.35 ;
      RECT 3.92 46.45 16.54 48.55 ;
      RECT 18.54 46.45 31.16 48.55 ;
      RECT 3.92 48.85 16.54 50.95 ;
      RECT 18.54 48.85 31.16 50.95 ;
      RECT 4.195 51.41 7.005 52.31 ;
      RECT 13.74 51.41 15.34 52.31 ;
      RECT 19.74 51.41 21.34 52.31 ;
      RECT 28.075 51.41 30.885 52.31 ;
      RECT 9.14 56.63 12.94 56.93 ;
      RECT 22.14 56.63 25.94 56.93 ;
      RECT 9.06 58.92 13.02 59.22 ;
      RECT 22.06 58.92 26.02 59.22 ;
    LAYER Metal3 ;
      RECT 5.48 1 7.48 8.55 ;
      RECT 5.98 8.55 6.98 48.55 ;
      RECT 9.2 39.75 9.8 48.55 ;
      RECT 11.345 39.75 11.945 48.55 ;
      RECT 13.495 39.75 14.095 48.55 ;
      RECT 15.64 39.75 16.24 48.55 ;
      RECT 18.84 39.75 19.44 48.55 ;
      RECT 20.985 39.75 21.585 48.55 ;
      RECT 23.135 39.75 23.735 48.55 ;
      RECT 25.28 39.75 25.88 48.55 ;
      RECT 27.6 1 29.6 8.55 ;
      RECT 28.1 8.55 29.1 48.55 ;
      RECT 4.195 51.41 7.005 52.31 ;
      RECT 28.075 51.41 30.885 52.31 ;
      RECT 19.74 51.41 21.34 54.36 ;
      RECT 13.74 51.41 15.34 55.96 ;
      RECT 10.64 48.85 11.44 53.46 ;
      RECT 10.24 53.46 11.84 54.36 ;
      RECT 10.64 54.36 11.44 56.63 ;
      RECT 9.14 56.63 12.94 56.93 ;
      RECT 23.64 48.85 24.44 55.06 ;
      RECT 23.24 55.06 24.84 55.96 ;
      RECT 23.64 55.96 24.44 56.63 ;
      RECT 22.14 56.63 25.94 56.93 ;
    LAYER Metal4 ;
      RECT 5.98 8.55 6.98 9.55 ;
      RECT 28.1 8.55 29.1 9.55 ;
      RECT 5.98 24.25 6.98 25.25 ;
      RECT 28.1 24.25 29.1 25.25 ;
      RECT 4.195 51.41 7.005 52.31 ;
      RECT 28.075 51.41 30.885 52.31 ;
      RECT 10.24 53.46 13.74 54.36 ;
      RECT 21.34 55.06 24.84 55.96 ;
    LAYER Metal5 ;
      RECT 27.5 7.95 29.7 10.15 ;
      RECT 10.09 1.6 24.99 8.55 ;
      RECT 5.98 8.55 24.99 9.55 ;
      RECT 10.09 9.55 24.99 16.5 ;
      RECT 5.38 23.65 7.58 25.85 ;
      RECT 10.09 17.3 24.99 24.25 ;
      RECT 10.09 24.25 29.1 25.25 ;
      RECT 10.09 25.25 24.99 32.2 ;
    LAYER TopMetal1 ;
      RECT 11.24 2.75 23.84 7.95 ;
      RECT 11.24 7.95 29.7 10.15 ;
      RECT 11.24 10.15 23.84 15.35 ;
      RECT 11.24 18.45 23.84 23.65 ;
      RECT 5.38 23.65 23.84 25.85 ;
      RECT 11.24 25.85 23.84 31.05 ;
  END
END rxo_core

END LIBRARY
