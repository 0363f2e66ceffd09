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
  SIZE 33.04 BY 57.57 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 8.02 55.17 25.02 55.97 ;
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
        RECT 9.62 52.06 10.42 52.46 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.62 52.06 23.42 52.46 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.195 47.41 5.985 48.01 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.055 47.41 28.845 48.01 ;
    END
  END CN
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.96 29.1 5.96 30.1 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.08 29.1 28.08 30.1 ;
    END
  END SN
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.64 29.79 24.4 30.39 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 8.25 30.6 8.41 30.85 ;
      RECT 8.225 30.85 8.435 35.45 ;
      RECT 8.25 35.45 8.41 40.6 ;
      RECT 9.13 30.6 9.29 35.75 ;
      RECT 9.105 35.75 9.315 40.35 ;
      RECT 9.13 40.35 9.29 40.6 ;
      RECT 10.01 30.6 10.17 30.85 ;
      RECT 9.985 30.85 10.195 35.45 ;
      RECT 10.01 35.45 10.17 40.6 ;
      RECT 10.89 30.6 11.05 35.75 ;
      RECT 10.865 35.75 11.075 40.35 ;
      RECT 10.89 40.35 11.05 40.6 ;
      RECT 11.77 30.6 11.93 30.85 ;
      RECT 11.745 30.85 11.955 35.45 ;
      RECT 11.77 35.45 11.93 40.6 ;
      RECT 12.65 30.6 12.81 35.75 ;
      RECT 12.625 35.75 12.835 40.35 ;
      RECT 12.65 40.35 12.81 40.6 ;
      RECT 13.53 30.6 13.69 30.85 ;
      RECT 13.505 30.85 13.715 35.45 ;
      RECT 13.53 35.45 13.69 40.6 ;
      RECT 14.41 30.6 14.57 35.75 ;
      RECT 14.385 35.75 14.595 40.35 ;
      RECT 14.41 40.35 14.57 40.6 ;
      RECT 15.29 30.6 15.45 30.85 ;
      RECT 15.265 30.85 15.475 35.45 ;
      RECT 15.29 35.45 15.45 40.6 ;
      RECT 17.59 30.6 17.75 30.85 ;
      RECT 17.565 30.85 17.775 35.45 ;
      RECT 17.59 35.45 17.75 40.6 ;
      RECT 18.47 30.6 18.63 35.75 ;
      RECT 18.445 35.75 18.655 40.35 ;
      RECT 18.47 40.35 18.63 40.6 ;
      RECT 19.35 30.6 19.51 30.85 ;
      RECT 19.325 30.85 19.535 35.45 ;
      RECT 19.35 35.45 19.51 40.6 ;
      RECT 20.23 30.6 20.39 35.75 ;
      RECT 20.205 35.75 20.415 40.35 ;
      RECT 20.23 40.35 20.39 40.6 ;
      RECT 21.11 30.6 21.27 30.85 ;
      RECT 21.085 30.85 21.295 35.45 ;
      RECT 21.11 35.45 21.27 40.6 ;
      RECT 21.99 30.6 22.15 35.75 ;
      RECT 21.965 35.75 22.175 40.35 ;
      RECT 21.99 40.35 22.15 40.6 ;
      RECT 22.87 30.6 23.03 30.85 ;
      RECT 22.845 30.85 23.055 35.45 ;
      RECT 22.87 35.45 23.03 40.6 ;
      RECT 23.75 30.6 23.91 35.75 ;
      RECT 23.725 35.75 23.935 40.35 ;
      RECT 23.75 40.35 23.91 40.6 ;
      RECT 24.63 30.6 24.79 30.85 ;
      RECT 24.605 30.85 24.815 35.45 ;
      RECT 24.63 35.45 24.79 40.6 ;
      RECT 3.99 42.2 4.15 42.45 ;
      RECT 3.965 42.45 4.175 44.55 ;
      RECT 3.99 44.55 4.15 47.2 ;
      RECT 4.5 42.2 4.66 44.85 ;
      RECT 4.475 44.85 4.685 46.95 ;
      RECT 4.5 46.95 4.66 47.2 ;
      RECT 5.01 42.2 5.17 42.45 ;
      RECT 4.985 42.45 5.195 44.55 ;
      RECT 5.01 44.55 5.17 47.2 ;
      RECT 5.52 42.2 5.68 44.85 ;
      RECT 5.495 44.85 5.705 46.95 ;
      RECT 5.52 46.95 5.68 47.2 ;
      RECT 6.03 42.2 6.19 42.45 ;
      RECT 6.005 42.45 6.215 44.55 ;
      RECT 6.03 44.55 6.19 47.2 ;
      RECT 7.13 42.2 7.29 42.45 ;
      RECT 7.105 42.45 7.315 44.55 ;
      RECT 7.13 44.55 7.29 47.2 ;
      RECT 7.64 42.2 7.8 44.85 ;
      RECT 7.615 44.85 7.825 46.95 ;
      RECT 7.64 46.95 7.8 47.2 ;
      RECT 8.15 42.2 8.31 42.45 ;
      RECT 8.125 42.45 8.335 44.55 ;
      RECT 8.15 44.55 8.31 47.2 ;
      RECT 8.66 42.2 8.82 44.85 ;
      RECT 8.635 44.85 8.845 46.95 ;
      RECT 8.66 46.95 8.82 47.2 ;
      RECT 9.17 42.2 9.33 42.45 ;
      RECT 9.145 42.45 9.355 44.55 ;
      RECT 9.17 44.55 9.33 47.2 ;
      RECT 9.68 42.2 9.84 44.85 ;
      RECT 9.655 44.85 9.865 46.95 ;
      RECT 9.68 46.95 9.84 47.2 ;
      RECT 10.19 42.2 10.35 42.45 ;
      RECT 10.165 42.45 10.375 44.55 ;
      RECT 10.19 44.55 10.35 47.2 ;
      RECT 10.7 42.2 10.86 44.85 ;
      RECT 10.675 44.85 10.885 46.95 ;
      RECT 10.7 46.95 10.86 47.2 ;
      RECT 11.21 42.2 11.37 42.45 ;
      RECT 11.185 42.45 11.395 44.55 ;
      RECT 11.21 44.55 11.37 47.2 ;
      RECT 11.72 42.2 11.88 44.85 ;
      RECT 11.695 44.85 11.905 46.95 ;
      RECT 11.72 46.95 11.88 47.2 ;
      RECT 12.23 42.2 12.39 42.45 ;
      RECT 12.205 42.45 12.415 44.55 ;
      RECT 12.23 44.55 12.39 47.2 ;
      RECT 12.74 42.2 12.9 44.85 ;
      RECT 12.715 44.85 12.925 46.95 ;
      RECT 12.74 46.95 12.9 47.2 ;
      RECT 13.25 42.2 13.41 42.45 ;
      RECT 13.225 42.45 13.435 44.55 ;
      RECT 13.25 44.55 13.41 47.2 ;
      RECT 13.76 42.2 13.92 44.85 ;
      RECT 13.735 44.85 13.945 46.95 ;
      RECT 13.76 46.95 13.92 47.2 ;
      RECT 14.27 42.2 14.43 42.45 ;
      RECT 14.245 42.45 14.455 44.55 ;
      RECT 14.27 44.55 14.43 47.2 ;
      RECT 14.78 42.2 14.94 44.85 ;
      RECT 14.755 44.85 14.965 46.95 ;
      RECT 14.78 46.95 14.94 47.2 ;
      RECT 15.29 42.2 15.45 42.45 ;
      RECT 15.265 42.45 15.475 44.55 ;
      RECT 15.29 44.55 15.45 47.2 ;
      RECT 17.59 42.2 17.75 42.45 ;
      RECT 17.565 42.45 17.775 44.55 ;
      RECT 17.59 44.55 17.75 47.2 ;
      RECT 18.1 42.2 18.26 44.85 ;
      RECT 18.075 44.85 18.285 46.95 ;
      RECT 18.1 46.95 18.26 47.2 ;
      RECT 18.61 42.2 18.77 42.45 ;
      RECT 18.585 42.45 18.795 44.55 ;
      RECT 18.61 44.55 18.77 47.2 ;
      RECT 19.12 42.2 19.28 44.85 ;
      RECT 19.095 44.85 19.305 46.95 ;
      RECT 19.12 46.95 19.28 47.2 ;
      RECT 19.63 42.2 19.79 42.45 ;
      RECT 19.605 42.45 19.815 44.55 ;
      RECT 19.63 44.55 19.79 47.2 ;
      RECT 20.14 42.2 20.3 44.85 ;
      RECT 20.115 44.85 20.325 46.95 ;
      RECT 20.14 46.95 20.3 47.2 ;
      RECT 20.65 42.2 20.81 42.45 ;
      RECT 20.625 42.45 20.835 44.55 ;
      RECT 20.65 44.55 20.81 47.2 ;
      RECT 21.16 42.2 21.32 44.85 ;
      RECT 21.135 44.85 21.345 46.95 ;
      RECT 21.16 46.95 21.32 47.2 ;
      RECT 21.67 42.2 21.83 42.45 ;
      RECT 21.645 42.45 21.855 44.55 ;
      RECT 21.67 44.55 21.83 47.2 ;
      RECT 22.18 42.2 22.34 44.85 ;
      RECT 22.155 44.85 22.365 46.95 ;
      RECT 22.18 46.95 22.34 47.2 ;
      RECT 22.69 42.2 22.85 42.45 ;
      RECT 22.665 42.45 22.875 44.55 ;
      RECT 22.69 44.55 22.85 47.2 ;
      RECT 23.2 42.2 23.36 44.85 ;
      RECT 23.175 44.85 23.385 46.95 ;
      RECT 23.2 46.95 23.36 47.2 ;
      RECT 23.71 42.2 23.87 42.45 ;
      RECT 23.685 42.45 23.895 44.55 ;
      RECT 23.71 44.55 23.87 47.2 ;
      RECT 24.22 42.2 24.38 44.85 ;
      RECT 24.195 44.85 24.405 46.95 ;
      RECT 24.22 46.95 24.38 47.2 ;
      RECT 24.73 42.2 24.89 42.45 ;
      RECT 24.705 42.45 24.915 44.55 ;
      RECT 24.73 44.55 24.89 47.2 ;
      RECT 25.24 42.2 25.4 44.85 ;
      RECT 25.215 44.85 25.425 46.95 ;
      RECT 25.24 46.95 25.4 47.2 ;
      RECT 25.75 42.2 25.91 42.45 ;
      RECT 25.725 42.45 25.935 44.55 ;
      RECT 25.75 44.55 25.91 47.2 ;
      RECT 26.85 42.2 27.01 42.45 ;
      RECT 26.825 42.45 27.035 44.55 ;
      RECT 26.85 44.55 27.01 47.2 ;
      RECT 27.36 42.2 27.52 44.85 ;
      RECT 27.335 44.85 27.545 46.95 ;
      RECT 27.36 46.95 27.52 47.2 ;
      RECT 27.87 42.2 28.03 42.45 ;
      RECT 27.845 42.45 28.055 44.55 ;
      RECT 27.87 44.55 28.03 47.2 ;
      RECT 28.38 42.2 28.54 44.85 ;
      RECT 28.355 44.85 28.565 46.95 ;
      RECT 28.38 46.95 28.54 47.2 ;
      RECT 28.89 42.2 29.05 42.45 ;
      RECT 28.865 42.45 29.075 44.55 ;
      RECT 28.89 44.55 29.05 47.2 ;
      RECT 7.335 47.41 15.245 48.01 ;
      RECT 12.72 48.01 14.32 48.31 ;
      RECT 17.795 47.41 25.705 48.01 ;
      RECT 18.72 48.01 20.32 48.31 ;
      RECT 8.04 52.63 12 52.93 ;
      RECT 21.04 52.63 25 52.93 ;
      RECT 8.04 54.87 12 55.17 ;
      RECT 21.04 54.87 25 55.17 ;
      RECT 0 0 15.52 0.6 ;
      RECT 17.52 0 33.04 0.6 ;
      RECT 0 0.6 0.6 41.69 ;
      RECT 2.075 41.39 2.845 41.69 ;
      RECT 30.195 41.39 30.965 41.69 ;
      RECT 32.44 0.6 33.04 41.69 ;
      RECT 0 41.69 3.12 41.99 ;
      RECT 29.92 41.69 33.04 41.99 ;
      RECT 1.8 41.99 3.12 42.21 ;
      RECT 29.92 41.99 31.24 42.21 ;
      RECT 1.87 42.21 2.03 47.2 ;
      RECT 2.38 42.21 2.54 47.2 ;
      RECT 2.89 42.21 3.05 47.2 ;
      RECT 29.99 42.21 30.15 47.2 ;
      RECT 30.5 42.21 30.66 47.2 ;
      RECT 31.01 42.21 31.17 47.2 ;
      RECT 0 41.99 0.6 56.97 ;
      RECT 32.44 41.99 33.04 56.97 ;
      RECT 0 56.97 33.04 57.57 ;
    LAYER Metal2 ;
      RECT 0 30.85 15.52 35.45 ;
      RECT 17.52 30.85 33.04 35.45 ;
      RECT 4.66 35.75 15.52 40.35 ;
      RECT 17.52 35.75 28.38 40.35 ;
      RECT 3.92 42.45 15.52 44.55 ;
      RECT 17.52 42.45 29.12 44.55 ;
      RECT 3.92 44.85 15.52 46.95 ;
      RECT 17.52 44.85 29.12 46.95 ;
      RECT 12.72 47.41 14.32 48.31 ;
      RECT 18.72 47.41 20.32 48.31 ;
      RECT 8.12 52.63 11.92 52.93 ;
      RECT 21.12 52.63 24.92 52.93 ;
      RECT 8.04 54.87 12 55.17 ;
      RECT 21.04 54.87 25 55.17 ;
    LAYER Metal3 ;
      RECT 4.96 6.55 5.96 29.1 ;
      RECT 27.08 6.55 28.08 29.1 ;
      RECT 4.96 30.1 5.96 44.55 ;
      RECT 8.18 35.75 8.78 44.55 ;
      RECT 10.325 35.75 10.925 44.55 ;
      RECT 12.475 35.75 13.075 44.55 ;
      RECT 14.62 35.75 15.22 44.55 ;
      RECT 17.82 35.75 18.42 44.55 ;
      RECT 19.965 35.75 20.565 44.55 ;
      RECT 22.115 35.75 22.715 44.55 ;
      RECT 24.26 35.75 24.86 44.55 ;
      RECT 27.08 30.1 28.08 44.55 ;
      RECT 18.72 47.41 20.32 50.36 ;
      RECT 12.72 47.41 14.32 51.96 ;
      RECT 9.62 44.85 10.42 49.46 ;
      RECT 9.22 49.46 10.82 50.36 ;
      RECT 9.62 50.36 10.42 52.06 ;
      RECT 22.62 44.85 23.42 51.06 ;
      RECT 22.22 51.06 23.82 51.96 ;
      RECT 22.62 51.96 23.42 52.06 ;
      RECT 9.62 52.46 10.42 52.63 ;
      RECT 8.12 52.63 11.92 52.93 ;
      RECT 22.62 52.46 23.42 52.63 ;
      RECT 21.12 52.63 24.92 52.93 ;
    LAYER Metal4 ;
      RECT 4.96 7.55 5.96 8.55 ;
      RECT 27.08 7.55 28.08 8.55 ;
      RECT 4.96 21.25 5.96 22.25 ;
      RECT 27.08 21.25 28.08 22.25 ;
      RECT 9.22 49.46 20.32 50.36 ;
      RECT 12.72 51.06 23.82 51.96 ;
    LAYER Metal5 ;
      RECT 26.48 6.95 28.68 9.15 ;
      RECT 10.07 1.6 22.97 7.55 ;
      RECT 4.96 7.55 22.97 8.55 ;
      RECT 10.07 8.55 22.97 14.5 ;
      RECT 4.36 20.65 6.56 22.85 ;
      RECT 10.07 15.3 22.97 21.25 ;
      RECT 10.07 21.25 28.08 22.25 ;
      RECT 10.07 22.25 22.97 28.2 ;
    LAYER TopMetal1 ;
      RECT 10.85 2.38 22.19 6.95 ;
      RECT 10.85 6.95 28.68 9.15 ;
      RECT 10.85 9.15 22.19 13.72 ;
      RECT 10.85 16.08 22.19 20.65 ;
      RECT 4.36 20.65 22.19 22.85 ;
      RECT 10.85 22.85 22.19 27.42 ;
  END
END rxo_core

END LIBRARY
