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
  SIZE 53.7 BY 121.9 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.31 118.7 21.07 121.9 ;
      LAYER Metal4 ;
        RECT 14.31 118.7 21.07 121.9 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 118.7 39.39 121.9 ;
      LAYER Metal4 ;
        RECT 32.63 118.7 39.39 121.9 ;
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
      RECT 28.375 4.135 29.35 4.16 ;
      RECT 24.35 4.16 29.35 4.32 ;
      RECT 28.375 4.32 29.35 4.345 ;
      RECT 24.35 4.645 25.325 4.67 ;
      RECT 24.35 4.67 29.35 4.83 ;
      RECT 24.35 4.83 25.325 4.855 ;
      RECT 28.375 5.155 29.35 5.18 ;
      RECT 24.35 5.18 29.35 5.34 ;
      RECT 28.375 5.34 29.35 5.365 ;
      RECT 21.64 4.13 23.14 5.37 ;
      RECT 30.56 4.13 32.06 5.37 ;
      RECT 23.54 3.24 30.16 3.84 ;
      RECT 23.54 3.84 24.14 5.66 ;
      RECT 29.56 3.84 30.16 5.66 ;
      RECT 23.54 5.66 30.16 6.26 ;
      RECT 28.375 13.035 29.35 13.06 ;
      RECT 24.35 13.06 29.35 13.22 ;
      RECT 28.375 13.22 29.35 13.245 ;
      RECT 24.35 13.545 25.325 13.57 ;
      RECT 24.35 13.57 29.35 13.73 ;
      RECT 24.35 13.73 25.325 13.755 ;
      RECT 28.375 14.055 29.35 14.08 ;
      RECT 24.35 14.08 29.35 14.24 ;
      RECT 28.375 14.24 29.35 14.265 ;
      RECT 21.64 13.03 23.14 14.27 ;
      RECT 30.56 13.03 32.06 14.27 ;
      RECT 23.54 12.14 30.16 12.74 ;
      RECT 23.54 12.74 24.14 14.56 ;
      RECT 29.56 12.74 30.16 14.56 ;
      RECT 23.54 14.56 30.16 15.16 ;
      RECT 24.35 21.935 25.325 21.96 ;
      RECT 24.35 21.96 29.35 22.12 ;
      RECT 24.35 22.12 25.325 22.145 ;
      RECT 28.375 22.445 29.35 22.47 ;
      RECT 24.35 22.47 29.35 22.63 ;
      RECT 28.375 22.63 29.35 22.655 ;
      RECT 24.35 22.955 25.325 22.98 ;
      RECT 24.35 22.98 29.35 23.14 ;
      RECT 24.35 23.14 25.325 23.165 ;
      RECT 21.64 21.93 23.14 23.17 ;
      RECT 30.56 21.93 32.06 23.17 ;
      RECT 23.54 21.04 30.16 21.64 ;
      RECT 23.54 21.64 24.14 23.46 ;
      RECT 29.56 21.64 30.16 23.46 ;
      RECT 23.54 23.46 30.16 24.06 ;
      RECT 28.375 30.835 29.35 30.86 ;
      RECT 24.35 30.86 29.35 31.02 ;
      RECT 28.375 31.02 29.35 31.045 ;
      RECT 24.35 31.345 25.325 31.37 ;
      RECT 24.35 31.37 29.35 31.53 ;
      RECT 24.35 31.53 25.325 31.555 ;
      RECT 28.375 31.855 29.35 31.88 ;
      RECT 24.35 31.88 29.35 32.04 ;
      RECT 28.375 32.04 29.35 32.065 ;
      RECT 21.64 30.83 23.14 32.07 ;
      RECT 30.56 30.83 32.06 32.07 ;
      RECT 23.54 29.94 30.16 30.54 ;
      RECT 23.54 30.54 24.14 32.36 ;
      RECT 29.56 30.54 30.16 32.36 ;
      RECT 23.54 32.36 30.16 32.96 ;
      RECT 24.35 39.735 25.325 39.76 ;
      RECT 24.35 39.76 29.35 39.92 ;
      RECT 24.35 39.92 25.325 39.945 ;
      RECT 28.375 40.245 29.35 40.27 ;
      RECT 24.35 40.27 29.35 40.43 ;
      RECT 28.375 40.43 29.35 40.455 ;
      RECT 24.35 40.755 25.325 40.78 ;
      RECT 24.35 40.78 29.35 40.94 ;
      RECT 24.35 40.94 25.325 40.965 ;
      RECT 21.64 39.73 23.14 40.97 ;
      RECT 30.56 39.73 32.06 40.97 ;
      RECT 23.54 38.84 30.16 39.44 ;
      RECT 23.54 39.44 24.14 41.26 ;
      RECT 29.56 39.44 30.16 41.26 ;
      RECT 23.54 41.26 30.16 41.86 ;
      RECT 28.375 48.635 29.35 48.66 ;
      RECT 24.35 48.66 29.35 48.82 ;
      RECT 28.375 48.82 29.35 48.845 ;
      RECT 24.35 49.145 25.325 49.17 ;
      RECT 24.35 49.17 29.35 49.33 ;
      RECT 24.35 49.33 25.325 49.355 ;
      RECT 28.375 49.655 29.35 49.68 ;
      RECT 24.35 49.68 29.35 49.84 ;
      RECT 28.375 49.84 29.35 49.865 ;
      RECT 21.64 48.63 23.14 49.87 ;
      RECT 30.56 48.63 32.06 49.87 ;
      RECT 23.54 47.74 30.16 48.34 ;
      RECT 23.54 48.34 24.14 50.16 ;
      RECT 29.56 48.34 30.16 50.16 ;
      RECT 23.54 50.16 30.16 50.76 ;
      RECT 24.35 57.535 25.325 57.56 ;
      RECT 24.35 57.56 29.35 57.72 ;
      RECT 24.35 57.72 25.325 57.745 ;
      RECT 28.375 58.045 29.35 58.07 ;
      RECT 24.35 58.07 29.35 58.23 ;
      RECT 28.375 58.23 29.35 58.255 ;
      RECT 24.35 58.555 25.325 58.58 ;
      RECT 24.35 58.58 29.35 58.74 ;
      RECT 24.35 58.74 25.325 58.765 ;
      RECT 21.64 57.53 23.14 58.77 ;
      RECT 30.56 57.53 32.06 58.77 ;
      RECT 23.54 56.64 30.16 57.24 ;
      RECT 23.54 57.24 24.14 59.06 ;
      RECT 29.56 57.24 30.16 59.06 ;
      RECT 23.54 59.06 30.16 59.66 ;
      RECT 28.375 68.735 29.35 68.76 ;
      RECT 24.35 68.76 29.35 68.92 ;
      RECT 28.375 68.92 29.35 68.945 ;
      RECT 24.35 69.245 25.325 69.27 ;
      RECT 24.35 69.27 29.35 69.43 ;
      RECT 24.35 69.43 25.325 69.455 ;
      RECT 28.375 69.755 29.35 69.78 ;
      RECT 24.35 69.78 29.35 69.94 ;
      RECT 28.375 69.94 29.35 69.965 ;
      RECT 24.35 70.265 25.325 70.29 ;
      RECT 24.35 70.29 29.35 70.45 ;
      RECT 24.35 70.45 25.325 70.475 ;
      RECT 28.375 70.775 29.35 70.8 ;
      RECT 24.35 70.8 29.35 70.96 ;
      RECT 28.375 70.96 29.35 70.985 ;
      RECT 24.35 71.285 25.325 71.31 ;
      RECT 24.35 71.31 29.35 71.47 ;
      RECT 24.35 71.47 25.325 71.495 ;
      RECT 28.375 71.795 29.35 71.82 ;
      RECT 24.35 71.82 29.35 71.98 ;
      RECT 28.375 71.98 29.35 72.005 ;
      RECT 24.35 72.305 25.325 72.33 ;
      RECT 24.35 72.33 29.35 72.49 ;
      RECT 24.35 72.49 25.325 72.515 ;
      RECT 28.375 72.815 29.35 72.84 ;
      RECT 24.35 72.84 29.35 73 ;
      RECT 28.375 73 29.35 73.025 ;
      RECT 24.35 73.325 25.325 73.35 ;
      RECT 24.35 73.35 29.35 73.51 ;
      RECT 24.35 73.51 25.325 73.535 ;
      RECT 28.375 73.835 29.35 73.86 ;
      RECT 24.35 73.86 29.35 74.02 ;
      RECT 28.375 74.02 29.35 74.045 ;
      RECT 24.35 74.345 25.325 74.37 ;
      RECT 24.35 74.37 29.35 74.53 ;
      RECT 24.35 74.53 25.325 74.555 ;
      RECT 28.375 74.855 29.35 74.88 ;
      RECT 24.35 74.88 29.35 75.04 ;
      RECT 28.375 75.04 29.35 75.065 ;
      RECT 21.64 68.73 23.14 75.07 ;
      RECT 30.56 68.73 32.06 75.07 ;
      RECT 23.54 67.84 30.16 68.44 ;
      RECT 23.54 68.44 24.14 75.36 ;
      RECT 29.56 68.44 30.16 75.36 ;
      RECT 23.54 75.36 30.16 75.96 ;
      RECT 28.375 87.335 29.35 87.36 ;
      RECT 24.35 87.36 29.35 87.52 ;
      RECT 28.375 87.52 29.35 87.545 ;
      RECT 24.35 87.845 25.325 87.87 ;
      RECT 24.35 87.87 29.35 88.03 ;
      RECT 24.35 88.03 25.325 88.055 ;
      RECT 28.375 88.355 29.35 88.38 ;
      RECT 24.35 88.38 29.35 88.54 ;
      RECT 28.375 88.54 29.35 88.565 ;
      RECT 24.35 88.865 25.325 88.89 ;
      RECT 24.35 88.89 29.35 89.05 ;
      RECT 24.35 89.05 25.325 89.075 ;
      RECT 28.375 89.375 29.35 89.4 ;
      RECT 24.35 89.4 29.35 89.56 ;
      RECT 28.375 89.56 29.35 89.585 ;
      RECT 24.35 89.885 25.325 89.91 ;
      RECT 24.35 89.91 29.35 90.07 ;
      RECT 24.35 90.07 25.325 90.095 ;
      RECT 28.375 90.395 29.35 90.42 ;
      RECT 24.35 90.42 29.35 90.58 ;
      RECT 28.375 90.58 29.35 90.605 ;
      RECT 24.35 90.905 25.325 90.93 ;
      RECT 24.35 90.93 29.35 91.09 ;
      RECT 24.35 91.09 25.325 91.115 ;
      RECT 28.375 91.415 29.35 91.44 ;
      RECT 24.35 91.44 29.35 91.6 ;
      RECT 28.375 91.6 29.35 91.625 ;
      RECT 24.35 91.925 25.325 91.95 ;
      RECT 24.35 91.95 29.35 92.11 ;
      RECT 24.35 92.11 25.325 92.135 ;
      RECT 28.375 92.435 29.35 92.46 ;
      RECT 24.35 92.46 29.35 92.62 ;
      RECT 28.375 92.62 29.35 92.645 ;
      RECT 24.35 92.945 25.325 92.97 ;
      RECT 24.35 92.97 29.35 93.13 ;
      RECT 24.35 93.13 25.325 93.155 ;
      RECT 28.375 93.455 29.35 93.48 ;
      RECT 24.35 93.48 29.35 93.64 ;
      RECT 28.375 93.64 29.35 93.665 ;
      RECT 21.64 87.33 23.14 93.67 ;
      RECT 30.56 87.33 32.06 93.67 ;
      RECT 23.54 86.44 30.16 87.04 ;
      RECT 23.54 87.04 24.14 93.96 ;
      RECT 29.56 87.04 30.16 93.96 ;
      RECT 23.54 93.96 30.16 94.56 ;
      RECT 24.35 105.935 25.325 105.96 ;
      RECT 24.35 105.96 29.35 106.12 ;
      RECT 24.35 106.12 25.325 106.145 ;
      RECT 28.375 106.445 29.35 106.47 ;
      RECT 24.35 106.47 29.35 106.63 ;
      RECT 28.375 106.63 29.35 106.655 ;
      RECT 24.35 106.955 25.325 106.98 ;
      RECT 24.35 106.98 29.35 107.14 ;
      RECT 24.35 107.14 25.325 107.165 ;
      RECT 28.375 107.465 29.35 107.49 ;
      RECT 24.35 107.49 29.35 107.65 ;
      RECT 28.375 107.65 29.35 107.675 ;
      RECT 24.35 107.975 25.325 108 ;
      RECT 24.35 108 29.35 108.16 ;
      RECT 24.35 108.16 25.325 108.185 ;
      RECT 28.375 108.485 29.35 108.51 ;
      RECT 24.35 108.51 29.35 108.67 ;
      RECT 28.375 108.67 29.35 108.695 ;
      RECT 24.35 108.995 25.325 109.02 ;
      RECT 24.35 109.02 29.35 109.18 ;
      RECT 24.35 109.18 25.325 109.205 ;
      RECT 28.375 109.505 29.35 109.53 ;
      RECT 24.35 109.53 29.35 109.69 ;
      RECT 28.375 109.69 29.35 109.715 ;
      RECT 24.35 110.015 25.325 110.04 ;
      RECT 24.35 110.04 29.35 110.2 ;
      RECT 24.35 110.2 25.325 110.225 ;
      RECT 28.375 110.525 29.35 110.55 ;
      RECT 24.35 110.55 29.35 110.71 ;
      RECT 28.375 110.71 29.35 110.735 ;
      RECT 24.35 111.035 25.325 111.06 ;
      RECT 24.35 111.06 29.35 111.22 ;
      RECT 24.35 111.22 25.325 111.245 ;
      RECT 28.375 111.545 29.35 111.57 ;
      RECT 24.35 111.57 29.35 111.73 ;
      RECT 28.375 111.73 29.35 111.755 ;
      RECT 24.35 112.055 25.325 112.08 ;
      RECT 24.35 112.08 29.35 112.24 ;
      RECT 24.35 112.24 25.325 112.265 ;
      RECT 21.64 105.93 23.14 112.27 ;
      RECT 30.56 105.93 32.06 112.27 ;
      RECT 23.54 105.04 30.16 105.64 ;
      RECT 23.54 105.64 24.14 112.56 ;
      RECT 29.56 105.64 30.16 112.56 ;
      RECT 23.54 112.56 30.16 113.16 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.61 ;
      RECT 52.22 0.6 52.52 4.61 ;
      RECT 0 0.6 0.6 8.9 ;
      RECT 53.1 0.6 53.7 8.9 ;
      RECT 0 8.9 53.7 9.5 ;
      RECT 1.18 9.5 1.48 13.51 ;
      RECT 52.22 9.5 52.52 13.51 ;
      RECT 0 9.5 0.6 17.8 ;
      RECT 53.1 9.5 53.7 17.8 ;
      RECT 0 17.8 53.7 18.4 ;
      RECT 1.18 18.4 1.48 22.41 ;
      RECT 52.22 18.4 52.52 22.41 ;
      RECT 0 18.4 0.6 26.7 ;
      RECT 53.1 18.4 53.7 26.7 ;
      RECT 0 26.7 53.7 27.3 ;
      RECT 1.18 27.3 1.48 31.31 ;
      RECT 52.22 27.3 52.52 31.31 ;
      RECT 0 27.3 0.6 35.6 ;
      RECT 53.1 27.3 53.7 35.6 ;
      RECT 0 35.6 53.7 36.2 ;
      RECT 1.18 36.2 1.48 40.21 ;
      RECT 52.22 36.2 52.52 40.21 ;
      RECT 0 36.2 0.6 44.5 ;
      RECT 53.1 36.2 53.7 44.5 ;
      RECT 0 44.5 53.7 45.1 ;
      RECT 1.18 45.1 1.48 49.11 ;
      RECT 52.22 45.1 52.52 49.11 ;
      RECT 0 45.1 0.6 53.4 ;
      RECT 53.1 45.1 53.7 53.4 ;
      RECT 0 53.4 53.7 54 ;
      RECT 1.18 54 1.48 58.01 ;
      RECT 52.22 54 52.52 58.01 ;
      RECT 0 54 0.6 62.3 ;
      RECT 53.1 54 53.7 62.3 ;
      RECT 0 62.3 53.7 62.9 ;
      RECT 1.18 62.9 1.48 69.21 ;
      RECT 52.22 62.9 52.52 69.21 ;
      RECT 0 62.9 0.6 80.9 ;
      RECT 53.1 62.9 53.7 80.9 ;
      RECT 0 80.9 53.7 81.5 ;
      RECT 1.18 81.5 1.48 87.81 ;
      RECT 52.22 81.5 52.52 87.81 ;
      RECT 0 81.5 0.6 99.5 ;
      RECT 53.1 81.5 53.7 99.5 ;
      RECT 0 99.5 53.7 100.1 ;
      RECT 1.18 100.1 1.48 106.41 ;
      RECT 52.22 100.1 52.52 106.41 ;
      RECT 0 100.1 0.6 121.3 ;
      RECT 53.1 100.1 53.7 121.3 ;
      RECT 0 121.3 53.7 121.9 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 3.24 26.1 3.84 ;
      RECT 21.64 4.13 25.325 5.37 ;
      RECT 28.375 4.13 32.06 5.37 ;
      RECT 27.6 12.14 28.1 12.74 ;
      RECT 21.64 13.03 25.325 14.27 ;
      RECT 28.375 13.03 32.06 14.27 ;
      RECT 27.6 21.04 28.1 21.64 ;
      RECT 21.64 21.93 25.325 23.17 ;
      RECT 28.375 21.93 32.06 23.17 ;
      RECT 26.1 29.94 26.6 30.54 ;
      RECT 21.64 30.83 25.325 32.07 ;
      RECT 28.375 30.83 32.06 32.07 ;
      RECT 26.1 38.84 26.6 39.44 ;
      RECT 21.64 39.73 25.325 40.97 ;
      RECT 28.375 39.73 32.06 40.97 ;
      RECT 26.1 47.74 26.6 48.34 ;
      RECT 21.64 48.63 25.325 49.87 ;
      RECT 28.375 48.63 32.06 49.87 ;
      RECT 26.1 56.64 26.6 57.24 ;
      RECT 21.64 57.53 25.325 58.77 ;
      RECT 28.375 57.53 32.06 58.77 ;
      RECT 27.1 67.84 27.6 68.44 ;
      RECT 21.64 68.73 25.325 75.07 ;
      RECT 28.375 68.73 32.06 75.07 ;
      RECT 26.6 86.44 27.1 87.04 ;
      RECT 21.64 87.33 25.325 93.67 ;
      RECT 28.375 87.33 32.06 93.67 ;
      RECT 26.6 105.04 27.1 105.64 ;
      RECT 21.64 105.93 25.325 112.27 ;
      RECT 28.375 105.93 32.06 112.27 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 3.84 ;
      RECT 21.64 4.13 23.14 5.37 ;
      RECT 30.56 4.13 32.06 5.37 ;
      RECT 21.64 13.03 23.14 14.27 ;
      RECT 30.56 13.03 32.06 14.27 ;
      RECT 27.725 0.7 27.975 21.64 ;
      RECT 21.64 21.93 23.14 23.17 ;
      RECT 30.56 21.93 32.06 23.17 ;
      RECT 21.64 30.83 23.14 32.07 ;
      RECT 30.56 30.83 32.06 32.07 ;
      RECT 21.64 39.73 23.14 40.97 ;
      RECT 30.56 39.73 32.06 40.97 ;
      RECT 21.64 48.63 23.14 49.87 ;
      RECT 30.56 48.63 32.06 49.87 ;
      RECT 26.225 0.15 26.475 57.24 ;
      RECT 21.64 57.53 23.14 58.77 ;
      RECT 30.56 57.53 32.06 58.77 ;
      RECT 27.225 0.15 27.475 68.44 ;
      RECT 21.64 68.73 23.14 75.07 ;
      RECT 30.56 68.73 32.06 75.07 ;
      RECT 21.64 87.33 23.14 93.67 ;
      RECT 30.56 87.33 32.06 93.67 ;
      RECT 26.725 0.15 26.975 105.64 ;
      RECT 21.64 105.93 23.14 112.27 ;
      RECT 30.56 105.93 32.06 112.27 ;
    LAYER Metal4 ;
      RECT 21.64 4.13 23.14 5.37 ;
      RECT 30.56 4.13 32.06 5.37 ;
      RECT 21.64 13.03 23.14 14.27 ;
      RECT 30.56 13.03 32.06 14.27 ;
      RECT 21.64 21.93 23.14 23.17 ;
      RECT 30.56 21.93 32.06 23.17 ;
      RECT 21.64 30.83 23.14 32.07 ;
      RECT 30.56 30.83 32.06 32.07 ;
      RECT 21.64 39.73 23.14 40.97 ;
      RECT 30.56 39.73 32.06 40.97 ;
      RECT 21.64 48.63 23.14 49.87 ;
      RECT 30.56 48.63 32.06 49.87 ;
      RECT 21.64 57.53 23.14 58.77 ;
      RECT 30.56 57.53 32.06 58.77 ;
      RECT 21.64 68.73 23.14 75.07 ;
      RECT 30.56 68.73 32.06 75.07 ;
      RECT 21.64 87.33 23.14 93.67 ;
      RECT 30.56 87.33 32.06 93.67 ;
      RECT 21.64 105.93 23.14 112.27 ;
      RECT 30.56 105.93 32.06 112.27 ;
    LAYER Metal5 ;
      RECT 13.74 0.8 21.64 4.13 ;
      RECT 13.74 4.13 23.14 5.37 ;
      RECT 13.74 5.37 21.64 8.7 ;
      RECT 32.06 0.8 39.96 4.13 ;
      RECT 30.56 4.13 39.96 5.37 ;
      RECT 32.06 5.37 39.96 8.7 ;
      RECT 13.74 9.7 21.64 13.03 ;
      RECT 13.74 13.03 23.14 14.27 ;
      RECT 13.74 14.27 21.64 17.6 ;
      RECT 32.06 9.7 39.96 13.03 ;
      RECT 30.56 13.03 39.96 14.27 ;
      RECT 32.06 14.27 39.96 17.6 ;
      RECT 13.74 18.6 21.64 21.93 ;
      RECT 13.74 21.93 23.14 23.17 ;
      RECT 13.74 23.17 21.64 26.5 ;
      RECT 32.06 18.6 39.96 21.93 ;
      RECT 30.56 21.93 39.96 23.17 ;
      RECT 32.06 23.17 39.96 26.5 ;
      RECT 13.74 27.5 21.64 30.83 ;
      RECT 13.74 30.83 23.14 32.07 ;
      RECT 13.74 32.07 21.64 35.4 ;
      RECT 32.06 27.5 39.96 30.83 ;
      RECT 30.56 30.83 39.96 32.07 ;
      RECT 32.06 32.07 39.96 35.4 ;
      RECT 13.74 36.4 21.64 39.73 ;
      RECT 13.74 39.73 23.14 40.97 ;
      RECT 13.74 40.97 21.64 44.3 ;
      RECT 32.06 36.4 39.96 39.73 ;
      RECT 30.56 39.73 39.96 40.97 ;
      RECT 32.06 40.97 39.96 44.3 ;
      RECT 13.74 45.3 21.64 48.63 ;
      RECT 13.74 48.63 23.14 49.87 ;
      RECT 13.74 49.87 21.64 53.2 ;
      RECT 32.06 45.3 39.96 48.63 ;
      RECT 30.56 48.63 39.96 49.87 ;
      RECT 32.06 49.87 39.96 53.2 ;
      RECT 13.74 54.2 21.64 57.53 ;
      RECT 13.74 57.53 23.14 58.77 ;
      RECT 13.74 58.77 21.64 62.1 ;
      RECT 32.06 54.2 39.96 57.53 ;
      RECT 30.56 57.53 39.96 58.77 ;
      RECT 32.06 58.77 39.96 62.1 ;
      RECT 4.04 63.1 21.64 68.73 ;
      RECT 4.04 68.73 23.14 75.07 ;
      RECT 4.04 75.07 21.64 80.7 ;
      RECT 32.06 63.1 49.66 68.73 ;
      RECT 30.56 68.73 49.66 75.07 ;
      RECT 32.06 75.07 49.66 80.7 ;
      RECT 4.04 81.7 21.64 87.33 ;
      RECT 4.04 87.33 23.14 93.67 ;
      RECT 4.04 93.67 21.64 99.3 ;
      RECT 32.06 81.7 49.66 87.33 ;
      RECT 30.56 87.33 49.66 93.67 ;
      RECT 32.06 93.67 49.66 99.3 ;
      RECT 4.04 100.3 21.64 105.93 ;
      RECT 4.04 105.93 23.14 112.27 ;
      RECT 4.04 112.27 21.64 117.9 ;
      RECT 32.06 100.3 49.66 105.93 ;
      RECT 30.56 105.93 49.66 112.27 ;
      RECT 32.06 112.27 49.66 117.9 ;
      RECT 14.31 118.7 21.07 120.9 ;
      RECT 32.63 118.7 39.39 120.9 ;
    LAYER TopMetal1 ;
      RECT 14.31 1.37 21.07 63.71 ;
      RECT 4.65 63.71 21.07 80.09 ;
      RECT 14.31 80.09 21.07 82.31 ;
      RECT 4.65 82.31 21.07 98.69 ;
      RECT 14.31 98.69 21.07 100.91 ;
      RECT 4.65 100.91 21.07 117.29 ;
      RECT 14.31 117.29 21.07 120.9 ;
      RECT 32.63 1.37 39.39 63.71 ;
      RECT 32.63 63.71 49.05 80.09 ;
      RECT 32.63 80.09 39.39 82.31 ;
      RECT 32.63 82.31 49.05 98.69 ;
      RECT 32.63 98.69 39.39 100.91 ;
      RECT 32.63 100.91 49.05 117.29 ;
      RECT 32.63 117.29 39.39 120.9 ;
  END
END cap_bank

END LIBRARY
