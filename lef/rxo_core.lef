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
  SIZE 33.04 BY 59.17 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 56.77 33.04 57.57 ;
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
        RECT 12.72 51.06 20.32 51.96 ;
    END
  END OP
  PIN ON
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 12.72 52.66 20.32 53.56 ;
    END
  END ON
  PIN CP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.195 49.01 5.985 49.91 ;
    END
  END CP
  PIN CN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 27.055 49.01 28.845 49.91 ;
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
        RECT 0 31.39 33.04 31.99 ;
    END
  END NB
  OBS
    LAYER Metal1 ;
      RECT 8.64 31.39 24.4 31.99 ;
      RECT 8.25 32.2 8.41 32.45 ;
      RECT 8.225 32.45 8.435 37.05 ;
      RECT 8.25 37.05 8.41 42.2 ;
      RECT 9.13 32.2 9.29 37.35 ;
      RECT 9.105 37.35 9.315 41.95 ;
      RECT 9.13 41.95 9.29 42.2 ;
      RECT 10.01 32.2 10.17 32.45 ;
      RECT 9.985 32.45 10.195 37.05 ;
      RECT 10.01 37.05 10.17 42.2 ;
      RECT 10.89 32.2 11.05 37.35 ;
      RECT 10.865 37.35 11.075 41.95 ;
      RECT 10.89 41.95 11.05 42.2 ;
      RECT 11.77 32.2 11.93 32.45 ;
      RECT 11.745 32.45 11.955 37.05 ;
      RECT 11.77 37.05 11.93 42.2 ;
      RECT 12.65 32.2 12.81 37.35 ;
      RECT 12.625 37.35 12.835 41.95 ;
      RECT 12.65 41.95 12.81 42.2 ;
      RECT 13.53 32.2 13.69 32.45 ;
      RECT 13.505 32.45 13.715 37.05 ;
      RECT 13.53 37.05 13.69 42.2 ;
      RECT 14.41 32.2 14.57 37.35 ;
      RECT 14.385 37.35 14.595 41.95 ;
      RECT 14.41 41.95 14.57 42.2 ;
      RECT 15.29 32.2 15.45 32.45 ;
      RECT 15.265 32.45 15.475 37.05 ;
      RECT 15.29 37.05 15.45 42.2 ;
      RECT 17.59 32.2 17.75 32.45 ;
      RECT 17.565 32.45 17.775 37.05 ;
      RECT 17.59 37.05 17.75 42.2 ;
      RECT 18.47 32.2 18.63 37.35 ;
      RECT 18.445 37.35 18.655 41.95 ;
      RECT 18.47 41.95 18.63 42.2 ;
      RECT 19.35 32.2 19.51 32.45 ;
      RECT 19.325 32.45 19.535 37.05 ;
      RECT 19.35 37.05 19.51 42.2 ;
      RECT 20.23 32.2 20.39 37.35 ;
      RECT 20.205 37.35 20.415 41.95 ;
      RECT 20.23 41.95 20.39 42.2 ;
      RECT 21.11 32.2 21.27 32.45 ;
      RECT 21.085 32.45 21.295 37.05 ;
      RECT 21.11 37.05 21.27 42.2 ;
      RECT 21.99 32.2 22.15 37.35 ;
      RECT 21.965 37.35 22.175 41.95 ;
      RECT 21.99 41.95 22.15 42.2 ;
      RECT 22.87 32.2 23.03 32.45 ;
      RECT 22.845 32.45 23.055 37.05 ;
      RECT 22.87 37.05 23.03 42.2 ;
      RECT 23.75 32.2 23.91 37.35 ;
      RECT 23.725 37.35 23.935 41.95 ;
      RECT 23.75 41.95 23.91 42.2 ;
      RECT 24.63 32.2 24.79 32.45 ;
      RECT 24.605 32.45 24.815 37.05 ;
      RECT 24.63 37.05 24.79 42.2 ;
      RECT 3.99 43.8 4.15 44.05 ;
      RECT 3.965 44.05 4.175 46.15 ;
      RECT 3.99 46.15 4.15 48.8 ;
      RECT 4.5 43.8 4.66 46.45 ;
      RECT 4.475 46.45 4.685 48.55 ;
      RECT 4.5 48.55 4.66 48.8 ;
      RECT 5.01 43.8 5.17 44.05 ;
      RECT 4.985 44.05 5.195 46.15 ;
      RECT 5.01 46.15 5.17 48.8 ;
      RECT 5.52 43.8 5.68 46.45 ;
      RECT 5.495 46.45 5.705 48.55 ;
      RECT 5.52 48.55 5.68 48.8 ;
      RECT 6.03 43.8 6.19 44.05 ;
      RECT 6.005 44.05 6.215 46.15 ;
      RECT 6.03 46.15 6.19 48.8 ;
      RECT 7.13 43.8 7.29 44.05 ;
      RECT 7.105 44.05 7.315 46.15 ;
      RECT 7.13 46.15 7.29 48.8 ;
      RECT 7.64 43.8 7.8 46.45 ;
      RECT 7.615 46.45 7.825 48.55 ;
      RECT 7.64 48.55 7.8 48.8 ;
      RECT 8.15 43.8 8.31 44.05 ;
      RECT 8.125 44.05 8.335 46.15 ;
      RECT 8.15 46.15 8.31 48.8 ;
      RECT 8.66 43.8 8.82 46.45 ;
      RECT 8.635 46.45 8.845 48.55 ;
      RECT 8.66 48.55 8.82 48.8 ;
      RECT 9.17 43.8 9.33 44.05 ;
      RECT 9.145 44.05 9.355 46.15 ;
      RECT 9.17 46.15 9.33 48.8 ;
      RECT 9.68 43.8 9.84 46.45 ;
      RECT 9.655 46.45 9.865 48.55 ;
      RECT 9.68 48.55 9.84 48.8 ;
      RECT 10.19 43.8 10.35 44.05 ;
      RECT 10.165 44.05 10.375 46.15 ;
      RECT 10.19 46.15 10.35 48.8 ;
      RECT 10.7 43.8 10.86 46.45 ;
      RECT 10.675 46.45 10.885 48.55 ;
      RECT 10.7 48.55 10.86 48.8 ;
      RECT 11.21 43.8 11.37 44.05 ;
      RECT 11.185 44.05 11.395 46.15 ;
      RECT 11.21 46.15 11.37 48.8 ;
      RECT 11.72 43.8 11.88 46.45 ;
      RECT 11.695 46.45 11.905 48.55 ;
      RECT 11.72 48.55 11.88 48.8 ;
      RECT 12.23 43.8 12.39 44.05 ;
      RECT 12.205 44.05 12.415 46.15 ;
      RECT 12.23 46.15 12.39 48.8 ;
      RECT 12.74 43.8 12.9 46.45 ;
      RECT 12.715 46.45 12.925 48.55 ;
      RECT 12.74 48.55 12.9 48.8 ;
      RECT 13.25 43.8 13.41 44.05 ;
      RECT 13.225 44.05 13.435 46.15 ;
      RECT 13.25 46.15 13.41 48.8 ;
      RECT 13.76 43.8 13.92 46.45 ;
      RECT 13.735 46.45 13.945 48.55 ;
      RECT 13.76 48.55 13.92 48.8 ;
      RECT 14.27 43.8 14.43 44.05 ;
      RECT 14.245 44.05 14.455 46.15 ;
      RECT 14.27 46.15 14.43 48.8 ;
      RECT 14.78 43.8 14.94 46.45 ;
      RECT 14.755 46.45 14.965 48.55 ;
      RECT 14.78 48.55 14.94 48.8 ;
      RECT 15.29 43.8 15.45 44.05 ;
      RECT 15.265 44.05 15.475 46.15 ;
      RECT 15.29 46.15 15.45 48.8 ;
      RECT 17.59 43.8 17.75 44.05 ;
      RECT 17.565 44.05 17.775 46.15 ;
      RECT 17.59 46.15 17.75 48.8 ;
      RECT 18.1 43.8 18.26 46.45 ;
      RECT 18.075 46.45 18.285 48.55 ;
      RECT 18.1 48.55 18.26 48.8 ;
      RECT 18.61 43.8 18.77 44.05 ;
      RECT 18.585 44.05 18.795 46.15 ;
      RECT 18.61 46.15 18.77 48.8 ;
      RECT 19.12 43.8 19.28 46.45 ;
      RECT 19.095 46.45 19.305 48.55 ;
      RECT 19.12 48.55 19.28 48.8 ;
      RECT 19.63 43.8 19.79 44.05 ;
      RECT 19.605 44.05 19.815 46.15 ;
      RECT 19.63 46.15 19.79 48.8 ;
      RECT 20.14 43.8 20.3 46.45 ;
      RECT 20.115 46.45 20.325 48.55 ;
      RECT 20.14 48.55 20.3 48.8 ;
      RECT 20.65 43.8 20.81 44.05 ;
      RECT 20.625 44.05 20.835 46.15 ;
      RECT 20.65 46.15 20.81 48.8 ;
      RECT 21.16 43.8 21.32 46.45 ;
      RECT 21.135 46.45 21.345 48.55 ;
      RECT 21.16 48.55 21.32 48.8 ;
      RECT 21.67 43.8 21.83 44.05 ;
      RECT 21.645 44.05 21.855 46.15 ;
      RECT 21.67 46.15 21.83 48.8 ;
      RECT 22.18 43.8 22.34 46.45 ;
      RECT 22.155 46.45 22.365 48.55 ;
      RECT 22.18 48.55 22.34 48.8 ;
      RECT 22.69 43.8 22.85 44.05 ;
      RECT 22.665 44.05 22.875 46.15 ;
      RECT 22.69 46.15 22.85 48.8 ;
      RECT 23.2 43.8 23.36 46.45 ;
      RECT 23.175 46.45 23.385 48.55 ;
      RECT 23.2 48.55 23.36 48.8 ;
      RECT 23.71 43.8 23.87 44.05 ;
      RECT 23.685 44.05 23.895 46.15 ;
      RECT 23.71 46.15 23.87 48.8 ;
      RECT 24.22 43.8 24.38 46.45 ;
      RECT 24.195 46.45 24.405 48.55 ;
      RECT 24.22 48.55 24.38 48.8 ;
      RECT 24.73 43.8 24.89 44.05 ;
      RECT 24.705 44.05 24.915 46.15 ;
      RECT 24.73 46.15 24.89 48.8 ;
      RECT 25.24 43.8 25.4 46.45 ;
      RECT 25.215 46.45 25.425 48.55 ;
      RECT 25.24 48.55 25.4 48.8 ;
      RECT 25.75 43.8 25.91 44.05 ;
      RECT 25.725 44.05 25.935 46.15 ;
      RECT 25.75 46.15 25.91 48.8 ;
      RECT 26.85 43.8 27.01 44.05 ;
      RECT 26.825 44.05 27.035 46.15 ;
      RECT 26.85 46.15 27.01 48.8 ;
      RECT 27.36 43.8 27.52 46.45 ;
      RECT 27.335 46.45 27.545 48.55 ;
      RECT 27.36 48.55 27.52 48.8 ;
      RECT 27.87 43.8 28.03 44.05 ;
      RECT 27.845 44.05 28.055 46.15 ;
      RECT 27.87 46.15 28.03 48.8 ;
      RECT 28.38 43.8 28.54 46.45 ;
      RECT 28.355 46.45 28.565 48.55 ;
      RECT 28.38 48.55 28.54 48.8 ;
      RECT 28.89 43.8 29.05 44.05 ;
      RECT 28.865 44.05 29.075 46.15 ;
      RECT 28.89 46.15 29.05 48.8 ;
      RECT 4.195 49.01 5.985 49.91 ;
      RECT 7.335 49.01 15.245 49.61 ;
      RECT 12.72 49.61 14.32 49.91 ;
      RECT 17.795 49.01 25.705 49.61 ;
      RECT 18.72 49.61 20.32 49.91 ;
      RECT 27.055 49.01 28.845 49.91 ;
      RECT 8.04 54.23 12 54.53 ;
      RECT 21.04 54.23 25 54.53 ;
      RECT 8.04 56.47 12 56.77 ;
      RECT 21.04 56.47 25 56.77 ;
      RECT 0 0 15.52 0.6 ;
      RECT 17.52 0 33.04 0.6 ;
      RECT 0 0.6 0.6 43.29 ;
      RECT 2.075 42.99 2.845 43.29 ;
      RECT 30.195 42.99 30.965 43.29 ;
      RECT 32.44 0.6 33.04 43.29 ;
      RECT 0 43.29 3.12 43.59 ;
      RECT 29.92 43.29 33.04 43.59 ;
      RECT 1.8 43.59 3.12 43.81 ;
      RECT 29.92 43.59 31.24 43.81 ;
      RECT 1.87 43.81 2.03 48.8 ;
      RECT 2.38 43.81 2.54 48.8 ;
      RECT 2.89 43.81 3.05 48.8 ;
      RECT 29.99 43.81 30.15 48.8 ;
      RECT 30.5 43.81 30.66 48.8 ;
      RECT 31.01 43.81 31.17 48.8 ;
      RECT 0 43.59 0.6 58.57 ;
      RECT 32.44 43.59 33.04 58.57 ;
      RECT 0 58.57 33.04 59.17 ;
    LAYER Metal2 ;
      RECT 0 32.45 15.52 37.05 ;
      RECT 17.52 32.45 33.04 37.05 ;
      RECT 4.66 37.35 15.52 41.95 ;
      RECT 17.52 37.35 28.38 41.95 ;
      RECT 3.92 44.05 15.52 46.15 ;
      RECT 17.52 44.05 29.12 46.15 ;
      RECT 3.92 46.45 15.52 48.55 ;
      RECT 17.52 46.45 29.12 48.55 ;
      RECT 4.195 49.01 5.985 49.91 ;
      RECT 12.72 49.01 14.32 49.91 ;
      RECT 18.72 49.01 20.32 49.91 ;
      RECT 27.055 49.01 28.845 49.91 ;
      RECT 8.12 54.23 11.92 54.53 ;
      RECT 21.12 54.23 24.92 54.53 ;
      RECT 8.04 56.47 12 56.77 ;
      RECT 21.04 56.47 25 56.77 ;
    LAYER Metal3 ;
      RECT 4.46 1 6.46 7.95 ;
      RECT 4.96 7.95 5.96 46.15 ;
      RECT 8.18 37.35 8.78 46.15 ;
      RECT 10.325 37.35 10.925 46.15 ;
      RECT 12.475 37.35 13.075 46.15 ;
      RECT 14.62 37.35 15.22 46.15 ;
      RECT 17.82 37.35 18.42 46.15 ;
      RECT 19.965 37.35 20.565 46.15 ;
      RECT 22.115 37.35 22.715 46.15 ;
      RECT 24.26 37.35 24.86 46.15 ;
      RECT 26.58 1 28.58 7.95 ;
      RECT 27.08 7.95 28.08 46.15 ;
      RECT 4.195 49.01 5.985 49.91 ;
      RECT 27.055 49.01 28.845 49.91 ;
      RECT 18.72 49.01 20.32 51.96 ;
      RECT 12.72 49.01 14.32 53.56 ;
      RECT 9.62 46.45 10.42 51.06 ;
      RECT 9.22 51.06 10.82 51.96 ;
      RECT 9.62 51.96 10.42 54.23 ;
      RECT 8.12 54.23 11.92 54.53 ;
      RECT 22.62 46.45 23.42 52.66 ;
      RECT 22.22 52.66 23.82 53.56 ;
      RECT 22.62 53.56 23.42 54.23 ;
      RECT 21.12 54.23 24.92 54.53 ;
    LAYER Metal4 ;
      RECT 4.96 7.95 5.96 8.95 ;
      RECT 27.08 7.95 28.08 8.95 ;
      RECT 4.96 22.45 5.96 23.45 ;
      RECT 27.08 22.45 28.08 23.45 ;
      RECT 4.195 49.01 5.985 49.91 ;
      RECT 27.055 49.01 28.845 49.91 ;
      RECT 9.22 51.06 12.72 51.96 ;
      RECT 20.32 52.66 23.82 53.56 ;
    LAYER Metal5 ;
      RECT 26.48 7.35 28.68 9.55 ;
      RECT 9.67 1.6 23.37 7.95 ;
      RECT 4.96 7.95 23.37 8.95 ;
      RECT 9.67 8.95 23.37 15.3 ;
      RECT 4.36 21.85 6.56 24.05 ;
      RECT 9.67 16.1 23.37 22.45 ;
      RECT 9.67 22.45 28.08 23.45 ;
      RECT 9.67 23.45 23.37 29.8 ;
    LAYER TopMetal1 ;
      RECT 10.22 2.15 22.82 7.35 ;
      RECT 10.22 7.35 28.68 9.55 ;
      RECT 10.22 9.55 22.82 14.75 ;
      RECT 10.22 16.65 22.82 21.85 ;
      RECT 4.36 21.85 22.82 24.05 ;
      RECT 10.22 24.05 22.82 29.25 ;
  END
END rxo_core

END LIBRARY
