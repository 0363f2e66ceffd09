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
  SIZE 33.04 BY 63.97 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 61.57 33.04 62.37 ;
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
        RECT 12.72 55.86 20.32 56.76 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 12.72 57.46 20.32 58.36 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 53.81 5.985 54.71 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 27.055 53.81 28.845 54.71 ;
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
        RECT 0 36.19 33.04 36.79 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 8.64 36.19 24.4 36.79 ;
      RECT 8.25 37 8.41 37.25 ;
      RECT 8.225 37.25 8.435 41.85 ;
      RECT 8.25 41.85 8.41 47 ;
      RECT 9.13 37 9.29 42.15 ;
      RECT 9.105 42.15 9.315 46.75 ;
      RECT 9.13 46.75 9.29 47 ;
      RECT 10.01 37 10.17 37.25 ;
      RECT 9.985 37.25 10.195 41.85 ;
      RECT 10.01 41.85 10.17 47 ;
      RECT 10.89 37 11.05 42.15 ;
      RECT 10.865 42.15 11.075 46.75 ;
      RECT 10.89 46.75 11.05 47 ;
      RECT 11.77 37 11.93 37.25 ;
      RECT 11.745 37.25 11.955 41.85 ;
      RECT 11.77 41.85 11.93 47 ;
      RECT 12.65 37 12.81 42.15 ;
      RECT 12.625 42.15 12.835 46.75 ;
      RECT 12.65 46.75 12.81 47 ;
      RECT 13.53 37 13.69 37.25 ;
      RECT 13.505 37.25 13.715 41.85 ;
      RECT 13.53 41.85 13.69 47 ;
      RECT 14.41 37 14.57 42.15 ;
      RECT 14.385 42.15 14.595 46.75 ;
      RECT 14.41 46.75 14.57 47 ;
      RECT 15.29 37 15.45 37.25 ;
      RECT 15.265 37.25 15.475 41.85 ;
      RECT 15.29 41.85 15.45 47 ;
      RECT 17.59 37 17.75 37.25 ;
      RECT 17.565 37.25 17.775 41.85 ;
      RECT 17.59 41.85 17.75 47 ;
      RECT 18.47 37 18.63 42.15 ;
      RECT 18.445 42.15 18.655 46.75 ;
      RECT 18.47 46.75 18.63 47 ;
      RECT 19.35 37 19.51 37.25 ;
      RECT 19.325 37.25 19.535 41.85 ;
      RECT 19.35 41.85 19.51 47 ;
      RECT 20.23 37 20.39 42.15 ;
      RECT 20.205 42.15 20.415 46.75 ;
      RECT 20.23 46.75 20.39 47 ;
      RECT 21.11 37 21.27 37.25 ;
      RECT 21.085 37.25 21.295 41.85 ;
      RECT 21.11 41.85 21.27 47 ;
      RECT 21.99 37 22.15 42.15 ;
      RECT 21.965 42.15 22.175 46.75 ;
      RECT 21.99 46.75 22.15 47 ;
      RECT 22.87 37 23.03 37.25 ;
      RECT 22.845 37.25 23.055 41.85 ;
      RECT 22.87 41.85 23.03 47 ;
      RECT 23.75 37 23.91 42.15 ;
      RECT 23.725 42.15 23.935 46.75 ;
      RECT 23.75 46.75 23.91 47 ;
      RECT 24.63 37 24.79 37.25 ;
      RECT 24.605 37.25 24.815 41.85 ;
      RECT 24.63 41.85 24.79 47 ;
      RECT 3.99 48.6 4.15 48.85 ;
      RECT 3.965 48.85 4.175 50.95 ;
      RECT 3.99 50.95 4.15 53.6 ;
      RECT 4.5 48.6 4.66 51.25 ;
      RECT 4.475 51.25 4.685 53.35 ;
      RECT 4.5 53.35 4.66 53.6 ;
      RECT 5.01 48.6 5.17 48.85 ;
      RECT 4.985 48.85 5.195 50.95 ;
      RECT 5.01 50.95 5.17 53.6 ;
      RECT 5.52 48.6 5.68 51.25 ;
      RECT 5.495 51.25 5.705 53.35 ;
      RECT 5.52 53.35 5.68 53.6 ;
      RECT 6.03 48.6 6.19 48.85 ;
      RECT 6.005 48.85 6.215 50.95 ;
      RECT 6.03 50.95 6.19 53.6 ;
      RECT 7.13 48.6 7.29 48.85 ;
      RECT 7.105 48.85 7.315 50.95 ;
      RECT 7.13 50.95 7.29 53.6 ;
      RECT 7.64 48.6 7.8 51.25 ;
      RECT 7.615 51.25 7.825 53.35 ;
      RECT 7.64 53.35 7.8 53.6 ;
      RECT 8.15 48.6 8.31 48.85 ;
      RECT 8.125 48.85 8.335 50.95 ;
      RECT 8.15 50.95 8.31 53.6 ;
      RECT 8.66 48.6 8.82 51.25 ;
      RECT 8.635 51.25 8.845 53.35 ;
      RECT 8.66 53.35 8.82 53.6 ;
      RECT 9.17 48.6 9.33 48.85 ;
      RECT 9.145 48.85 9.355 50.95 ;
      RECT 9.17 50.95 9.33 53.6 ;
      RECT 9.68 48.6 9.84 51.25 ;
      RECT 9.655 51.25 9.865 53.35 ;
      RECT 9.68 53.35 9.84 53.6 ;
      RECT 10.19 48.6 10.35 48.85 ;
      RECT 10.165 48.85 10.375 50.95 ;
      RECT 10.19 50.95 10.35 53.6 ;
      RECT 10.7 48.6 10.86 51.25 ;
      RECT 10.675 51.25 10.885 53.35 ;
      RECT 10.7 53.35 10.86 53.6 ;
      RECT 11.21 48.6 11.37 48.85 ;
      RECT 11.185 48.85 11.395 50.95 ;
      RECT 11.21 50.95 11.37 53.6 ;
      RECT 11.72 48.6 11.88 51.25 ;
      RECT 11.695 51.25 11.905 53.35 ;
      RECT 11.72 53.35 11.88 53.6 ;
      RECT 12.23 48.6 12.39 48.85 ;
      RECT 12.205 48.85 12.415 50.95 ;
      RECT 12.23 50.95 12.39 53.6 ;
      RECT 12.74 48.6 12.9 51.25 ;
      RECT 12.715 51.25 12.925 53.35 ;
      RECT 12.74 53.35 12.9 53.6 ;
      RECT 13.25 48.6 13.41 48.85 ;
      RECT 13.225 48.85 13.435 50.95 ;
      RECT 13.25 50.95 13.41 53.6 ;
      RECT 13.76 48.6 13.92 51.25 ;
      RECT 13.735 51.25 13.945 53.35 ;
      RECT 13.76 53.35 13.92 53.6 ;
      RECT 14.27 48.6 14.43 48.85 ;
      RECT 14.245 48.85 14.455 50.95 ;
      RECT 14.27 50.95 14.43 53.6 ;
      RECT 14.78 48.6 14.94 51.25 ;
      RECT 14.755 51.25 14.965 53.35 ;
      RECT 14.78 53.35 14.94 53.6 ;
      RECT 15.29 48.6 15.45 48.85 ;
      RECT 15.265 48.85 15.475 50.95 ;
      RECT 15.29 50.95 15.45 53.6 ;
      RECT 17.59 48.6 17.75 48.85 ;
      RECT 17.565 48.85 17.775 50.95 ;
      RECT 17.59 50.95 17.75 53.6 ;
      RECT 18.1 48.6 18.26 51.25 ;
      RECT 18.075 51.25 18.285 53.35 ;
      RECT 18.1 53.35 18.26 53.6 ;
      RECT 18.61 48.6 18.77 48.85 ;
      RECT 18.585 48.85 18.795 50.95 ;
      RECT 18.61 50.95 18.77 53.6 ;
      RECT 19.12 48.6 19.28 51.25 ;
      RECT 19.095 51.25 19.305 53.35 ;
      RECT 19.12 53.35 19.28 53.6 ;
      RECT 19.63 48.6 19.79 48.85 ;
      RECT 19.605 48.85 19.815 50.95 ;
      RECT 19.63 50.95 19.79 53.6 ;
      RECT 20.14 48.6 20.3 51.25 ;
      RECT 20.115 51.25 20.325 53.35 ;
      RECT 20.14 53.35 20.3 53.6 ;
      RECT 20.65 48.6 20.81 48.85 ;
      RECT 20.625 48.85 20.835 50.95 ;
      RECT 20.65 50.95 20.81 53.6 ;
      RECT 21.16 48.6 21.32 51.25 ;
      RECT 21.135 51.25 21.345 53.35 ;
      RECT 21.16 53.35 21.32 53.6 ;
      RECT 21.67 48.6 21.83 48.85 ;
      RECT 21.645 48.85 21.855 50.95 ;
      RECT 21.67 50.95 21.83 53.6 ;
      RECT 22.18 48.6 22.34 51.25 ;
      RECT 22.155 51.25 22.365 53.35 ;
      RECT 22.18 53.35 22.34 53.6 ;
      RECT 22.69 48.6 22.85 48.85 ;
      RECT 22.665 48.85 22.875 50.95 ;
      RECT 22.69 50.95 22.85 53.6 ;
      RECT 23.2 48.6 23.36 51.25 ;
      RECT 23.175 51.25 23.385 53.35 ;
      RECT 23.2 53.35 23.36 53.6 ;
      RECT 23.71 48.6 23.87 48.85 ;
      RECT 23.685 48.85 23.895 50.95 ;
      RECT 23.71 50.95 23.87 53.6 ;
      RECT 24.22 48.6 24.38 51.25 ;
      RECT 24.195 51.25 24.405 53.35 ;
      RECT 24.22 53.35 24.38 53.6 ;
      RECT 24.73 48.6 24.89 48.85 ;
      RECT 24.705 48.85 24.915 50.95 ;
      RECT 24.73 50.95 24.89 53.6 ;
      RECT 25.24 48.6 25.4 51.25 ;
      RECT 25.215 51.25 25.425 53.35 ;
      RECT 25.24 53.35 25.4 53.6 ;
      RECT 25.75 48.6 25.91 48.85 ;
      RECT 25.725 48.85 25.935 50.95 ;
      RECT 25.75 50.95 25.91 53.6 ;
      RECT 26.85 48.6 27.01 48.85 ;
      RECT 26.825 48.85 27.035 50.95 ;
      RECT 26.85 50.95 27.01 53.6 ;
      RECT 27.36 48.6 27.52 51.25 ;
      RECT 27.335 51.25 27.545 53.35 ;
      RECT 27.36 53.35 27.52 53.6 ;
      RECT 27.87 48.6 28.03 48.85 ;
      RECT 27.845 48.85 28.055 50.95 ;
      RECT 27.87 50.95 28.03 53.6 ;
      RECT 28.38 48.6 28.54 51.25 ;
      RECT 28.355 51.25 28.565 53.35 ;
      RECT 28.38 53.35 28.54 53.6 ;
      RECT 28.89 48.6 29.05 48.85 ;
      RECT 28.865 48.85 29.075 50.95 ;
      RECT 28.89 50.95 29.05 53.6 ;
      RECT 4.195 53.81 5.985 54.71 ;
      RECT 7.335 53.81 15.245 54.41 ;
      RECT 12.72 54.41 14.32 54.71 ;
      RECT 17.795 53.81 25.705 54.41 ;
      RECT 18.72 54.41 20.32 54.71 ;
      RECT 27.055 53.81 28.845 54.71 ;
      RECT 8.04 59.03 12 59.33 ;
      RECT 21.04 59.03 25 59.33 ;
      RECT 8.04 61.27 12 61.57 ;
      RECT 21.04 61.27 25 61.57 ;
      RECT 0 0 15.52 0.6 ;
      RECT 17.52 0 33.04 0.6 ;
      RECT 0 0.6 0.6 48.09 ;
      RECT 2.075 47.79 2.845 48.09 ;
      RECT 30.195 47.79 30.965 48.09 ;
      RECT 32.44 0.6 33.04 48.09 ;
      RECT 0 48.09 3.12 48.39 ;
      RECT 29.92 48.09 33.04 48.39 ;
      RECT 1.8 48.39 3.12 48.61 ;
      RECT 29.92 48.39 31.24 48.61 ;
      RECT 1.87 48.61 2.03 53.6 ;
      RECT 2.38 48.61 2.54 53.6 ;
      RECT 2.89 48.61 3.05 53.6 ;
      RECT 29.99 48.61 30.15 53.6 ;
      RECT 30.5 48.61 30.66 53.6 ;
      RECT 31.01 48.61 31.17 53.6 ;
      RECT 0 48.39 0.6 63.37 ;
      RECT 32.44 48.39 33.04 63.37 ;
      RECT 0 63.37 33.04 63.97 ;
    LAYER Metal2 ;
      RECT 0 37.25 15.52 41.85 ;
      RECT 17.52 37.25 33.04 41.85 ;
      RECT 4.66 42.15 15.52 46.75 ;
      RECT 17.52 42.15 28.38 46.75 ;
      RECT 3.92 48.85 15.52 50.95 ;
      RECT 17.52 48.85 29.12 50.95 ;
      RECT 3.92 51.25 15.52 53.35 ;
      RECT 17.52 51.25 29.12 53.35 ;
      RECT 4.195 53.81 5.985 54.71 ;
      RECT 12.72 53.81 14.32 54.71 ;
      RECT 18.72 53.81 20.32 54.71 ;
      RECT 27.055 53.81 28.845 54.71 ;
      RECT 8.12 59.03 11.92 59.33 ;
      RECT 21.12 59.03 24.92 59.33 ;
      RECT 8.04 61.27 12 61.57 ;
      RECT 21.04 61.27 25 61.57 ;
    LAYER Metal3 ;
      RECT 4.46 1 6.46 9.15 ;
      RECT 4.96 9.15 5.96 50.95 ;
      RECT 8.18 42.15 8.78 50.95 ;
      RECT 10.325 42.15 10.925 50.95 ;
      RECT 12.475 42.15 13.075 50.95 ;
      RECT 14.62 42.15 15.22 50.95 ;
      RECT 17.82 42.15 18.42 50.95 ;
      RECT 19.965 42.15 20.565 50.95 ;
      RECT 22.115 42.15 22.715 50.95 ;
      RECT 24.26 42.15 24.86 50.95 ;
      RECT 26.58 1 28.58 9.15 ;
      RECT 27.08 9.15 28.08 50.95 ;
      RECT 4.195 53.81 5.985 54.71 ;
      RECT 27.055 53.81 28.845 54.71 ;
      RECT 18.72 53.81 20.32 56.76 ;
      RECT 12.72 53.81 14.32 58.36 ;
      RECT 9.62 51.25 10.42 55.86 ;
      RECT 9.22 55.86 10.82 56.76 ;
      RECT 9.62 56.76 10.42 59.03 ;
      RECT 8.12 59.03 11.92 59.33 ;
      RECT 22.62 51.25 23.42 57.46 ;
      RECT 22.22 57.46 23.82 58.36 ;
      RECT 22.62 58.36 23.42 59.03 ;
      RECT 21.12 59.03 24.92 59.33 ;
    LAYER Metal4 ;
      RECT 4.96 9.15 5.96 10.15 ;
      RECT 27.08 9.15 28.08 10.15 ;
      RECT 4.96 26.05 5.96 27.05 ;
      RECT 27.08 26.05 28.08 27.05 ;
      RECT 4.195 53.81 5.985 54.71 ;
      RECT 27.055 53.81 28.845 54.71 ;
      RECT 9.22 55.86 12.72 56.76 ;
      RECT 20.32 57.46 23.82 58.36 ;
    LAYER Metal5 ;
      RECT 26.48 8.55 28.68 10.75 ;
      RECT 8.47 1.6 24.57 9.15 ;
      RECT 4.96 9.15 24.57 10.15 ;
      RECT 8.47 10.15 24.57 17.7 ;
      RECT 4.36 25.45 6.56 27.65 ;
      RECT 8.47 18.5 24.57 26.05 ;
      RECT 8.47 26.05 28.08 27.05 ;
      RECT 8.47 27.05 24.57 34.6 ;
    LAYER TopMetal1 ;
      RECT 9.59 2.72 23.45 8.55 ;
      RECT 9.59 8.55 28.68 10.75 ;
      RECT 9.59 10.75 23.45 16.58 ;
      RECT 9.59 19.62 23.45 25.45 ;
      RECT 4.36 25.45 23.45 27.65 ;
      RECT 9.59 27.65 23.45 33.48 ;
  END
END rxo_core

END LIBRARY
