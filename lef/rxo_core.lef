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
  SIZE 35.08 BY 59.62 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 57.22 35.08 58.02 ;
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
        RECT 13.74 51.46 21.34 52.36 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.74 53.06 21.34 53.96 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 49.41 7.005 50.31 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 28.075 49.41 30.885 50.31 ;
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
        RECT 0 31.79 35.08 32.39 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 9.66 31.79 25.42 32.39 ;
      RECT 9.27 32.6 9.43 32.85 ;
      RECT 9.245 32.85 9.455 37.45 ;
      RECT 9.27 37.45 9.43 42.6 ;
      RECT 10.15 32.6 10.31 37.75 ;
      RECT 10.125 37.75 10.335 42.35 ;
      RECT 10.15 42.35 10.31 42.6 ;
      RECT 11.03 32.6 11.19 32.85 ;
      RECT 11.005 32.85 11.215 37.45 ;
      RECT 11.03 37.45 11.19 42.6 ;
      RECT 11.91 32.6 12.07 37.75 ;
      RECT 11.885 37.75 12.095 42.35 ;
      RECT 11.91 42.35 12.07 42.6 ;
      RECT 12.79 32.6 12.95 32.85 ;
      RECT 12.765 32.85 12.975 37.45 ;
      RECT 12.79 37.45 12.95 42.6 ;
      RECT 13.67 32.6 13.83 37.75 ;
      RECT 13.645 37.75 13.855 42.35 ;
      RECT 13.67 42.35 13.83 42.6 ;
      RECT 14.55 32.6 14.71 32.85 ;
      RECT 14.525 32.85 14.735 37.45 ;
      RECT 14.55 37.45 14.71 42.6 ;
      RECT 15.43 32.6 15.59 37.75 ;
      RECT 15.405 37.75 15.615 42.35 ;
      RECT 15.43 42.35 15.59 42.6 ;
      RECT 16.31 32.6 16.47 32.85 ;
      RECT 16.285 32.85 16.495 37.45 ;
      RECT 16.31 37.45 16.47 42.6 ;
      RECT 18.61 32.6 18.77 32.85 ;
      RECT 18.585 32.85 18.795 37.45 ;
      RECT 18.61 37.45 18.77 42.6 ;
      RECT 19.49 32.6 19.65 37.75 ;
      RECT 19.465 37.75 19.675 42.35 ;
      RECT 19.49 42.35 19.65 42.6 ;
      RECT 20.37 32.6 20.53 32.85 ;
      RECT 20.345 32.85 20.555 37.45 ;
      RECT 20.37 37.45 20.53 42.6 ;
      RECT 21.25 32.6 21.41 37.75 ;
      RECT 21.225 37.75 21.435 42.35 ;
      RECT 21.25 42.35 21.41 42.6 ;
      RECT 22.13 32.6 22.29 32.85 ;
      RECT 22.105 32.85 22.315 37.45 ;
      RECT 22.13 37.45 22.29 42.6 ;
      RECT 23.01 32.6 23.17 37.75 ;
      RECT 22.985 37.75 23.195 42.35 ;
      RECT 23.01 42.35 23.17 42.6 ;
      RECT 23.89 32.6 24.05 32.85 ;
      RECT 23.865 32.85 24.075 37.45 ;
      RECT 23.89 37.45 24.05 42.6 ;
      RECT 24.77 32.6 24.93 37.75 ;
      RECT 24.745 37.75 24.955 42.35 ;
      RECT 24.77 42.35 24.93 42.6 ;
      RECT 25.65 32.6 25.81 32.85 ;
      RECT 25.625 32.85 25.835 37.45 ;
      RECT 25.65 37.45 25.81 42.6 ;
      RECT 3.965 44.45 4.175 46.55 ;
      RECT 3.99 46.55 4.15 49.2 ;
      RECT 4.5 45.45 4.66 46.85 ;
      RECT 4.475 46.85 4.685 48.95 ;
      RECT 4.5 48.95 4.66 49.2 ;
      RECT 4.985 44.45 5.195 46.55 ;
      RECT 5.01 46.55 5.17 49.2 ;
      RECT 5.52 45.45 5.68 46.85 ;
      RECT 5.495 46.85 5.705 48.95 ;
      RECT 5.52 48.95 5.68 49.2 ;
      RECT 6.005 44.45 6.215 46.55 ;
      RECT 6.03 46.55 6.19 49.2 ;
      RECT 6.54 45.45 6.7 46.85 ;
      RECT 6.515 46.85 6.725 48.95 ;
      RECT 6.54 48.95 6.7 49.2 ;
      RECT 7.025 44.45 7.235 46.55 ;
      RECT 7.05 46.55 7.21 49.2 ;
      RECT 8.15 44.2 8.31 44.45 ;
      RECT 8.125 44.45 8.335 46.55 ;
      RECT 8.15 46.55 8.31 49.2 ;
      RECT 8.66 44.2 8.82 46.85 ;
      RECT 8.635 46.85 8.845 48.95 ;
      RECT 8.66 48.95 8.82 49.2 ;
      RECT 9.17 44.2 9.33 44.45 ;
      RECT 9.145 44.45 9.355 46.55 ;
      RECT 9.17 46.55 9.33 49.2 ;
      RECT 9.68 44.2 9.84 46.85 ;
      RECT 9.655 46.85 9.865 48.95 ;
      RECT 9.68 48.95 9.84 49.2 ;
      RECT 10.19 44.2 10.35 44.45 ;
      RECT 10.165 44.45 10.375 46.55 ;
      RECT 10.19 46.55 10.35 49.2 ;
      RECT 10.7 44.2 10.86 46.85 ;
      RECT 10.675 46.85 10.885 48.95 ;
      RECT 10.7 48.95 10.86 49.2 ;
      RECT 11.21 44.2 11.37 44.45 ;
      RECT 11.185 44.45 11.395 46.55 ;
      RECT 11.21 46.55 11.37 49.2 ;
      RECT 11.72 44.2 11.88 46.85 ;
      RECT 11.695 46.85 11.905 48.95 ;
      RECT 11.72 48.95 11.88 49.2 ;
      RECT 12.23 44.2 12.39 44.45 ;
      RECT 12.205 44.45 12.415 46.55 ;
      RECT 12.23 46.55 12.39 49.2 ;
      RECT 12.74 44.2 12.9 46.85 ;
      RECT 12.715 46.85 12.925 48.95 ;
      RECT 12.74 48.95 12.9 49.2 ;
      RECT 13.25 44.2 13.41 44.45 ;
      RECT 13.225 44.45 13.435 46.55 ;
      RECT 13.25 46.55 13.41 49.2 ;
      RECT 13.76 44.2 13.92 46.85 ;
      RECT 13.735 46.85 13.945 48.95 ;
      RECT 13.76 48.95 13.92 49.2 ;
      RECT 14.27 44.2 14.43 44.45 ;
      RECT 14.245 44.45 14.455 46.55 ;
      RECT 14.27 46.55 14.43 49.2 ;
      RECT 14.78 44.2 14.94 46.85 ;
      RECT 14.755 46.85 14.965 48.95 ;
      RECT 14.78 48.95 14.94 49.2 ;
      RECT 15.29 44.2 15.45 44.45 ;
      RECT 15.265 44.45 15.475 46.55 ;
      RECT 15.29 46.55 15.45 49.2 ;
      RECT 15.8 44.2 15.96 46.85 ;
      RECT 15.775 46.85 15.985 48.95 ;
      RECT 15.8 48.95 15.96 49.2 ;
      RECT 16.31 44.2 16.47 44.45 ;
      RECT 16.285 44.45 16.495 46.55 ;
      RECT 16.31 46.55 16.47 49.2 ;
      RECT 18.61 44.2 18.77 44.45 ;
      RECT 18.585 44.45 18.795 46.55 ;
      RECT 18.61 46.55 18.77 49.2 ;
      RECT 19.12 44.2 19.28 46.85 ;
      RECT 19.095 46.85 19.305 48.95 ;
      RECT 19.12 48.95 19.28 49.2 ;
      RECT 19.63 44.2 19.79 44.45 ;
      RECT 19.605 44.45 19.815 46.55 ;
      RECT 19.63 46.55 19.79 49.2 ;
      RECT 20.14 44.2 20.3 46.85 ;
      RECT 20.115 46.85 20.325 48.95 ;
      RECT 20.14 48.95 20.3 49.2 ;
      RECT 20.65 44.2 20.81 44.45 ;
      RECT 20.625 44.45 20.835 46.55 ;
      RECT 20.65 46.55 20.81 49.2 ;
      RECT 21.16 44.2 21.32 46.85 ;
      RECT 21.135 46.85 21.345 48.95 ;
      RECT 21.16 48.95 21.32 49.2 ;
      RECT 21.67 44.2 21.83 44.45 ;
      RECT 21.645 44.45 21.855 46.55 ;
      RECT 21.67 46.55 21.83 49.2 ;
      RECT 22.18 44.2 22.34 46.85 ;
      RECT 22.155 46.85 22.365 48.95 ;
      RECT 22.18 48.95 22.34 49.2 ;
      RECT 22.69 44.2 22.85 44.45 ;
      RECT 22.665 44.45 22.875 46.55 ;
      RECT 22.69 46.55 22.85 49.2 ;
      RECT 23.2 44.2 23.36 46.85 ;
      RECT 23.175 46.85 23.385 48.95 ;
      RECT 23.2 48.95 23.36 49.2 ;
      RECT 23.71 44.2 23.87 44.45 ;
      RECT 23.685 44.45 23.895 46.55 ;
      RECT 23.71 46.55 23.87 49.2 ;
      RECT 24.22 44.2 24.38 46.85 ;
      RECT 24.195 46.85 24.405 48.95 ;
      RECT 24.22 48.95 24.38 49.2 ;
      RECT 24.73 44.2 24.89 44.45 ;
      RECT 24.705 44.45 24.915 46.55 ;
      RECT 24.73 46.55 24.89 49.2 ;
      RECT 25.24 44.2 25.4 46.85 ;
      RECT 25.215 46.85 25.425 48.95 ;
      RECT 25.24 48.95 25.4 49.2 ;
      RECT 25.75 44.2 25.91 44.45 ;
      RECT 25.725 44.45 25.935 46.55 ;
      RECT 25.75 46.55 25.91 49.2 ;
      RECT 26.26 44.2 26.42 46.85 ;
      RECT 26.235 46.85 26.445 48.95 ;
      RECT 26.26 48.95 26.42 49.2 ;
      RECT 26.77 44.2 26.93 44.45 ;
      RECT 26.745 44.45 26.955 46.55 ;
      RECT 26.77 46.55 26.93 49.2 ;
      RECT 27.845 44.45 28.055 46.55 ;
      RECT 27.87 46.55 28.03 49.2 ;
      RECT 28.38 45.45 28.54 46.85 ;
      RECT 28.355 46.85 28.565 48.95 ;
      RECT 28.38 48.95 28.54 49.2 ;
      RECT 28.865 44.45 29.075 46.55 ;
      RECT 28.89 46.55 29.05 49.2 ;
      RECT 29.4 45.45 29.56 46.85 ;
      RECT 29.375 46.85 29.585 48.95 ;
      RECT 29.4 48.95 29.56 49.2 ;
      RECT 29.885 44.45 30.095 46.55 ;
      RECT 29.91 46.55 30.07 49.2 ;
      RECT 30.42 45.45 30.58 46.85 ;
      RECT 30.395 46.85 30.605 48.95 ;
      RECT 30.42 48.95 30.58 49.2 ;
      RECT 30.905 44.45 31.115 46.55 ;
      RECT 30.93 46.55 31.09 49.2 ;
      RECT 4.195 49.41 7.005 50.31 ;
      RECT 8.355 49.41 16.265 50.01 ;
      RECT 13.74 50.01 15.34 50.31 ;
      RECT 18.815 49.41 26.725 50.01 ;
      RECT 19.74 50.01 21.34 50.31 ;
      RECT 28.075 49.41 30.885 50.31 ;
      RECT 9.06 54.63 13.02 54.93 ;
      RECT 22.06 54.63 26.02 54.93 ;
      RECT 9.06 56.92 13.02 57.22 ;
      RECT 22.06 56.92 26.02 57.22 ;
      RECT 0 0 16.54 0.6 ;
      RECT 18.54 0 35.08 0.6 ;
      RECT 0 0.6 0.6 43.69 ;
      RECT 2.075 43.39 2.845 43.69 ;
      RECT 32.235 43.39 33.005 43.69 ;
      RECT 34.48 0.6 35.08 43.69 ;
      RECT 0 43.69 3.12 43.99 ;
      RECT 31.96 43.69 35.08 43.99 ;
      RECT 1.8 43.99 3.12 44.21 ;
      RECT 31.96 43.99 33.28 44.21 ;
      RECT 1.87 44.21 2.03 49.2 ;
      RECT 2.38 44.21 2.54 49.2 ;
      RECT 2.89 44.21 3.05 49.2 ;
      RECT 32.03 44.21 32.19 49.2 ;
      RECT 32.54 44.21 32.7 49.2 ;
      RECT 33.05 44.21 33.21 49.2 ;
      RECT 0 43.99 0.6 59.02 ;
      RECT 34.48 43.99 35.08 59.02 ;
      RECT 0 59.02 35.08 59.62 ;
    LAYER Metal2 ;
      RECT 0 32.85 16.54 37.45 ;
      RECT 18.54 32.85 35.08 37.45 ;
      RECT 5.68 37.75 16.54 42.35 ;
      RECT 18.54 37.75 29.4 42.35 ;
      RECT 3.92 44.45 16.54 46.55 ;
      RECT 18.54 44.45 31.16 46.55 ;
      RECT 3.92 46.85 16.54 48.95 ;
      RECT 18.54 46.85 31.16 48.95 ;
      RECT 4.195 49.41 7.005 50.31 ;
      RECT 13.74 49.41 15.34 50.31 ;
      RECT 19.74 49.41 21.34 50.31 ;
      RECT 28.075 49.41 30.885 50.31 ;
      RECT 9.14 54.63 12.94 54.93 ;
      RECT 22.14 54.63 25.94 54.93 ;
      RECT 9.06 56.92 13.02 57.22 ;
      RECT 22.06 56.92 26.02 57.22 ;
    LAYER Metal3 ;
      RECT 5.48 1 7.48 8.05 ;
      RECT 5.98 8.05 6.98 46.55 ;
      RECT 9.2 37.75 9.8 46.55 ;
      RECT 11.345 37.75 11.945 46.55 ;
      RECT 13.495 37.75 14.095 46.55 ;
      RECT 15.64 37.75 16.24 46.55 ;
      RECT 18.84 37.75 19.44 46.55 ;
      RECT 20.985 37.75 21.585 46.55 ;
      RECT 23.135 37.75 23.735 46.55 ;
      RECT 25.28 37.75 25.88 46.55 ;
      RECT 27.6 1 29.6 8.05 ;
      RECT 28.1 8.05 29.1 46.55 ;
      RECT 4.195 49.41 7.005 50.31 ;
      RECT 28.075 49.41 30.885 50.31 ;
      RECT 19.74 49.41 21.34 52.36 ;
      RECT 13.74 49.41 15.34 53.96 ;
      RECT 10.64 46.85 11.44 51.46 ;
      RECT 10.24 51.46 11.84 52.36 ;
      RECT 10.64 52.36 11.44 54.63 ;
      RECT 9.14 54.63 12.94 54.93 ;
      RECT 23.64 46.85 24.44 53.06 ;
      RECT 23.24 53.06 24.84 53.96 ;
      RECT 23.64 53.96 24.44 54.63 ;
      RECT 22.14 54.63 25.94 54.93 ;
    LAYER Metal4 ;
      RECT 5.98 8.05 6.98 9.05 ;
      RECT 28.1 8.05 29.1 9.05 ;
      RECT 5.98 22.75 6.98 23.75 ;
      RECT 28.1 22.75 29.1 23.75 ;
      RECT 4.195 49.41 7.005 50.31 ;
      RECT 28.075 49.41 30.885 50.31 ;
      RECT 10.24 51.46 13.74 52.36 ;
      RECT 21.34 53.06 24.84 53.96 ;
    LAYER Metal5 ;
      RECT 27.5 7.45 29.7 9.65 ;
      RECT 10.59 1.6 24.49 8.05 ;
      RECT 5.98 8.05 24.49 9.05 ;
      RECT 10.59 9.05 24.49 15.5 ;
      RECT 5.38 22.15 7.58 24.35 ;
      RECT 10.59 16.3 24.49 22.75 ;
      RECT 10.59 22.75 29.1 23.75 ;
      RECT 10.59 23.75 24.49 30.2 ;
    LAYER TopMetal1 ;
      RECT 11.24 2.25 23.84 7.45 ;
      RECT 11.24 7.45 29.7 9.65 ;
      RECT 11.24 9.65 23.84 14.85 ;
      RECT 11.24 16.95 23.84 22.15 ;
      RECT 5.38 22.15 23.84 24.35 ;
      RECT 11.24 24.35 23.84 29.55 ;
  END
END rxo_core

END LIBRARY
