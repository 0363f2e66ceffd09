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
  SIZE 33.04 BY 59.77 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 57.37 33.04 58.17 ;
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
      LAYER Metal4 ;
        RECT 12.72 51.66 20.32 52.56 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 12.72 53.26 20.32 54.16 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 49.61 5.985 50.51 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 27.055 49.61 28.845 50.51 ;
    END
  END CN
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.46 0 6.46 1 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.58 0 28.58 1 ;
    END
  END SN
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 31.99 33.04 32.59 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 8.64 31.99 24.4 32.59 ;
      RECT 8.25 32.8 8.41 33.05 ;
      RECT 8.225 33.05 8.435 37.65 ;
      RECT 8.25 37.65 8.41 42.8 ;
      RECT 9.13 32.8 9.29 37.95 ;
      RECT 9.105 37.95 9.315 42.55 ;
      RECT 9.13 42.55 9.29 42.8 ;
      RECT 10.01 32.8 10.17 33.05 ;
      RECT 9.985 33.05 10.195 37.65 ;
      RECT 10.01 37.65 10.17 42.8 ;
      RECT 10.89 32.8 11.05 37.95 ;
      RECT 10.865 37.95 11.075 42.55 ;
      RECT 10.89 42.55 11.05 42.8 ;
      RECT 11.77 32.8 11.93 33.05 ;
      RECT 11.745 33.05 11.955 37.65 ;
      RECT 11.77 37.65 11.93 42.8 ;
      RECT 12.65 32.8 12.81 37.95 ;
      RECT 12.625 37.95 12.835 42.55 ;
      RECT 12.65 42.55 12.81 42.8 ;
      RECT 13.53 32.8 13.69 33.05 ;
      RECT 13.505 33.05 13.715 37.65 ;
      RECT 13.53 37.65 13.69 42.8 ;
      RECT 14.41 32.8 14.57 37.95 ;
      RECT 14.385 37.95 14.595 42.55 ;
      RECT 14.41 42.55 14.57 42.8 ;
      RECT 15.29 32.8 15.45 33.05 ;
      RECT 15.265 33.05 15.475 37.65 ;
      RECT 15.29 37.65 15.45 42.8 ;
      RECT 17.59 32.8 17.75 33.05 ;
      RECT 17.565 33.05 17.775 37.65 ;
      RECT 17.59 37.65 17.75 42.8 ;
      RECT 18.47 32.8 18.63 37.95 ;
      RECT 18.445 37.95 18.655 42.55 ;
      RECT 18.47 42.55 18.63 42.8 ;
      RECT 19.35 32.8 19.51 33.05 ;
      RECT 19.325 33.05 19.535 37.65 ;
      RECT 19.35 37.65 19.51 42.8 ;
      RECT 20.23 32.8 20.39 37.95 ;
      RECT 20.205 37.95 20.415 42.55 ;
      RECT 20.23 42.55 20.39 42.8 ;
      RECT 21.11 32.8 21.27 33.05 ;
      RECT 21.085 33.05 21.295 37.65 ;
      RECT 21.11 37.65 21.27 42.8 ;
      RECT 21.99 32.8 22.15 37.95 ;
      RECT 21.965 37.95 22.175 42.55 ;
      RECT 21.99 42.55 22.15 42.8 ;
      RECT 22.87 32.8 23.03 33.05 ;
      RECT 22.845 33.05 23.055 37.65 ;
      RECT 22.87 37.65 23.03 42.8 ;
      RECT 23.75 32.8 23.91 37.95 ;
      RECT 23.725 37.95 23.935 42.55 ;
      RECT 23.75 42.55 23.91 42.8 ;
      RECT 24.63 32.8 24.79 33.05 ;
      RECT 24.605 33.05 24.815 37.65 ;
      RECT 24.63 37.65 24.79 42.8 ;
      RECT 3.99 44.4 4.15 44.65 ;
      RECT 3.965 44.65 4.175 46.75 ;
      RECT 3.99 46.75 4.15 49.4 ;
      RECT 4.5 44.4 4.66 47.05 ;
      RECT 4.475 47.05 4.685 49.15 ;
      RECT 4.5 49.15 4.66 49.4 ;
      RECT 5.01 44.4 5.17 44.65 ;
      RECT 4.985 44.65 5.195 46.75 ;
      RECT 5.01 46.75 5.17 49.4 ;
      RECT 5.52 44.4 5.68 47.05 ;
      RECT 5.495 47.05 5.705 49.15 ;
      RECT 5.52 49.15 5.68 49.4 ;
      RECT 6.03 44.4 6.19 44.65 ;
      RECT 6.005 44.65 6.215 46.75 ;
      RECT 6.03 46.75 6.19 49.4 ;
      RECT 7.13 44.4 7.29 44.65 ;
      RECT 7.105 44.65 7.315 46.75 ;
      RECT 7.13 46.75 7.29 49.4 ;
      RECT 7.64 44.4 7.8 47.05 ;
      RECT 7.615 47.05 7.825 49.15 ;
      RECT 7.64 49.15 7.8 49.4 ;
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
      RECT 17.59 44.4 17.75 44.65 ;
      RECT 17.565 44.65 17.775 46.75 ;
      RECT 17.59 46.75 17.75 49.4 ;
      RECT 18.1 44.4 18.26 47.05 ;
      RECT 18.075 47.05 18.285 49.15 ;
      RECT 18.1 49.15 18.26 49.4 ;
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
      RECT 26.85 44.4 27.01 44.65 ;
      RECT 26.825 44.65 27.035 46.75 ;
      RECT 26.85 46.75 27.01 49.4 ;
      RECT 27.36 44.4 27.52 47.05 ;
      RECT 27.335 47.05 27.545 49.15 ;
      RECT 27.36 49.15 27.52 49.4 ;
      RECT 27.87 44.4 28.03 44.65 ;
      RECT 27.845 44.65 28.055 46.75 ;
      RECT 27.87 46.75 28.03 49.4 ;
      RECT 28.38 44.4 28.54 47.05 ;
      RECT 28.355 47.05 28.565 49.15 ;
      RECT 28.38 49.15 28.54 49.4 ;
      RECT 28.89 44.4 29.05 44.65 ;
      RECT 28.865 44.65 29.075 46.75 ;
      RECT 28.89 46.75 29.05 49.4 ;
      RECT 4.195 49.61 5.985 50.51 ;
      RECT 7.335 49.61 15.245 50.21 ;
      RECT 12.72 50.21 14.32 50.51 ;
      RECT 17.795 49.61 25.705 50.21 ;
      RECT 18.72 50.21 20.32 50.51 ;
      RECT 27.055 49.61 28.845 50.51 ;
      RECT 8.04 54.83 12 55.13 ;
      RECT 21.04 54.83 25 55.13 ;
      RECT 8.04 57.07 12 57.37 ;
      RECT 21.04 57.07 25 57.37 ;
      RECT 0 0 15.52 0.6 ;
      RECT 17.52 0 33.04 0.6 ;
      RECT 0 0.6 0.6 43.89 ;
      RECT 2.075 43.59 2.845 43.89 ;
      RECT 30.195 43.59 30.965 43.89 ;
      RECT 32.44 0.6 33.04 43.89 ;
      RECT 0 43.89 3.12 44.19 ;
      RECT 29.92 43.89 33.04 44.19 ;
      RECT 1.8 44.19 3.12 44.41 ;
      RECT 29.92 44.19 31.24 44.41 ;
      RECT 1.87 44.41 2.03 49.4 ;
      RECT 2.38 44.41 2.54 49.4 ;
      RECT 2.89 44.41 3.05 49.4 ;
      RECT 29.99 44.41 30.15 49.4 ;
      RECT 30.5 44.41 30.66 49.4 ;
      RECT 31.01 44.41 31.17 49.4 ;
      RECT 0 44.19 0.6 59.17 ;
      RECT 32.44 44.19 33.04 59.17 ;
      RECT 0 59.17 33.04 59.77 ;
    LAYER Metal2 ;
      RECT 0 33.05 15.52 37.65 ;
      RECT 17.52 33.05 33.04 37.65 ;
      RECT 4.66 37.95 15.52 42.55 ;
      RECT 17.52 37.95 28.38 42.55 ;
      RECT 3.92 44.65 15.52 46.75 ;
      RECT 17.52 44.65 29.12 46.75 ;
      RECT 3.92 47.05 15.52 49.15 ;
      RECT 17.52 47.05 29.12 49.15 ;
      RECT 4.195 49.61 5.985 50.51 ;
      RECT 12.72 49.61 14.32 50.51 ;
      RECT 18.72 49.61 20.32 50.51 ;
      RECT 27.055 49.61 28.845 50.51 ;
      RECT 8.12 54.83 11.92 55.13 ;
      RECT 21.12 54.83 24.92 55.13 ;
      RECT 8.04 57.07 12 57.37 ;
      RECT 21.04 57.07 25 57.37 ;
    LAYER Metal3 ;
      RECT 4.46 1 6.46 8.1 ;
      RECT 4.96 8.1 5.96 46.75 ;
      RECT 8.18 37.95 8.78 46.75 ;
      RECT 10.325 37.95 10.925 46.75 ;
      RECT 12.475 37.95 13.075 46.75 ;
      RECT 14.62 37.95 15.22 46.75 ;
      RECT 17.82 37.95 18.42 46.75 ;
      RECT 19.965 37.95 20.565 46.75 ;
      RECT 22.115 37.95 22.715 46.75 ;
      RECT 24.26 37.95 24.86 46.75 ;
      RECT 26.58 1 28.58 8.1 ;
      RECT 27.08 8.1 28.08 46.75 ;
      RECT 4.195 49.61 5.985 50.51 ;
      RECT 27.055 49.61 28.845 50.51 ;
      RECT 18.72 49.61 20.32 52.56 ;
      RECT 12.72 49.61 14.32 54.16 ;
      RECT 9.62 47.05 10.42 51.66 ;
      RECT 9.22 51.66 10.82 52.56 ;
      RECT 9.62 52.56 10.42 54.83 ;
      RECT 8.12 54.83 11.92 55.13 ;
      RECT 22.62 47.05 23.42 53.26 ;
      RECT 22.22 53.26 23.82 54.16 ;
      RECT 22.62 54.16 23.42 54.83 ;
      RECT 21.12 54.83 24.92 55.13 ;
    LAYER Metal4 ;
      RECT 4.96 8.1 5.96 9.1 ;
      RECT 27.08 8.1 28.08 9.1 ;
      RECT 4.96 22.9 5.96 23.9 ;
      RECT 27.08 22.9 28.08 23.9 ;
      RECT 4.195 49.61 5.985 50.51 ;
      RECT 27.055 49.61 28.845 50.51 ;
      RECT 9.22 51.66 12.72 52.56 ;
      RECT 20.32 53.26 23.82 54.16 ;
    LAYER Metal5 ;
      RECT 26.48 7.5 28.68 9.7 ;
      RECT 9.52 1.6 23.52 8.1 ;
      RECT 4.96 8.1 23.52 9.1 ;
      RECT 9.52 9.1 23.52 15.6 ;
      RECT 4.36 22.3 6.56 24.5 ;
      RECT 9.52 16.4 23.52 22.9 ;
      RECT 9.52 22.9 28.08 23.9 ;
      RECT 9.52 23.9 23.52 30.4 ;
    LAYER TopMetal1 ;
      RECT 10.22 2.3 22.82 7.5 ;
      RECT 10.22 7.5 28.68 9.7 ;
      RECT 10.22 9.7 22.82 14.9 ;
      RECT 10.22 17.1 22.82 22.3 ;
      RECT 4.36 22.3 22.82 24.5 ;
      RECT 10.22 24.5 22.82 29.7 ;
  END
END rxo_core

END LIBRARY
