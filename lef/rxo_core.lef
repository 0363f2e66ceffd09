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
  SIZE 33.04 BY 71.97 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 69.57 33.04 70.37 ;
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
        RECT 12.72 63.86 20.32 64.76 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 12.72 65.46 20.32 66.36 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 61.81 5.985 62.71 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 27.055 61.81 28.845 62.71 ;
    END
  END CN
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.07 0 5.07 1 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.97 0 29.97 1 ;
    END
  END SN
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 44.19 33.04 44.79 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 8.64 44.19 24.4 44.79 ;
      RECT 8.25 45 8.41 45.25 ;
      RECT 8.225 45.25 8.435 49.85 ;
      RECT 8.25 49.85 8.41 55 ;
      RECT 9.13 45 9.29 50.15 ;
      RECT 9.105 50.15 9.315 54.75 ;
      RECT 9.13 54.75 9.29 55 ;
      RECT 10.01 45 10.17 45.25 ;
      RECT 9.985 45.25 10.195 49.85 ;
      RECT 10.01 49.85 10.17 55 ;
      RECT 10.89 45 11.05 50.15 ;
      RECT 10.865 50.15 11.075 54.75 ;
      RECT 10.89 54.75 11.05 55 ;
      RECT 11.77 45 11.93 45.25 ;
      RECT 11.745 45.25 11.955 49.85 ;
      RECT 11.77 49.85 11.93 55 ;
      RECT 12.65 45 12.81 50.15 ;
      RECT 12.625 50.15 12.835 54.75 ;
      RECT 12.65 54.75 12.81 55 ;
      RECT 13.53 45 13.69 45.25 ;
      RECT 13.505 45.25 13.715 49.85 ;
      RECT 13.53 49.85 13.69 55 ;
      RECT 14.41 45 14.57 50.15 ;
      RECT 14.385 50.15 14.595 54.75 ;
      RECT 14.41 54.75 14.57 55 ;
      RECT 15.29 45 15.45 45.25 ;
      RECT 15.265 45.25 15.475 49.85 ;
      RECT 15.29 49.85 15.45 55 ;
      RECT 17.59 45 17.75 45.25 ;
      RECT 17.565 45.25 17.775 49.85 ;
      RECT 17.59 49.85 17.75 55 ;
      RECT 18.47 45 18.63 50.15 ;
      RECT 18.445 50.15 18.655 54.75 ;
      RECT 18.47 54.75 18.63 55 ;
      RECT 19.35 45 19.51 45.25 ;
      RECT 19.325 45.25 19.535 49.85 ;
      RECT 19.35 49.85 19.51 55 ;
      RECT 20.23 45 20.39 50.15 ;
      RECT 20.205 50.15 20.415 54.75 ;
      RECT 20.23 54.75 20.39 55 ;
      RECT 21.11 45 21.27 45.25 ;
      RECT 21.085 45.25 21.295 49.85 ;
      RECT 21.11 49.85 21.27 55 ;
      RECT 21.99 45 22.15 50.15 ;
      RECT 21.965 50.15 22.175 54.75 ;
      RECT 21.99 54.75 22.15 55 ;
      RECT 22.87 45 23.03 45.25 ;
      RECT 22.845 45.25 23.055 49.85 ;
      RECT 22.87 49.85 23.03 55 ;
      RECT 23.75 45 23.91 50.15 ;
      RECT 23.725 50.15 23.935 54.75 ;
      RECT 23.75 54.75 23.91 55 ;
      RECT 24.63 45 24.79 45.25 ;
      RECT 24.605 45.25 24.815 49.85 ;
      RECT 24.63 49.85 24.79 55 ;
      RECT 3.99 56.6 4.15 56.85 ;
      RECT 3.965 56.85 4.175 58.95 ;
      RECT 3.99 58.95 4.15 61.6 ;
      RECT 4.5 56.6 4.66 59.25 ;
      RECT 4.475 59.25 4.685 61.35 ;
      RECT 4.5 61.35 4.66 61.6 ;
      RECT 5.01 56.6 5.17 56.85 ;
      RECT 4.985 56.85 5.195 58.95 ;
      RECT 5.01 58.95 5.17 61.6 ;
      RECT 5.52 56.6 5.68 59.25 ;
      RECT 5.495 59.25 5.705 61.35 ;
      RECT 5.52 61.35 5.68 61.6 ;
      RECT 6.03 56.6 6.19 56.85 ;
      RECT 6.005 56.85 6.215 58.95 ;
      RECT 6.03 58.95 6.19 61.6 ;
      RECT 7.13 56.6 7.29 56.85 ;
      RECT 7.105 56.85 7.315 58.95 ;
      RECT 7.13 58.95 7.29 61.6 ;
      RECT 7.64 56.6 7.8 59.25 ;
      RECT 7.615 59.25 7.825 61.35 ;
      RECT 7.64 61.35 7.8 61.6 ;
      RECT 8.15 56.6 8.31 56.85 ;
      RECT 8.125 56.85 8.335 58.95 ;
      RECT 8.15 58.95 8.31 61.6 ;
      RECT 8.66 56.6 8.82 59.25 ;
      RECT 8.635 59.25 8.845 61.35 ;
      RECT 8.66 61.35 8.82 61.6 ;
      RECT 9.17 56.6 9.33 56.85 ;
      RECT 9.145 56.85 9.355 58.95 ;
      RECT 9.17 58.95 9.33 61.6 ;
      RECT 9.68 56.6 9.84 59.25 ;
      RECT 9.655 59.25 9.865 61.35 ;
      RECT 9.68 61.35 9.84 61.6 ;
      RECT 10.19 56.6 10.35 56.85 ;
      RECT 10.165 56.85 10.375 58.95 ;
      RECT 10.19 58.95 10.35 61.6 ;
      RECT 10.7 56.6 10.86 59.25 ;
      RECT 10.675 59.25 10.885 61.35 ;
      RECT 10.7 61.35 10.86 61.6 ;
      RECT 11.21 56.6 11.37 56.85 ;
      RECT 11.185 56.85 11.395 58.95 ;
      RECT 11.21 58.95 11.37 61.6 ;
      RECT 11.72 56.6 11.88 59.25 ;
      RECT 11.695 59.25 11.905 61.35 ;
      RECT 11.72 61.35 11.88 61.6 ;
      RECT 12.23 56.6 12.39 56.85 ;
      RECT 12.205 56.85 12.415 58.95 ;
      RECT 12.23 58.95 12.39 61.6 ;
      RECT 12.74 56.6 12.9 59.25 ;
      RECT 12.715 59.25 12.925 61.35 ;
      RECT 12.74 61.35 12.9 61.6 ;
      RECT 13.25 56.6 13.41 56.85 ;
      RECT 13.225 56.85 13.435 58.95 ;
      RECT 13.25 58.95 13.41 61.6 ;
      RECT 13.76 56.6 13.92 59.25 ;
      RECT 13.735 59.25 13.945 61.35 ;
      RECT 13.76 61.35 13.92 61.6 ;
      RECT 14.27 56.6 14.43 56.85 ;
      RECT 14.245 56.85 14.455 58.95 ;
      RECT 14.27 58.95 14.43 61.6 ;
      RECT 14.78 56.6 14.94 59.25 ;
      RECT 14.755 59.25 14.965 61.35 ;
      RECT 14.78 61.35 14.94 61.6 ;
      RECT 15.29 56.6 15.45 56.85 ;
      RECT 15.265 56.85 15.475 58.95 ;
      RECT 15.29 58.95 15.45 61.6 ;
      RECT 17.59 56.6 17.75 56.85 ;
      RECT 17.565 56.85 17.775 58.95 ;
      RECT 17.59 58.95 17.75 61.6 ;
      RECT 18.1 56.6 18.26 59.25 ;
      RECT 18.075 59.25 18.285 61.35 ;
      RECT 18.1 61.35 18.26 61.6 ;
      RECT 18.61 56.6 18.77 56.85 ;
      RECT 18.585 56.85 18.795 58.95 ;
      RECT 18.61 58.95 18.77 61.6 ;
      RECT 19.12 56.6 19.28 59.25 ;
      RECT 19.095 59.25 19.305 61.35 ;
      RECT 19.12 61.35 19.28 61.6 ;
      RECT 19.63 56.6 19.79 56.85 ;
      RECT 19.605 56.85 19.815 58.95 ;
      RECT 19.63 58.95 19.79 61.6 ;
      RECT 20.14 56.6 20.3 59.25 ;
      RECT 20.115 59.25 20.325 61.35 ;
      RECT 20.14 61.35 20.3 61.6 ;
      RECT 20.65 56.6 20.81 56.85 ;
      RECT 20.625 56.85 20.835 58.95 ;
      RECT 20.65 58.95 20.81 61.6 ;
      RECT 21.16 56.6 21.32 59.25 ;
      RECT 21.135 59.25 21.345 61.35 ;
      RECT 21.16 61.35 21.32 61.6 ;
      RECT 21.67 56.6 21.83 56.85 ;
      RECT 21.645 56.85 21.855 58.95 ;
      RECT 21.67 58.95 21.83 61.6 ;
      RECT 22.18 56.6 22.34 59.25 ;
      RECT 22.155 59.25 22.365 61.35 ;
      RECT 22.18 61.35 22.34 61.6 ;
      RECT 22.69 56.6 22.85 56.85 ;
      RECT 22.665 56.85 22.875 58.95 ;
      RECT 22.69 58.95 22.85 61.6 ;
      RECT 23.2 56.6 23.36 59.25 ;
      RECT 23.175 59.25 23.385 61.35 ;
      RECT 23.2 61.35 23.36 61.6 ;
      RECT 23.71 56.6 23.87 56.85 ;
      RECT 23.685 56.85 23.895 58.95 ;
      RECT 23.71 58.95 23.87 61.6 ;
      RECT 24.22 56.6 24.38 59.25 ;
      RECT 24.195 59.25 24.405 61.35 ;
      RECT 24.22 61.35 24.38 61.6 ;
      RECT 24.73 56.6 24.89 56.85 ;
      RECT 24.705 56.85 24.915 58.95 ;
      RECT 24.73 58.95 24.89 61.6 ;
      RECT 25.24 56.6 25.4 59.25 ;
      RECT 25.215 59.25 25.425 61.35 ;
      RECT 25.24 61.35 25.4 61.6 ;
      RECT 25.75 56.6 25.91 56.85 ;
      RECT 25.725 56.85 25.935 58.95 ;
      RECT 25.75 58.95 25.91 61.6 ;
      RECT 26.85 56.6 27.01 56.85 ;
      RECT 26.825 56.85 27.035 58.95 ;
      RECT 26.85 58.95 27.01 61.6 ;
      RECT 27.36 56.6 27.52 59.25 ;
      RECT 27.335 59.25 27.545 61.35 ;
      RECT 27.36 61.35 27.52 61.6 ;
      RECT 27.87 56.6 28.03 56.85 ;
      RECT 27.845 56.85 28.055 58.95 ;
      RECT 27.87 58.95 28.03 61.6 ;
      RECT 28.38 56.6 28.54 59.25 ;
      RECT 28.355 59.25 28.565 61.35 ;
      RECT 28.38 61.35 28.54 61.6 ;
      RECT 28.89 56.6 29.05 56.85 ;
      RECT 28.865 56.85 29.075 58.95 ;
      RECT 28.89 58.95 29.05 61.6 ;
      RECT 4.195 61.81 5.985 62.71 ;
      RECT 7.335 61.81 15.245 62.41 ;
      RECT 12.72 62.41 14.32 62.71 ;
      RECT 17.795 61.81 25.705 62.41 ;
      RECT 18.72 62.41 20.32 62.71 ;
      RECT 27.055 61.81 28.845 62.71 ;
      RECT 8.04 67.03 12 67.33 ;
      RECT 21.04 67.03 25 67.33 ;
      RECT 8.04 69.27 12 69.57 ;
      RECT 21.04 69.27 25 69.57 ;
      RECT 0 0 15.52 0.6 ;
      RECT 17.52 0 33.04 0.6 ;
      RECT 0 0.6 0.6 56.09 ;
      RECT 2.075 55.79 2.845 56.09 ;
      RECT 30.195 55.79 30.965 56.09 ;
      RECT 32.44 0.6 33.04 56.09 ;
      RECT 0 56.09 3.12 56.39 ;
      RECT 29.92 56.09 33.04 56.39 ;
      RECT 1.8 56.39 3.12 56.61 ;
      RECT 29.92 56.39 31.24 56.61 ;
      RECT 1.87 56.61 2.03 61.6 ;
      RECT 2.38 56.61 2.54 61.6 ;
      RECT 2.89 56.61 3.05 61.6 ;
      RECT 29.99 56.61 30.15 61.6 ;
      RECT 30.5 56.61 30.66 61.6 ;
      RECT 31.01 56.61 31.17 61.6 ;
      RECT 0 56.39 0.6 71.37 ;
      RECT 32.44 56.39 33.04 71.37 ;
      RECT 0 71.37 33.04 71.97 ;
    LAYER Metal2 ;
      RECT 0 45.25 15.52 49.85 ;
      RECT 17.52 45.25 33.04 49.85 ;
      RECT 3.27 50.15 15.52 54.75 ;
      RECT 17.52 50.15 29.77 54.75 ;
      RECT 3.57 56.85 15.52 58.95 ;
      RECT 17.52 56.85 29.47 58.95 ;
      RECT 3.92 59.25 15.52 61.35 ;
      RECT 17.52 59.25 29.12 61.35 ;
      RECT 4.195 61.81 5.985 62.71 ;
      RECT 12.72 61.81 14.32 62.71 ;
      RECT 18.72 61.81 20.32 62.71 ;
      RECT 27.055 61.81 28.845 62.71 ;
      RECT 8.12 67.03 11.92 67.33 ;
      RECT 21.12 67.03 24.92 67.33 ;
      RECT 8.04 69.27 12 69.57 ;
      RECT 21.04 69.27 25 69.57 ;
    LAYER Metal3 ;
      RECT 3.07 1 5.07 11.15 ;
      RECT 3.57 11.15 4.57 58.95 ;
      RECT 8.18 50.15 8.78 58.95 ;
      RECT 10.325 50.15 10.925 58.95 ;
      RECT 12.475 50.15 13.075 58.95 ;
      RECT 14.62 50.15 15.22 58.95 ;
      RECT 17.82 50.15 18.42 58.95 ;
      RECT 19.965 50.15 20.565 58.95 ;
      RECT 22.115 50.15 22.715 58.95 ;
      RECT 24.26 50.15 24.86 58.95 ;
      RECT 27.97 1 29.97 11.15 ;
      RECT 28.47 11.15 29.47 58.95 ;
      RECT 4.195 61.81 5.985 62.71 ;
      RECT 27.055 61.81 28.845 62.71 ;
      RECT 18.72 61.81 20.32 64.76 ;
      RECT 12.72 61.81 14.32 66.36 ;
      RECT 9.62 59.25 10.42 63.86 ;
      RECT 9.22 63.86 10.82 64.76 ;
      RECT 9.62 64.76 10.42 67.03 ;
      RECT 8.12 67.03 11.92 67.33 ;
      RECT 22.62 59.25 23.42 65.46 ;
      RECT 22.22 65.46 23.82 66.36 ;
      RECT 22.62 66.36 23.42 67.03 ;
      RECT 21.12 67.03 24.92 67.33 ;
    LAYER Metal4 ;
      RECT 3.57 11.15 4.57 12.15 ;
      RECT 28.47 11.15 29.47 12.15 ;
      RECT 3.57 32.05 4.57 33.05 ;
      RECT 28.47 32.05 29.47 33.05 ;
      RECT 4.195 61.81 5.985 62.71 ;
      RECT 27.055 61.81 28.845 62.71 ;
      RECT 9.22 63.86 12.72 64.76 ;
      RECT 20.32 65.46 23.82 66.36 ;
    LAYER Metal5 ;
      RECT 27.87 10.55 30.07 12.75 ;
      RECT 6.47 1.6 26.57 11.15 ;
      RECT 3.57 11.15 26.57 12.15 ;
      RECT 6.47 12.15 26.57 21.7 ;
      RECT 2.97 31.45 5.17 33.65 ;
      RECT 6.47 22.5 26.57 32.05 ;
      RECT 6.47 32.05 29.47 33.05 ;
      RECT 6.47 33.05 26.57 42.6 ;
    LAYER TopMetal1 ;
      RECT 7.07 2.2 25.97 10.55 ;
      RECT 7.07 10.55 30.07 12.75 ;
      RECT 7.07 12.75 25.97 21.1 ;
      RECT 7.07 23.1 25.97 31.45 ;
      RECT 2.97 31.45 25.97 33.65 ;
      RECT 7.07 33.65 25.97 42 ;
  END
END rxo_core

END LIBRARY
