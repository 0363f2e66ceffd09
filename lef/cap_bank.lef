VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO cap_bank
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_bank 0 0 ;
  SIZE 53.7 BY 123.2 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.21 120 21.07 123.2 ;
      LAYER Metal4 ;
        RECT 14.21 120 21.07 123.2 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 120 39.49 123.2 ;
      LAYER Metal4 ;
        RECT 32.63 120 39.49 123.2 ;
    END
  END SN
  PIN B0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.7 0 25 1.05 ;
    END
  END B0
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.7 0 29 1.05 ;
    END
  END B1
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.7 0 26 0.5 ;
    END
  END B2
  PIN K0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.7 0 28 0.5 ;
    END
  END K0
  PIN K1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.7 0 27 0.5 ;
    END
  END K1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 25.85 0 27.85 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 28.375 4.185 29.35 4.21 ;
      RECT 24.35 4.21 29.35 4.37 ;
      RECT 28.375 4.37 29.35 4.395 ;
      RECT 24.35 4.695 25.325 4.72 ;
      RECT 24.35 4.72 29.35 4.88 ;
      RECT 24.35 4.88 25.325 4.905 ;
      RECT 28.375 5.205 29.35 5.23 ;
      RECT 24.35 5.23 29.35 5.39 ;
      RECT 28.375 5.39 29.35 5.415 ;
      RECT 21.64 4.18 23.14 5.42 ;
      RECT 30.56 4.18 32.06 5.42 ;
      RECT 23.54 3.29 30.16 3.89 ;
      RECT 23.54 3.89 24.14 5.71 ;
      RECT 29.56 3.89 30.16 5.71 ;
      RECT 23.54 5.71 30.16 6.31 ;
      RECT 28.375 13.185 29.35 13.21 ;
      RECT 24.35 13.21 29.35 13.37 ;
      RECT 28.375 13.37 29.35 13.395 ;
      RECT 24.35 13.695 25.325 13.72 ;
      RECT 24.35 13.72 29.35 13.88 ;
      RECT 24.35 13.88 25.325 13.905 ;
      RECT 28.375 14.205 29.35 14.23 ;
      RECT 24.35 14.23 29.35 14.39 ;
      RECT 28.375 14.39 29.35 14.415 ;
      RECT 21.64 13.18 23.14 14.42 ;
      RECT 30.56 13.18 32.06 14.42 ;
      RECT 23.54 12.29 30.16 12.89 ;
      RECT 23.54 12.89 24.14 14.71 ;
      RECT 29.56 12.89 30.16 14.71 ;
      RECT 23.54 14.71 30.16 15.31 ;
      RECT 24.35 22.185 25.325 22.21 ;
      RECT 24.35 22.21 29.35 22.37 ;
      RECT 24.35 22.37 25.325 22.395 ;
      RECT 28.375 22.695 29.35 22.72 ;
      RECT 24.35 22.72 29.35 22.88 ;
      RECT 28.375 22.88 29.35 22.905 ;
      RECT 24.35 23.205 25.325 23.23 ;
      RECT 24.35 23.23 29.35 23.39 ;
      RECT 24.35 23.39 25.325 23.415 ;
      RECT 21.64 22.18 23.14 23.42 ;
      RECT 30.56 22.18 32.06 23.42 ;
      RECT 23.54 21.29 30.16 21.89 ;
      RECT 23.54 21.89 24.14 23.71 ;
      RECT 29.56 21.89 30.16 23.71 ;
      RECT 23.54 23.71 30.16 24.31 ;
      RECT 28.375 31.185 29.35 31.21 ;
      RECT 24.35 31.21 29.35 31.37 ;
      RECT 28.375 31.37 29.35 31.395 ;
      RECT 24.35 31.695 25.325 31.72 ;
      RECT 24.35 31.72 29.35 31.88 ;
      RECT 24.35 31.88 25.325 31.905 ;
      RECT 28.375 32.205 29.35 32.23 ;
      RECT 24.35 32.23 29.35 32.39 ;
      RECT 28.375 32.39 29.35 32.415 ;
      RECT 21.64 31.18 23.14 32.42 ;
      RECT 30.56 31.18 32.06 32.42 ;
      RECT 23.54 30.29 30.16 30.89 ;
      RECT 23.54 30.89 24.14 32.71 ;
      RECT 29.56 30.89 30.16 32.71 ;
      RECT 23.54 32.71 30.16 33.31 ;
      RECT 24.35 40.185 25.325 40.21 ;
      RECT 24.35 40.21 29.35 40.37 ;
      RECT 24.35 40.37 25.325 40.395 ;
      RECT 28.375 40.695 29.35 40.72 ;
      RECT 24.35 40.72 29.35 40.88 ;
      RECT 28.375 40.88 29.35 40.905 ;
      RECT 24.35 41.205 25.325 41.23 ;
      RECT 24.35 41.23 29.35 41.39 ;
      RECT 24.35 41.39 25.325 41.415 ;
      RECT 21.64 40.18 23.14 41.42 ;
      RECT 30.56 40.18 32.06 41.42 ;
      RECT 23.54 39.29 30.16 39.89 ;
      RECT 23.54 39.89 24.14 41.71 ;
      RECT 29.56 39.89 30.16 41.71 ;
      RECT 23.54 41.71 30.16 42.31 ;
      RECT 28.375 49.185 29.35 49.21 ;
      RECT 24.35 49.21 29.35 49.37 ;
      RECT 28.375 49.37 29.35 49.395 ;
      RECT 24.35 49.695 25.325 49.72 ;
      RECT 24.35 49.72 29.35 49.88 ;
      RECT 24.35 49.88 25.325 49.905 ;
      RECT 28.375 50.205 29.35 50.23 ;
      RECT 24.35 50.23 29.35 50.39 ;
      RECT 28.375 50.39 29.35 50.415 ;
      RECT 21.64 49.18 23.14 50.42 ;
      RECT 30.56 49.18 32.06 50.42 ;
      RECT 23.54 48.29 30.16 48.89 ;
      RECT 23.54 48.89 24.14 50.71 ;
      RECT 29.56 48.89 30.16 50.71 ;
      RECT 23.54 50.71 30.16 51.31 ;
      RECT 24.35 58.185 25.325 58.21 ;
      RECT 24.35 58.21 29.35 58.37 ;
      RECT 24.35 58.37 25.325 58.395 ;
      RECT 28.375 58.695 29.35 58.72 ;
      RECT 24.35 58.72 29.35 58.88 ;
      RECT 28.375 58.88 29.35 58.905 ;
      RECT 24.35 59.205 25.325 59.23 ;
      RECT 24.35 59.23 29.35 59.39 ;
      RECT 24.35 59.39 25.325 59.415 ;
      RECT 21.64 58.18 23.14 59.42 ;
      RECT 30.56 58.18 32.06 59.42 ;
      RECT 23.54 57.29 30.16 57.89 ;
      RECT 23.54 57.89 24.14 59.71 ;
      RECT 29.56 57.89 30.16 59.71 ;
      RECT 23.54 59.71 30.16 60.31 ;
      RECT 28.375 69.535 29.35 69.56 ;
      RECT 24.35 69.56 29.35 69.72 ;
      RECT 28.375 69.72 29.35 69.745 ;
      RECT 24.35 70.045 25.325 70.07 ;
      RECT 24.35 70.07 29.35 70.23 ;
      RECT 24.35 70.23 25.325 70.255 ;
      RECT 28.375 70.555 29.35 70.58 ;
      RECT 24.35 70.58 29.35 70.74 ;
      RECT 28.375 70.74 29.35 70.765 ;
      RECT 24.35 71.065 25.325 71.09 ;
      RECT 24.35 71.09 29.35 71.25 ;
      RECT 24.35 71.25 25.325 71.275 ;
      RECT 28.375 71.575 29.35 71.6 ;
      RECT 24.35 71.6 29.35 71.76 ;
      RECT 28.375 71.76 29.35 71.785 ;
      RECT 24.35 72.085 25.325 72.11 ;
      RECT 24.35 72.11 29.35 72.27 ;
      RECT 24.35 72.27 25.325 72.295 ;
      RECT 28.375 72.595 29.35 72.62 ;
      RECT 24.35 72.62 29.35 72.78 ;
      RECT 28.375 72.78 29.35 72.805 ;
      RECT 24.35 73.105 25.325 73.13 ;
      RECT 24.35 73.13 29.35 73.29 ;
      RECT 24.35 73.29 25.325 73.315 ;
      RECT 28.375 73.615 29.35 73.64 ;
      RECT 24.35 73.64 29.35 73.8 ;
      RECT 28.375 73.8 29.35 73.825 ;
      RECT 24.35 74.125 25.325 74.15 ;
      RECT 24.35 74.15 29.35 74.31 ;
      RECT 24.35 74.31 25.325 74.335 ;
      RECT 28.375 74.635 29.35 74.66 ;
      RECT 24.35 74.66 29.35 74.82 ;
      RECT 28.375 74.82 29.35 74.845 ;
      RECT 24.35 75.145 25.325 75.17 ;
      RECT 24.35 75.17 29.35 75.33 ;
      RECT 24.35 75.33 25.325 75.355 ;
      RECT 28.375 75.655 29.35 75.68 ;
      RECT 24.35 75.68 29.35 75.84 ;
      RECT 28.375 75.84 29.35 75.865 ;
      RECT 21.64 69.53 23.14 75.87 ;
      RECT 30.56 69.53 32.06 75.87 ;
      RECT 23.54 68.64 30.16 69.24 ;
      RECT 23.54 69.24 24.14 76.16 ;
      RECT 29.56 69.24 30.16 76.16 ;
      RECT 23.54 76.16 30.16 76.76 ;
      RECT 28.375 88.335 29.35 88.36 ;
      RECT 24.35 88.36 29.35 88.52 ;
      RECT 28.375 88.52 29.35 88.545 ;
      RECT 24.35 88.845 25.325 88.87 ;
      RECT 24.35 88.87 29.35 89.03 ;
      RECT 24.35 89.03 25.325 89.055 ;
      RECT 28.375 89.355 29.35 89.38 ;
      RECT 24.35 89.38 29.35 89.54 ;
      RECT 28.375 89.54 29.35 89.565 ;
      RECT 24.35 89.865 25.325 89.89 ;
      RECT 24.35 89.89 29.35 90.05 ;
      RECT 24.35 90.05 25.325 90.075 ;
      RECT 28.375 90.375 29.35 90.4 ;
      RECT 24.35 90.4 29.35 90.56 ;
      RECT 28.375 90.56 29.35 90.585 ;
      RECT 24.35 90.885 25.325 90.91 ;
      RECT 24.35 90.91 29.35 91.07 ;
      RECT 24.35 91.07 25.325 91.095 ;
      RECT 28.375 91.395 29.35 91.42 ;
      RECT 24.35 91.42 29.35 91.58 ;
      RECT 28.375 91.58 29.35 91.605 ;
      RECT 24.35 91.905 25.325 91.93 ;
      RECT 24.35 91.93 29.35 92.09 ;
      RECT 24.35 92.09 25.325 92.115 ;
      RECT 28.375 92.415 29.35 92.44 ;
      RECT 24.35 92.44 29.35 92.6 ;
      RECT 28.375 92.6 29.35 92.625 ;
      RECT 24.35 92.925 25.325 92.95 ;
      RECT 24.35 92.95 29.35 93.11 ;
      RECT 24.35 93.11 25.325 93.135 ;
      RECT 28.375 93.435 29.35 93.46 ;
      RECT 24.35 93.46 29.35 93.62 ;
      RECT 28.375 93.62 29.35 93.645 ;
      RECT 24.35 93.945 25.325 93.97 ;
      RECT 24.35 93.97 29.35 94.13 ;
      RECT 24.35 94.13 25.325 94.155 ;
      RECT 28.375 94.455 29.35 94.48 ;
      RECT 24.35 94.48 29.35 94.64 ;
      RECT 28.375 94.64 29.35 94.665 ;
      RECT 21.64 88.33 23.14 94.67 ;
      RECT 30.56 88.33 32.06 94.67 ;
      RECT 23.54 87.44 30.16 88.04 ;
      RECT 23.54 88.04 24.14 94.96 ;
      RECT 29.56 88.04 30.16 94.96 ;
      RECT 23.54 94.96 30.16 95.56 ;
      RECT 24.35 107.135 25.325 107.16 ;
      RECT 24.35 107.16 29.35 107.32 ;
      RECT 24.35 107.32 25.325 107.345 ;
      RECT 28.375 107.645 29.35 107.67 ;
      RECT 24.35 107.67 29.35 107.83 ;
      RECT 28.375 107.83 29.35 107.855 ;
      RECT 24.35 108.155 25.325 108.18 ;
      RECT 24.35 108.18 29.35 108.34 ;
      RECT 24.35 108.34 25.325 108.365 ;
      RECT 28.375 108.665 29.35 108.69 ;
      RECT 24.35 108.69 29.35 108.85 ;
      RECT 28.375 108.85 29.35 108.875 ;
      RECT 24.35 109.175 25.325 109.2 ;
      RECT 24.35 109.2 29.35 109.36 ;
      RECT 24.35 109.36 25.325 109.385 ;
      RECT 28.375 109.685 29.35 109.71 ;
      RECT 24.35 109.71 29.35 109.87 ;
      RECT 28.375 109.87 29.35 109.895 ;
      RECT 24.35 110.195 25.325 110.22 ;
      RECT 24.35 110.22 29.35 110.38 ;
      RECT 24.35 110.38 25.325 110.405 ;
      RECT 28.375 110.705 29.35 110.73 ;
      RECT 24.35 110.73 29.35 110.89 ;
      RECT 28.375 110.89 29.35 110.915 ;
      RECT 24.35 111.215 25.325 111.24 ;
      RECT 24.35 111.24 29.35 111.4 ;
      RECT 24.35 111.4 25.325 111.425 ;
      RECT 28.375 111.725 29.35 111.75 ;
      RECT 24.35 111.75 29.35 111.91 ;
      RECT 28.375 111.91 29.35 111.935 ;
      RECT 24.35 112.235 25.325 112.26 ;
      RECT 24.35 112.26 29.35 112.42 ;
      RECT 24.35 112.42 25.325 112.445 ;
      RECT 28.375 112.745 29.35 112.77 ;
      RECT 24.35 112.77 29.35 112.93 ;
      RECT 28.375 112.93 29.35 112.955 ;
      RECT 24.35 113.255 25.325 113.28 ;
      RECT 24.35 113.28 29.35 113.44 ;
      RECT 24.35 113.44 25.325 113.465 ;
      RECT 21.64 107.13 23.14 113.47 ;
      RECT 30.56 107.13 32.06 113.47 ;
      RECT 23.54 106.24 30.16 106.84 ;
      RECT 23.54 106.84 24.14 113.76 ;
      RECT 29.56 106.84 30.16 113.76 ;
      RECT 23.54 113.76 30.16 114.36 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.66 ;
      RECT 52.22 0.6 52.52 4.66 ;
      RECT 0 0.6 0.6 9 ;
      RECT 53.1 0.6 53.7 9 ;
      RECT 0 9 53.7 9.6 ;
      RECT 1.18 9.6 1.48 13.66 ;
      RECT 52.22 9.6 52.52 13.66 ;
      RECT 0 9.6 0.6 18 ;
      RECT 53.1 9.6 53.7 18 ;
      RECT 0 18 53.7 18.6 ;
      RECT 1.18 18.6 1.48 22.66 ;
      RECT 52.22 18.6 52.52 22.66 ;
      RECT 0 18.6 0.6 27 ;
      RECT 53.1 18.6 53.7 27 ;
      RECT 0 27 53.7 27.6 ;
      RECT 1.18 27.6 1.48 31.66 ;
      RECT 52.22 27.6 52.52 31.66 ;
      RECT 0 27.6 0.6 36 ;
      RECT 53.1 27.6 53.7 36 ;
      RECT 0 36 53.7 36.6 ;
      RECT 1.18 36.6 1.48 40.66 ;
      RECT 52.22 36.6 52.52 40.66 ;
      RECT 0 36.6 0.6 45 ;
      RECT 53.1 36.6 53.7 45 ;
      RECT 0 45 53.7 45.6 ;
      RECT 1.18 45.6 1.48 49.66 ;
      RECT 52.22 45.6 52.52 49.66 ;
      RECT 0 45.6 0.6 54 ;
      RECT 53.1 45.6 53.7 54 ;
      RECT 0 54 53.7 54.6 ;
      RECT 1.18 54.6 1.48 58.66 ;
      RECT 52.22 54.6 52.52 58.66 ;
      RECT 0 54.6 0.6 63 ;
      RECT 53.1 54.6 53.7 63 ;
      RECT 0 63 53.7 63.6 ;
      RECT 1.18 63.6 1.48 70.01 ;
      RECT 52.22 63.6 52.52 70.01 ;
      RECT 0 63.6 0.6 81.8 ;
      RECT 53.1 63.6 53.7 81.8 ;
      RECT 0 81.8 53.7 82.4 ;
      RECT 1.18 82.4 1.48 88.81 ;
      RECT 52.22 82.4 52.52 88.81 ;
      RECT 0 82.4 0.6 100.6 ;
      RECT 53.1 82.4 53.7 100.6 ;
      RECT 0 100.6 53.7 101.2 ;
      RECT 1.18 101.2 1.48 107.61 ;
      RECT 52.22 101.2 52.52 107.61 ;
      RECT 0 101.2 0.6 122.6 ;
      RECT 53.1 101.2 53.7 122.6 ;
      RECT 0 122.6 53.7 123.2 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 3.29 26.1 3.89 ;
      RECT 21.64 4.18 25.325 5.42 ;
      RECT 28.375 4.18 32.06 5.42 ;
      RECT 27.6 12.29 28.1 12.89 ;
      RECT 21.64 13.18 25.325 14.42 ;
      RECT 28.375 13.18 32.06 14.42 ;
      RECT 27.6 21.29 28.1 21.89 ;
      RECT 21.64 22.18 25.325 23.42 ;
      RECT 28.375 22.18 32.06 23.42 ;
      RECT 26.1 30.29 26.6 30.89 ;
      RECT 21.64 31.18 25.325 32.42 ;
      RECT 28.375 31.18 32.06 32.42 ;
      RECT 26.1 39.29 26.6 39.89 ;
      RECT 21.64 40.18 25.325 41.42 ;
      RECT 28.375 40.18 32.06 41.42 ;
      RECT 26.1 48.29 26.6 48.89 ;
      RECT 21.64 49.18 25.325 50.42 ;
      RECT 28.375 49.18 32.06 50.42 ;
      RECT 26.1 57.29 26.6 57.89 ;
      RECT 21.64 58.18 25.325 59.42 ;
      RECT 28.375 58.18 32.06 59.42 ;
      RECT 27.1 68.64 27.6 69.24 ;
      RECT 21.64 69.53 25.325 75.87 ;
      RECT 28.375 69.53 32.06 75.87 ;
      RECT 26.6 87.44 27.1 88.04 ;
      RECT 21.64 88.33 25.325 94.67 ;
      RECT 28.375 88.33 32.06 94.67 ;
      RECT 26.6 106.24 27.1 106.84 ;
      RECT 21.64 107.13 25.325 113.47 ;
      RECT 28.375 107.13 32.06 113.47 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 3.89 ;
      RECT 21.64 4.18 23.14 5.42 ;
      RECT 30.56 4.18 32.06 5.42 ;
      RECT 21.64 13.18 23.14 14.42 ;
      RECT 30.56 13.18 32.06 14.42 ;
      RECT 27.725 0.7 27.975 21.89 ;
      RECT 21.64 22.18 23.14 23.42 ;
      RECT 30.56 22.18 32.06 23.42 ;
      RECT 21.64 31.18 23.14 32.42 ;
      RECT 30.56 31.18 32.06 32.42 ;
      RECT 21.64 40.18 23.14 41.42 ;
      RECT 30.56 40.18 32.06 41.42 ;
      RECT 21.64 49.18 23.14 50.42 ;
      RECT 30.56 49.18 32.06 50.42 ;
      RECT 26.225 0.15 26.475 57.89 ;
      RECT 21.64 58.18 23.14 59.42 ;
      RECT 30.56 58.18 32.06 59.42 ;
      RECT 27.225 0.15 27.475 69.24 ;
      RECT 21.64 69.53 23.14 75.87 ;
      RECT 30.56 69.53 32.06 75.87 ;
      RECT 21.64 88.33 23.14 94.67 ;
      RECT 30.56 88.33 32.06 94.67 ;
      RECT 26.725 0.15 26.975 106.84 ;
      RECT 21.64 107.13 23.14 113.47 ;
      RECT 30.56 107.13 32.06 113.47 ;
    LAYER Metal4 ;
      RECT 21.64 4.18 23.14 5.42 ;
      RECT 30.56 4.18 32.06 5.42 ;
      RECT 21.64 13.18 23.14 14.42 ;
      RECT 30.56 13.18 32.06 14.42 ;
      RECT 21.64 22.18 23.14 23.42 ;
      RECT 30.56 22.18 32.06 23.42 ;
      RECT 21.64 31.18 23.14 32.42 ;
      RECT 30.56 31.18 32.06 32.42 ;
      RECT 21.64 40.18 23.14 41.42 ;
      RECT 30.56 40.18 32.06 41.42 ;
      RECT 21.64 49.18 23.14 50.42 ;
      RECT 30.56 49.18 32.06 50.42 ;
      RECT 21.64 58.18 23.14 59.42 ;
      RECT 30.56 58.18 32.06 59.42 ;
      RECT 21.64 69.53 23.14 75.87 ;
      RECT 30.56 69.53 32.06 75.87 ;
      RECT 21.64 88.33 23.14 94.67 ;
      RECT 30.56 88.33 32.06 94.67 ;
      RECT 21.64 107.13 23.14 113.47 ;
      RECT 30.56 107.13 32.06 113.47 ;
    LAYER Metal5 ;
      RECT 13.64 0.8 21.64 4.18 ;
      RECT 13.64 4.18 23.14 5.42 ;
      RECT 13.64 5.42 21.64 8.8 ;
      RECT 32.06 0.8 40.06 4.18 ;
      RECT 30.56 4.18 40.06 5.42 ;
      RECT 32.06 5.42 40.06 8.8 ;
      RECT 13.64 9.8 21.64 13.18 ;
      RECT 13.64 13.18 23.14 14.42 ;
      RECT 13.64 14.42 21.64 17.8 ;
      RECT 32.06 9.8 40.06 13.18 ;
      RECT 30.56 13.18 40.06 14.42 ;
      RECT 32.06 14.42 40.06 17.8 ;
      RECT 13.64 18.8 21.64 22.18 ;
      RECT 13.64 22.18 23.14 23.42 ;
      RECT 13.64 23.42 21.64 26.8 ;
      RECT 32.06 18.8 40.06 22.18 ;
      RECT 30.56 22.18 40.06 23.42 ;
      RECT 32.06 23.42 40.06 26.8 ;
      RECT 13.64 27.8 21.64 31.18 ;
      RECT 13.64 31.18 23.14 32.42 ;
      RECT 13.64 32.42 21.64 35.8 ;
      RECT 32.06 27.8 40.06 31.18 ;
      RECT 30.56 31.18 40.06 32.42 ;
      RECT 32.06 32.42 40.06 35.8 ;
      RECT 13.64 36.8 21.64 40.18 ;
      RECT 13.64 40.18 23.14 41.42 ;
      RECT 13.64 41.42 21.64 44.8 ;
      RECT 32.06 36.8 40.06 40.18 ;
      RECT 30.56 40.18 40.06 41.42 ;
      RECT 32.06 41.42 40.06 44.8 ;
      RECT 13.64 45.8 21.64 49.18 ;
      RECT 13.64 49.18 23.14 50.42 ;
      RECT 13.64 50.42 21.64 53.8 ;
      RECT 32.06 45.8 40.06 49.18 ;
      RECT 30.56 49.18 40.06 50.42 ;
      RECT 32.06 50.42 40.06 53.8 ;
      RECT 13.64 54.8 21.64 58.18 ;
      RECT 13.64 58.18 23.14 59.42 ;
      RECT 13.64 59.42 21.64 62.8 ;
      RECT 32.06 54.8 40.06 58.18 ;
      RECT 30.56 58.18 40.06 59.42 ;
      RECT 32.06 59.42 40.06 62.8 ;
      RECT 3.84 63.8 21.64 69.53 ;
      RECT 3.84 69.53 23.14 75.87 ;
      RECT 3.84 75.87 21.64 81.6 ;
      RECT 32.06 63.8 49.86 69.53 ;
      RECT 30.56 69.53 49.86 75.87 ;
      RECT 32.06 75.87 49.86 81.6 ;
      RECT 3.84 82.6 21.64 88.33 ;
      RECT 3.84 88.33 23.14 94.67 ;
      RECT 3.84 94.67 21.64 100.4 ;
      RECT 32.06 82.6 49.86 88.33 ;
      RECT 30.56 88.33 49.86 94.67 ;
      RECT 32.06 94.67 49.86 100.4 ;
      RECT 3.84 101.4 21.64 107.13 ;
      RECT 3.84 107.13 23.14 113.47 ;
      RECT 3.84 113.47 21.64 119.2 ;
      RECT 32.06 101.4 49.86 107.13 ;
      RECT 30.56 107.13 49.86 113.47 ;
      RECT 32.06 113.47 49.86 119.2 ;
      RECT 14.21 120 21.07 122.2 ;
      RECT 32.63 120 39.49 122.2 ;
    LAYER TopMetal1 ;
      RECT 14.21 1.37 21.07 64.51 ;
      RECT 4.55 64.51 21.07 80.89 ;
      RECT 14.21 80.89 21.07 83.31 ;
      RECT 4.55 83.31 21.07 99.69 ;
      RECT 14.21 99.69 21.07 102.11 ;
      RECT 4.55 102.11 21.07 118.49 ;
      RECT 14.21 118.49 21.07 122.2 ;
      RECT 32.63 1.37 39.49 64.51 ;
      RECT 32.63 64.51 49.15 80.89 ;
      RECT 32.63 80.89 39.49 83.31 ;
      RECT 32.63 83.31 49.15 99.69 ;
      RECT 32.63 99.69 39.49 102.11 ;
      RECT 32.63 102.11 49.15 118.49 ;
      RECT 32.63 118.49 39.49 122.2 ;
  END
END cap_bank

END LIBRARY
