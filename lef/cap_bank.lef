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
  SIZE 53.7 BY 114.8 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.81 111.6 21.07 114.8 ;
      LAYER Metal4 ;
        RECT 14.81 111.6 21.07 114.8 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 111.6 38.89 114.8 ;
      LAYER Metal4 ;
        RECT 32.63 111.6 38.89 114.8 ;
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
      RECT 28.375 3.885 29.35 3.91 ;
      RECT 24.35 3.91 29.35 4.07 ;
      RECT 28.375 4.07 29.35 4.095 ;
      RECT 24.35 4.395 25.325 4.42 ;
      RECT 24.35 4.42 29.35 4.58 ;
      RECT 24.35 4.58 25.325 4.605 ;
      RECT 28.375 4.905 29.35 4.93 ;
      RECT 24.35 4.93 29.35 5.09 ;
      RECT 28.375 5.09 29.35 5.115 ;
      RECT 21.64 3.88 23.14 5.12 ;
      RECT 30.56 3.88 32.06 5.12 ;
      RECT 23.54 2.99 30.16 3.59 ;
      RECT 23.54 3.59 24.14 5.41 ;
      RECT 29.56 3.59 30.16 5.41 ;
      RECT 23.54 5.41 30.16 6.01 ;
      RECT 28.375 12.285 29.35 12.31 ;
      RECT 24.35 12.31 29.35 12.47 ;
      RECT 28.375 12.47 29.35 12.495 ;
      RECT 24.35 12.795 25.325 12.82 ;
      RECT 24.35 12.82 29.35 12.98 ;
      RECT 24.35 12.98 25.325 13.005 ;
      RECT 28.375 13.305 29.35 13.33 ;
      RECT 24.35 13.33 29.35 13.49 ;
      RECT 28.375 13.49 29.35 13.515 ;
      RECT 21.64 12.28 23.14 13.52 ;
      RECT 30.56 12.28 32.06 13.52 ;
      RECT 23.54 11.39 30.16 11.99 ;
      RECT 23.54 11.99 24.14 13.81 ;
      RECT 29.56 11.99 30.16 13.81 ;
      RECT 23.54 13.81 30.16 14.41 ;
      RECT 24.35 20.685 25.325 20.71 ;
      RECT 24.35 20.71 29.35 20.87 ;
      RECT 24.35 20.87 25.325 20.895 ;
      RECT 28.375 21.195 29.35 21.22 ;
      RECT 24.35 21.22 29.35 21.38 ;
      RECT 28.375 21.38 29.35 21.405 ;
      RECT 24.35 21.705 25.325 21.73 ;
      RECT 24.35 21.73 29.35 21.89 ;
      RECT 24.35 21.89 25.325 21.915 ;
      RECT 21.64 20.68 23.14 21.92 ;
      RECT 30.56 20.68 32.06 21.92 ;
      RECT 23.54 19.79 30.16 20.39 ;
      RECT 23.54 20.39 24.14 22.21 ;
      RECT 29.56 20.39 30.16 22.21 ;
      RECT 23.54 22.21 30.16 22.81 ;
      RECT 28.375 29.085 29.35 29.11 ;
      RECT 24.35 29.11 29.35 29.27 ;
      RECT 28.375 29.27 29.35 29.295 ;
      RECT 24.35 29.595 25.325 29.62 ;
      RECT 24.35 29.62 29.35 29.78 ;
      RECT 24.35 29.78 25.325 29.805 ;
      RECT 28.375 30.105 29.35 30.13 ;
      RECT 24.35 30.13 29.35 30.29 ;
      RECT 28.375 30.29 29.35 30.315 ;
      RECT 21.64 29.08 23.14 30.32 ;
      RECT 30.56 29.08 32.06 30.32 ;
      RECT 23.54 28.19 30.16 28.79 ;
      RECT 23.54 28.79 24.14 30.61 ;
      RECT 29.56 28.79 30.16 30.61 ;
      RECT 23.54 30.61 30.16 31.21 ;
      RECT 24.35 37.485 25.325 37.51 ;
      RECT 24.35 37.51 29.35 37.67 ;
      RECT 24.35 37.67 25.325 37.695 ;
      RECT 28.375 37.995 29.35 38.02 ;
      RECT 24.35 38.02 29.35 38.18 ;
      RECT 28.375 38.18 29.35 38.205 ;
      RECT 24.35 38.505 25.325 38.53 ;
      RECT 24.35 38.53 29.35 38.69 ;
      RECT 24.35 38.69 25.325 38.715 ;
      RECT 21.64 37.48 23.14 38.72 ;
      RECT 30.56 37.48 32.06 38.72 ;
      RECT 23.54 36.59 30.16 37.19 ;
      RECT 23.54 37.19 24.14 39.01 ;
      RECT 29.56 37.19 30.16 39.01 ;
      RECT 23.54 39.01 30.16 39.61 ;
      RECT 28.375 45.885 29.35 45.91 ;
      RECT 24.35 45.91 29.35 46.07 ;
      RECT 28.375 46.07 29.35 46.095 ;
      RECT 24.35 46.395 25.325 46.42 ;
      RECT 24.35 46.42 29.35 46.58 ;
      RECT 24.35 46.58 25.325 46.605 ;
      RECT 28.375 46.905 29.35 46.93 ;
      RECT 24.35 46.93 29.35 47.09 ;
      RECT 28.375 47.09 29.35 47.115 ;
      RECT 21.64 45.88 23.14 47.12 ;
      RECT 30.56 45.88 32.06 47.12 ;
      RECT 23.54 44.99 30.16 45.59 ;
      RECT 23.54 45.59 24.14 47.41 ;
      RECT 29.56 45.59 30.16 47.41 ;
      RECT 23.54 47.41 30.16 48.01 ;
      RECT 24.35 54.285 25.325 54.31 ;
      RECT 24.35 54.31 29.35 54.47 ;
      RECT 24.35 54.47 25.325 54.495 ;
      RECT 28.375 54.795 29.35 54.82 ;
      RECT 24.35 54.82 29.35 54.98 ;
      RECT 28.375 54.98 29.35 55.005 ;
      RECT 24.35 55.305 25.325 55.33 ;
      RECT 24.35 55.33 29.35 55.49 ;
      RECT 24.35 55.49 25.325 55.515 ;
      RECT 21.64 54.28 23.14 55.52 ;
      RECT 30.56 54.28 32.06 55.52 ;
      RECT 23.54 53.39 30.16 53.99 ;
      RECT 23.54 53.99 24.14 55.81 ;
      RECT 29.56 53.99 30.16 55.81 ;
      RECT 23.54 55.81 30.16 56.41 ;
      RECT 28.375 64.635 29.35 64.66 ;
      RECT 24.35 64.66 29.35 64.82 ;
      RECT 28.375 64.82 29.35 64.845 ;
      RECT 24.35 65.145 25.325 65.17 ;
      RECT 24.35 65.17 29.35 65.33 ;
      RECT 24.35 65.33 25.325 65.355 ;
      RECT 28.375 65.655 29.35 65.68 ;
      RECT 24.35 65.68 29.35 65.84 ;
      RECT 28.375 65.84 29.35 65.865 ;
      RECT 24.35 66.165 25.325 66.19 ;
      RECT 24.35 66.19 29.35 66.35 ;
      RECT 24.35 66.35 25.325 66.375 ;
      RECT 28.375 66.675 29.35 66.7 ;
      RECT 24.35 66.7 29.35 66.86 ;
      RECT 28.375 66.86 29.35 66.885 ;
      RECT 24.35 67.185 25.325 67.21 ;
      RECT 24.35 67.21 29.35 67.37 ;
      RECT 24.35 67.37 25.325 67.395 ;
      RECT 28.375 67.695 29.35 67.72 ;
      RECT 24.35 67.72 29.35 67.88 ;
      RECT 28.375 67.88 29.35 67.905 ;
      RECT 24.35 68.205 25.325 68.23 ;
      RECT 24.35 68.23 29.35 68.39 ;
      RECT 24.35 68.39 25.325 68.415 ;
      RECT 28.375 68.715 29.35 68.74 ;
      RECT 24.35 68.74 29.35 68.9 ;
      RECT 28.375 68.9 29.35 68.925 ;
      RECT 24.35 69.225 25.325 69.25 ;
      RECT 24.35 69.25 29.35 69.41 ;
      RECT 24.35 69.41 25.325 69.435 ;
      RECT 28.375 69.735 29.35 69.76 ;
      RECT 24.35 69.76 29.35 69.92 ;
      RECT 28.375 69.92 29.35 69.945 ;
      RECT 24.35 70.245 25.325 70.27 ;
      RECT 24.35 70.27 29.35 70.43 ;
      RECT 24.35 70.43 25.325 70.455 ;
      RECT 28.375 70.755 29.35 70.78 ;
      RECT 24.35 70.78 29.35 70.94 ;
      RECT 28.375 70.94 29.35 70.965 ;
      RECT 21.64 64.63 23.14 70.97 ;
      RECT 30.56 64.63 32.06 70.97 ;
      RECT 23.54 63.74 30.16 64.34 ;
      RECT 23.54 64.34 24.14 71.26 ;
      RECT 29.56 64.34 30.16 71.26 ;
      RECT 23.54 71.26 30.16 71.86 ;
      RECT 28.375 82.035 29.35 82.06 ;
      RECT 24.35 82.06 29.35 82.22 ;
      RECT 28.375 82.22 29.35 82.245 ;
      RECT 24.35 82.545 25.325 82.57 ;
      RECT 24.35 82.57 29.35 82.73 ;
      RECT 24.35 82.73 25.325 82.755 ;
      RECT 28.375 83.055 29.35 83.08 ;
      RECT 24.35 83.08 29.35 83.24 ;
      RECT 28.375 83.24 29.35 83.265 ;
      RECT 24.35 83.565 25.325 83.59 ;
      RECT 24.35 83.59 29.35 83.75 ;
      RECT 24.35 83.75 25.325 83.775 ;
      RECT 28.375 84.075 29.35 84.1 ;
      RECT 24.35 84.1 29.35 84.26 ;
      RECT 28.375 84.26 29.35 84.285 ;
      RECT 24.35 84.585 25.325 84.61 ;
      RECT 24.35 84.61 29.35 84.77 ;
      RECT 24.35 84.77 25.325 84.795 ;
      RECT 28.375 85.095 29.35 85.12 ;
      RECT 24.35 85.12 29.35 85.28 ;
      RECT 28.375 85.28 29.35 85.305 ;
      RECT 24.35 85.605 25.325 85.63 ;
      RECT 24.35 85.63 29.35 85.79 ;
      RECT 24.35 85.79 25.325 85.815 ;
      RECT 28.375 86.115 29.35 86.14 ;
      RECT 24.35 86.14 29.35 86.3 ;
      RECT 28.375 86.3 29.35 86.325 ;
      RECT 24.35 86.625 25.325 86.65 ;
      RECT 24.35 86.65 29.35 86.81 ;
      RECT 24.35 86.81 25.325 86.835 ;
      RECT 28.375 87.135 29.35 87.16 ;
      RECT 24.35 87.16 29.35 87.32 ;
      RECT 28.375 87.32 29.35 87.345 ;
      RECT 24.35 87.645 25.325 87.67 ;
      RECT 24.35 87.67 29.35 87.83 ;
      RECT 24.35 87.83 25.325 87.855 ;
      RECT 28.375 88.155 29.35 88.18 ;
      RECT 24.35 88.18 29.35 88.34 ;
      RECT 28.375 88.34 29.35 88.365 ;
      RECT 21.64 82.03 23.14 88.37 ;
      RECT 30.56 82.03 32.06 88.37 ;
      RECT 23.54 81.14 30.16 81.74 ;
      RECT 23.54 81.74 24.14 88.66 ;
      RECT 29.56 81.74 30.16 88.66 ;
      RECT 23.54 88.66 30.16 89.26 ;
      RECT 24.35 99.435 25.325 99.46 ;
      RECT 24.35 99.46 29.35 99.62 ;
      RECT 24.35 99.62 25.325 99.645 ;
      RECT 28.375 99.945 29.35 99.97 ;
      RECT 24.35 99.97 29.35 100.13 ;
      RECT 28.375 100.13 29.35 100.155 ;
      RECT 24.35 100.455 25.325 100.48 ;
      RECT 24.35 100.48 29.35 100.64 ;
      RECT 24.35 100.64 25.325 100.665 ;
      RECT 28.375 100.965 29.35 100.99 ;
      RECT 24.35 100.99 29.35 101.15 ;
      RECT 28.375 101.15 29.35 101.175 ;
      RECT 24.35 101.475 25.325 101.5 ;
      RECT 24.35 101.5 29.35 101.66 ;
      RECT 24.35 101.66 25.325 101.685 ;
      RECT 28.375 101.985 29.35 102.01 ;
      RECT 24.35 102.01 29.35 102.17 ;
      RECT 28.375 102.17 29.35 102.195 ;
      RECT 24.35 102.495 25.325 102.52 ;
      RECT 24.35 102.52 29.35 102.68 ;
      RECT 24.35 102.68 25.325 102.705 ;
      RECT 28.375 103.005 29.35 103.03 ;
      RECT 24.35 103.03 29.35 103.19 ;
      RECT 28.375 103.19 29.35 103.215 ;
      RECT 24.35 103.515 25.325 103.54 ;
      RECT 24.35 103.54 29.35 103.7 ;
      RECT 24.35 103.7 25.325 103.725 ;
      RECT 28.375 104.025 29.35 104.05 ;
      RECT 24.35 104.05 29.35 104.21 ;
      RECT 28.375 104.21 29.35 104.235 ;
      RECT 24.35 104.535 25.325 104.56 ;
      RECT 24.35 104.56 29.35 104.72 ;
      RECT 24.35 104.72 25.325 104.745 ;
      RECT 28.375 105.045 29.35 105.07 ;
      RECT 24.35 105.07 29.35 105.23 ;
      RECT 28.375 105.23 29.35 105.255 ;
      RECT 24.35 105.555 25.325 105.58 ;
      RECT 24.35 105.58 29.35 105.74 ;
      RECT 24.35 105.74 25.325 105.765 ;
      RECT 21.64 99.43 23.14 105.77 ;
      RECT 30.56 99.43 32.06 105.77 ;
      RECT 23.54 98.54 30.16 99.14 ;
      RECT 23.54 99.14 24.14 106.06 ;
      RECT 29.56 99.14 30.16 106.06 ;
      RECT 23.54 106.06 30.16 106.66 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.36 ;
      RECT 52.22 0.6 52.52 4.36 ;
      RECT 0 0.6 0.6 8.4 ;
      RECT 53.1 0.6 53.7 8.4 ;
      RECT 0 8.4 53.7 9 ;
      RECT 1.18 9 1.48 12.76 ;
      RECT 52.22 9 52.52 12.76 ;
      RECT 0 9 0.6 16.8 ;
      RECT 53.1 9 53.7 16.8 ;
      RECT 0 16.8 53.7 17.4 ;
      RECT 1.18 17.4 1.48 21.16 ;
      RECT 52.22 17.4 52.52 21.16 ;
      RECT 0 17.4 0.6 25.2 ;
      RECT 53.1 17.4 53.7 25.2 ;
      RECT 0 25.2 53.7 25.8 ;
      RECT 1.18 25.8 1.48 29.56 ;
      RECT 52.22 25.8 52.52 29.56 ;
      RECT 0 25.8 0.6 33.6 ;
      RECT 53.1 25.8 53.7 33.6 ;
      RECT 0 33.6 53.7 34.2 ;
      RECT 1.18 34.2 1.48 37.96 ;
      RECT 52.22 34.2 52.52 37.96 ;
      RECT 0 34.2 0.6 42 ;
      RECT 53.1 34.2 53.7 42 ;
      RECT 0 42 53.7 42.6 ;
      RECT 1.18 42.6 1.48 46.36 ;
      RECT 52.22 42.6 52.52 46.36 ;
      RECT 0 42.6 0.6 50.4 ;
      RECT 53.1 42.6 53.7 50.4 ;
      RECT 0 50.4 53.7 51 ;
      RECT 1.18 51 1.48 54.76 ;
      RECT 52.22 51 52.52 54.76 ;
      RECT 0 51 0.6 58.8 ;
      RECT 53.1 51 53.7 58.8 ;
      RECT 0 58.8 53.7 59.4 ;
      RECT 1.18 59.4 1.48 65.11 ;
      RECT 52.22 59.4 52.52 65.11 ;
      RECT 0 59.4 0.6 76.2 ;
      RECT 53.1 59.4 53.7 76.2 ;
      RECT 0 76.2 53.7 76.8 ;
      RECT 1.18 76.8 1.48 82.51 ;
      RECT 52.22 76.8 52.52 82.51 ;
      RECT 0 76.8 0.6 93.6 ;
      RECT 53.1 76.8 53.7 93.6 ;
      RECT 0 93.6 53.7 94.2 ;
      RECT 1.18 94.2 1.48 99.91 ;
      RECT 52.22 94.2 52.52 99.91 ;
      RECT 0 94.2 0.6 114.2 ;
      RECT 53.1 94.2 53.7 114.2 ;
      RECT 0 114.2 53.7 114.8 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 2.99 26.1 3.59 ;
      RECT 21.64 3.88 25.325 5.12 ;
      RECT 28.375 3.88 32.06 5.12 ;
      RECT 27.6 11.39 28.1 11.99 ;
      RECT 21.64 12.28 25.325 13.52 ;
      RECT 28.375 12.28 32.06 13.52 ;
      RECT 27.6 19.79 28.1 20.39 ;
      RECT 21.64 20.68 25.325 21.92 ;
      RECT 28.375 20.68 32.06 21.92 ;
      RECT 26.1 28.19 26.6 28.79 ;
      RECT 21.64 29.08 25.325 30.32 ;
      RECT 28.375 29.08 32.06 30.32 ;
      RECT 26.1 36.59 26.6 37.19 ;
      RECT 21.64 37.48 25.325 38.72 ;
      RECT 28.375 37.48 32.06 38.72 ;
      RECT 26.1 44.99 26.6 45.59 ;
      RECT 21.64 45.88 25.325 47.12 ;
      RECT 28.375 45.88 32.06 47.12 ;
      RECT 26.1 53.39 26.6 53.99 ;
      RECT 21.64 54.28 25.325 55.52 ;
      RECT 28.375 54.28 32.06 55.52 ;
      RECT 27.1 63.74 27.6 64.34 ;
      RECT 21.64 64.63 25.325 70.97 ;
      RECT 28.375 64.63 32.06 70.97 ;
      RECT 26.6 81.14 27.1 81.74 ;
      RECT 21.64 82.03 25.325 88.37 ;
      RECT 28.375 82.03 32.06 88.37 ;
      RECT 26.6 98.54 27.1 99.14 ;
      RECT 21.64 99.43 25.325 105.77 ;
      RECT 28.375 99.43 32.06 105.77 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 3.59 ;
      RECT 21.64 3.88 23.14 5.12 ;
      RECT 30.56 3.88 32.06 5.12 ;
      RECT 21.64 12.28 23.14 13.52 ;
      RECT 30.56 12.28 32.06 13.52 ;
      RECT 27.725 0.7 27.975 20.39 ;
      RECT 21.64 20.68 23.14 21.92 ;
      RECT 30.56 20.68 32.06 21.92 ;
      RECT 21.64 29.08 23.14 30.32 ;
      RECT 30.56 29.08 32.06 30.32 ;
      RECT 21.64 37.48 23.14 38.72 ;
      RECT 30.56 37.48 32.06 38.72 ;
      RECT 21.64 45.88 23.14 47.12 ;
      RECT 30.56 45.88 32.06 47.12 ;
      RECT 26.225 0.15 26.475 53.99 ;
      RECT 21.64 54.28 23.14 55.52 ;
      RECT 30.56 54.28 32.06 55.52 ;
      RECT 27.225 0.15 27.475 64.34 ;
      RECT 21.64 64.63 23.14 70.97 ;
      RECT 30.56 64.63 32.06 70.97 ;
      RECT 21.64 82.03 23.14 88.37 ;
      RECT 30.56 82.03 32.06 88.37 ;
      RECT 26.725 0.15 26.975 99.14 ;
      RECT 21.64 99.43 23.14 105.77 ;
      RECT 30.56 99.43 32.06 105.77 ;
    LAYER Metal4 ;
      RECT 21.64 3.88 23.14 5.12 ;
      RECT 30.56 3.88 32.06 5.12 ;
      RECT 21.64 12.28 23.14 13.52 ;
      RECT 30.56 12.28 32.06 13.52 ;
      RECT 21.64 20.68 23.14 21.92 ;
      RECT 30.56 20.68 32.06 21.92 ;
      RECT 21.64 29.08 23.14 30.32 ;
      RECT 30.56 29.08 32.06 30.32 ;
      RECT 21.64 37.48 23.14 38.72 ;
      RECT 30.56 37.48 32.06 38.72 ;
      RECT 21.64 45.88 23.14 47.12 ;
      RECT 30.56 45.88 32.06 47.12 ;
      RECT 21.64 54.28 23.14 55.52 ;
      RECT 30.56 54.28 32.06 55.52 ;
      RECT 21.64 64.63 23.14 70.97 ;
      RECT 30.56 64.63 32.06 70.97 ;
      RECT 21.64 82.03 23.14 88.37 ;
      RECT 30.56 82.03 32.06 88.37 ;
      RECT 21.64 99.43 23.14 105.77 ;
      RECT 30.56 99.43 32.06 105.77 ;
    LAYER Metal5 ;
      RECT 14.24 0.8 21.64 3.88 ;
      RECT 14.24 3.88 23.14 5.12 ;
      RECT 14.24 5.12 21.64 8.2 ;
      RECT 32.06 0.8 39.46 3.88 ;
      RECT 30.56 3.88 39.46 5.12 ;
      RECT 32.06 5.12 39.46 8.2 ;
      RECT 14.24 9.2 21.64 12.28 ;
      RECT 14.24 12.28 23.14 13.52 ;
      RECT 14.24 13.52 21.64 16.6 ;
      RECT 32.06 9.2 39.46 12.28 ;
      RECT 30.56 12.28 39.46 13.52 ;
      RECT 32.06 13.52 39.46 16.6 ;
      RECT 14.24 17.6 21.64 20.68 ;
      RECT 14.24 20.68 23.14 21.92 ;
      RECT 14.24 21.92 21.64 25 ;
      RECT 32.06 17.6 39.46 20.68 ;
      RECT 30.56 20.68 39.46 21.92 ;
      RECT 32.06 21.92 39.46 25 ;
      RECT 14.24 26 21.64 29.08 ;
      RECT 14.24 29.08 23.14 30.32 ;
      RECT 14.24 30.32 21.64 33.4 ;
      RECT 32.06 26 39.46 29.08 ;
      RECT 30.56 29.08 39.46 30.32 ;
      RECT 32.06 30.32 39.46 33.4 ;
      RECT 14.24 34.4 21.64 37.48 ;
      RECT 14.24 37.48 23.14 38.72 ;
      RECT 14.24 38.72 21.64 41.8 ;
      RECT 32.06 34.4 39.46 37.48 ;
      RECT 30.56 37.48 39.46 38.72 ;
      RECT 32.06 38.72 39.46 41.8 ;
      RECT 14.24 42.8 21.64 45.88 ;
      RECT 14.24 45.88 23.14 47.12 ;
      RECT 14.24 47.12 21.64 50.2 ;
      RECT 32.06 42.8 39.46 45.88 ;
      RECT 30.56 45.88 39.46 47.12 ;
      RECT 32.06 47.12 39.46 50.2 ;
      RECT 14.24 51.2 21.64 54.28 ;
      RECT 14.24 54.28 23.14 55.52 ;
      RECT 14.24 55.52 21.64 58.6 ;
      RECT 32.06 51.2 39.46 54.28 ;
      RECT 30.56 54.28 39.46 55.52 ;
      RECT 32.06 55.52 39.46 58.6 ;
      RECT 5.24 59.6 21.64 64.63 ;
      RECT 5.24 64.63 23.14 70.97 ;
      RECT 5.24 70.97 21.64 76 ;
      RECT 32.06 59.6 48.46 64.63 ;
      RECT 30.56 64.63 48.46 70.97 ;
      RECT 32.06 70.97 48.46 76 ;
      RECT 5.24 77 21.64 82.03 ;
      RECT 5.24 82.03 23.14 88.37 ;
      RECT 5.24 88.37 21.64 93.4 ;
      RECT 32.06 77 48.46 82.03 ;
      RECT 30.56 82.03 48.46 88.37 ;
      RECT 32.06 88.37 48.46 93.4 ;
      RECT 5.24 94.4 21.64 99.43 ;
      RECT 5.24 99.43 23.14 105.77 ;
      RECT 5.24 105.77 21.64 110.8 ;
      RECT 32.06 94.4 48.46 99.43 ;
      RECT 30.56 99.43 48.46 105.77 ;
      RECT 32.06 105.77 48.46 110.8 ;
      RECT 14.81 111.6 21.07 113.8 ;
      RECT 32.63 111.6 38.89 113.8 ;
    LAYER TopMetal1 ;
      RECT 14.79 1.35 21.09 7.65 ;
      RECT 14.81 7.65 21.07 9.75 ;
      RECT 14.79 9.75 21.09 16.05 ;
      RECT 14.81 16.05 21.07 18.15 ;
      RECT 14.79 18.15 21.09 24.45 ;
      RECT 14.81 24.45 21.07 26.55 ;
      RECT 14.79 26.55 21.09 32.85 ;
      RECT 14.81 32.85 21.07 34.95 ;
      RECT 14.79 34.95 21.09 41.25 ;
      RECT 14.81 41.25 21.07 43.35 ;
      RECT 14.79 43.35 21.09 49.65 ;
      RECT 14.81 49.65 21.07 51.75 ;
      RECT 14.79 51.75 21.09 58.05 ;
      RECT 14.81 58.05 21.07 60.24 ;
      RECT 5.88 60.24 21.07 75.36 ;
      RECT 14.81 75.36 21.07 77.64 ;
      RECT 5.88 77.64 21.07 92.76 ;
      RECT 14.81 92.76 21.07 95.04 ;
      RECT 5.88 95.04 21.07 110.16 ;
      RECT 14.81 110.16 21.07 113.8 ;
      RECT 32.61 1.35 38.91 7.65 ;
      RECT 32.63 7.65 38.89 9.75 ;
      RECT 32.61 9.75 38.91 16.05 ;
      RECT 32.63 16.05 38.89 18.15 ;
      RECT 32.61 18.15 38.91 24.45 ;
      RECT 32.63 24.45 38.89 26.55 ;
      RECT 32.61 26.55 38.91 32.85 ;
      RECT 32.63 32.85 38.89 34.95 ;
      RECT 32.61 34.95 38.91 41.25 ;
      RECT 32.63 41.25 38.89 43.35 ;
      RECT 32.61 43.35 38.91 49.65 ;
      RECT 32.63 49.65 38.89 51.75 ;
      RECT 32.61 51.75 38.91 58.05 ;
      RECT 32.63 58.05 38.89 60.24 ;
      RECT 32.63 60.24 47.82 75.36 ;
      RECT 32.63 75.36 38.89 77.64 ;
      RECT 32.63 77.64 47.82 92.76 ;
      RECT 32.63 92.76 38.89 95.04 ;
      RECT 32.63 95.04 47.82 110.16 ;
      RECT 32.63 110.16 38.89 113.8 ;
  END
END cap_bank

END LIBRARY
