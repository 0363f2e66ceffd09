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
  SIZE 53.7 BY 124.8 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.11 121.6 21.07 124.8 ;
      LAYER Metal4 ;
        RECT 14.11 121.6 21.07 124.8 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 121.6 39.59 124.8 ;
      LAYER Metal4 ;
        RECT 32.63 121.6 39.59 124.8 ;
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
      RECT 28.375 4.235 29.35 4.26 ;
      RECT 24.35 4.26 29.35 4.42 ;
      RECT 28.375 4.42 29.35 4.445 ;
      RECT 24.35 4.745 25.325 4.77 ;
      RECT 24.35 4.77 29.35 4.93 ;
      RECT 24.35 4.93 25.325 4.955 ;
      RECT 28.375 5.255 29.35 5.28 ;
      RECT 24.35 5.28 29.35 5.44 ;
      RECT 28.375 5.44 29.35 5.465 ;
      RECT 21.64 4.23 23.14 5.47 ;
      RECT 30.56 4.23 32.06 5.47 ;
      RECT 23.54 3.34 30.16 3.94 ;
      RECT 23.54 3.94 24.14 5.76 ;
      RECT 29.56 3.94 30.16 5.76 ;
      RECT 23.54 5.76 30.16 6.36 ;
      RECT 28.375 13.335 29.35 13.36 ;
      RECT 24.35 13.36 29.35 13.52 ;
      RECT 28.375 13.52 29.35 13.545 ;
      RECT 24.35 13.845 25.325 13.87 ;
      RECT 24.35 13.87 29.35 14.03 ;
      RECT 24.35 14.03 25.325 14.055 ;
      RECT 28.375 14.355 29.35 14.38 ;
      RECT 24.35 14.38 29.35 14.54 ;
      RECT 28.375 14.54 29.35 14.565 ;
      RECT 21.64 13.33 23.14 14.57 ;
      RECT 30.56 13.33 32.06 14.57 ;
      RECT 23.54 12.44 30.16 13.04 ;
      RECT 23.54 13.04 24.14 14.86 ;
      RECT 29.56 13.04 30.16 14.86 ;
      RECT 23.54 14.86 30.16 15.46 ;
      RECT 24.35 22.435 25.325 22.46 ;
      RECT 24.35 22.46 29.35 22.62 ;
      RECT 24.35 22.62 25.325 22.645 ;
      RECT 28.375 22.945 29.35 22.97 ;
      RECT 24.35 22.97 29.35 23.13 ;
      RECT 28.375 23.13 29.35 23.155 ;
      RECT 24.35 23.455 25.325 23.48 ;
      RECT 24.35 23.48 29.35 23.64 ;
      RECT 24.35 23.64 25.325 23.665 ;
      RECT 21.64 22.43 23.14 23.67 ;
      RECT 30.56 22.43 32.06 23.67 ;
      RECT 23.54 21.54 30.16 22.14 ;
      RECT 23.54 22.14 24.14 23.96 ;
      RECT 29.56 22.14 30.16 23.96 ;
      RECT 23.54 23.96 30.16 24.56 ;
      RECT 28.375 31.535 29.35 31.56 ;
      RECT 24.35 31.56 29.35 31.72 ;
      RECT 28.375 31.72 29.35 31.745 ;
      RECT 24.35 32.045 25.325 32.07 ;
      RECT 24.35 32.07 29.35 32.23 ;
      RECT 24.35 32.23 25.325 32.255 ;
      RECT 28.375 32.555 29.35 32.58 ;
      RECT 24.35 32.58 29.35 32.74 ;
      RECT 28.375 32.74 29.35 32.765 ;
      RECT 21.64 31.53 23.14 32.77 ;
      RECT 30.56 31.53 32.06 32.77 ;
      RECT 23.54 30.64 30.16 31.24 ;
      RECT 23.54 31.24 24.14 33.06 ;
      RECT 29.56 31.24 30.16 33.06 ;
      RECT 23.54 33.06 30.16 33.66 ;
      RECT 24.35 40.635 25.325 40.66 ;
      RECT 24.35 40.66 29.35 40.82 ;
      RECT 24.35 40.82 25.325 40.845 ;
      RECT 28.375 41.145 29.35 41.17 ;
      RECT 24.35 41.17 29.35 41.33 ;
      RECT 28.375 41.33 29.35 41.355 ;
      RECT 24.35 41.655 25.325 41.68 ;
      RECT 24.35 41.68 29.35 41.84 ;
      RECT 24.35 41.84 25.325 41.865 ;
      RECT 21.64 40.63 23.14 41.87 ;
      RECT 30.56 40.63 32.06 41.87 ;
      RECT 23.54 39.74 30.16 40.34 ;
      RECT 23.54 40.34 24.14 42.16 ;
      RECT 29.56 40.34 30.16 42.16 ;
      RECT 23.54 42.16 30.16 42.76 ;
      RECT 28.375 49.735 29.35 49.76 ;
      RECT 24.35 49.76 29.35 49.92 ;
      RECT 28.375 49.92 29.35 49.945 ;
      RECT 24.35 50.245 25.325 50.27 ;
      RECT 24.35 50.27 29.35 50.43 ;
      RECT 24.35 50.43 25.325 50.455 ;
      RECT 28.375 50.755 29.35 50.78 ;
      RECT 24.35 50.78 29.35 50.94 ;
      RECT 28.375 50.94 29.35 50.965 ;
      RECT 21.64 49.73 23.14 50.97 ;
      RECT 30.56 49.73 32.06 50.97 ;
      RECT 23.54 48.84 30.16 49.44 ;
      RECT 23.54 49.44 24.14 51.26 ;
      RECT 29.56 49.44 30.16 51.26 ;
      RECT 23.54 51.26 30.16 51.86 ;
      RECT 24.35 58.835 25.325 58.86 ;
      RECT 24.35 58.86 29.35 59.02 ;
      RECT 24.35 59.02 25.325 59.045 ;
      RECT 28.375 59.345 29.35 59.37 ;
      RECT 24.35 59.37 29.35 59.53 ;
      RECT 28.375 59.53 29.35 59.555 ;
      RECT 24.35 59.855 25.325 59.88 ;
      RECT 24.35 59.88 29.35 60.04 ;
      RECT 24.35 60.04 25.325 60.065 ;
      RECT 21.64 58.83 23.14 60.07 ;
      RECT 30.56 58.83 32.06 60.07 ;
      RECT 23.54 57.94 30.16 58.54 ;
      RECT 23.54 58.54 24.14 60.36 ;
      RECT 29.56 58.54 30.16 60.36 ;
      RECT 23.54 60.36 30.16 60.96 ;
      RECT 28.375 70.385 29.35 70.41 ;
      RECT 24.35 70.41 29.35 70.57 ;
      RECT 28.375 70.57 29.35 70.595 ;
      RECT 24.35 70.895 25.325 70.92 ;
      RECT 24.35 70.92 29.35 71.08 ;
      RECT 24.35 71.08 25.325 71.105 ;
      RECT 28.375 71.405 29.35 71.43 ;
      RECT 24.35 71.43 29.35 71.59 ;
      RECT 28.375 71.59 29.35 71.615 ;
      RECT 24.35 71.915 25.325 71.94 ;
      RECT 24.35 71.94 29.35 72.1 ;
      RECT 24.35 72.1 25.325 72.125 ;
      RECT 28.375 72.425 29.35 72.45 ;
      RECT 24.35 72.45 29.35 72.61 ;
      RECT 28.375 72.61 29.35 72.635 ;
      RECT 24.35 72.935 25.325 72.96 ;
      RECT 24.35 72.96 29.35 73.12 ;
      RECT 24.35 73.12 25.325 73.145 ;
      RECT 28.375 73.445 29.35 73.47 ;
      RECT 24.35 73.47 29.35 73.63 ;
      RECT 28.375 73.63 29.35 73.655 ;
      RECT 24.35 73.955 25.325 73.98 ;
      RECT 24.35 73.98 29.35 74.14 ;
      RECT 24.35 74.14 25.325 74.165 ;
      RECT 28.375 74.465 29.35 74.49 ;
      RECT 24.35 74.49 29.35 74.65 ;
      RECT 28.375 74.65 29.35 74.675 ;
      RECT 24.35 74.975 25.325 75 ;
      RECT 24.35 75 29.35 75.16 ;
      RECT 24.35 75.16 25.325 75.185 ;
      RECT 28.375 75.485 29.35 75.51 ;
      RECT 24.35 75.51 29.35 75.67 ;
      RECT 28.375 75.67 29.35 75.695 ;
      RECT 24.35 75.995 25.325 76.02 ;
      RECT 24.35 76.02 29.35 76.18 ;
      RECT 24.35 76.18 25.325 76.205 ;
      RECT 28.375 76.505 29.35 76.53 ;
      RECT 24.35 76.53 29.35 76.69 ;
      RECT 28.375 76.69 29.35 76.715 ;
      RECT 21.64 70.38 23.14 76.72 ;
      RECT 30.56 70.38 32.06 76.72 ;
      RECT 23.54 69.49 30.16 70.09 ;
      RECT 23.54 70.09 24.14 77.01 ;
      RECT 29.56 70.09 30.16 77.01 ;
      RECT 23.54 77.01 30.16 77.61 ;
      RECT 28.375 89.485 29.35 89.51 ;
      RECT 24.35 89.51 29.35 89.67 ;
      RECT 28.375 89.67 29.35 89.695 ;
      RECT 24.35 89.995 25.325 90.02 ;
      RECT 24.35 90.02 29.35 90.18 ;
      RECT 24.35 90.18 25.325 90.205 ;
      RECT 28.375 90.505 29.35 90.53 ;
      RECT 24.35 90.53 29.35 90.69 ;
      RECT 28.375 90.69 29.35 90.715 ;
      RECT 24.35 91.015 25.325 91.04 ;
      RECT 24.35 91.04 29.35 91.2 ;
      RECT 24.35 91.2 25.325 91.225 ;
      RECT 28.375 91.525 29.35 91.55 ;
      RECT 24.35 91.55 29.35 91.71 ;
      RECT 28.375 91.71 29.35 91.735 ;
      RECT 24.35 92.035 25.325 92.06 ;
      RECT 24.35 92.06 29.35 92.22 ;
      RECT 24.35 92.22 25.325 92.245 ;
      RECT 28.375 92.545 29.35 92.57 ;
      RECT 24.35 92.57 29.35 92.73 ;
      RECT 28.375 92.73 29.35 92.755 ;
      RECT 24.35 93.055 25.325 93.08 ;
      RECT 24.35 93.08 29.35 93.24 ;
      RECT 24.35 93.24 25.325 93.265 ;
      RECT 28.375 93.565 29.35 93.59 ;
      RECT 24.35 93.59 29.35 93.75 ;
      RECT 28.375 93.75 29.35 93.775 ;
      RECT 24.35 94.075 25.325 94.1 ;
      RECT 24.35 94.1 29.35 94.26 ;
      RECT 24.35 94.26 25.325 94.285 ;
      RECT 28.375 94.585 29.35 94.61 ;
      RECT 24.35 94.61 29.35 94.77 ;
      RECT 28.375 94.77 29.35 94.795 ;
      RECT 24.35 95.095 25.325 95.12 ;
      RECT 24.35 95.12 29.35 95.28 ;
      RECT 24.35 95.28 25.325 95.305 ;
      RECT 28.375 95.605 29.35 95.63 ;
      RECT 24.35 95.63 29.35 95.79 ;
      RECT 28.375 95.79 29.35 95.815 ;
      RECT 21.64 89.48 23.14 95.82 ;
      RECT 30.56 89.48 32.06 95.82 ;
      RECT 23.54 88.59 30.16 89.19 ;
      RECT 23.54 89.19 24.14 96.11 ;
      RECT 29.56 89.19 30.16 96.11 ;
      RECT 23.54 96.11 30.16 96.71 ;
      RECT 24.35 108.585 25.325 108.61 ;
      RECT 24.35 108.61 29.35 108.77 ;
      RECT 24.35 108.77 25.325 108.795 ;
      RECT 28.375 109.095 29.35 109.12 ;
      RECT 24.35 109.12 29.35 109.28 ;
      RECT 28.375 109.28 29.35 109.305 ;
      RECT 24.35 109.605 25.325 109.63 ;
      RECT 24.35 109.63 29.35 109.79 ;
      RECT 24.35 109.79 25.325 109.815 ;
      RECT 28.375 110.115 29.35 110.14 ;
      RECT 24.35 110.14 29.35 110.3 ;
      RECT 28.375 110.3 29.35 110.325 ;
      RECT 24.35 110.625 25.325 110.65 ;
      RECT 24.35 110.65 29.35 110.81 ;
      RECT 24.35 110.81 25.325 110.835 ;
      RECT 28.375 111.135 29.35 111.16 ;
      RECT 24.35 111.16 29.35 111.32 ;
      RECT 28.375 111.32 29.35 111.345 ;
      RECT 24.35 111.645 25.325 111.67 ;
      RECT 24.35 111.67 29.35 111.83 ;
      RECT 24.35 111.83 25.325 111.855 ;
      RECT 28.375 112.155 29.35 112.18 ;
      RECT 24.35 112.18 29.35 112.34 ;
      RECT 28.375 112.34 29.35 112.365 ;
      RECT 24.35 112.665 25.325 112.69 ;
      RECT 24.35 112.69 29.35 112.85 ;
      RECT 24.35 112.85 25.325 112.875 ;
      RECT 28.375 113.175 29.35 113.2 ;
      RECT 24.35 113.2 29.35 113.36 ;
      RECT 28.375 113.36 29.35 113.385 ;
      RECT 24.35 113.685 25.325 113.71 ;
      RECT 24.35 113.71 29.35 113.87 ;
      RECT 24.35 113.87 25.325 113.895 ;
      RECT 28.375 114.195 29.35 114.22 ;
      RECT 24.35 114.22 29.35 114.38 ;
      RECT 28.375 114.38 29.35 114.405 ;
      RECT 24.35 114.705 25.325 114.73 ;
      RECT 24.35 114.73 29.35 114.89 ;
      RECT 24.35 114.89 25.325 114.915 ;
      RECT 21.64 108.58 23.14 114.92 ;
      RECT 30.56 108.58 32.06 114.92 ;
      RECT 23.54 107.69 30.16 108.29 ;
      RECT 23.54 108.29 24.14 115.21 ;
      RECT 29.56 108.29 30.16 115.21 ;
      RECT 23.54 115.21 30.16 115.81 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.71 ;
      RECT 52.22 0.6 52.52 4.71 ;
      RECT 0 0.6 0.6 9.1 ;
      RECT 53.1 0.6 53.7 9.1 ;
      RECT 0 9.1 53.7 9.7 ;
      RECT 1.18 9.7 1.48 13.81 ;
      RECT 52.22 9.7 52.52 13.81 ;
      RECT 0 9.7 0.6 18.2 ;
      RECT 53.1 9.7 53.7 18.2 ;
      RECT 0 18.2 53.7 18.8 ;
      RECT 1.18 18.8 1.48 22.91 ;
      RECT 52.22 18.8 52.52 22.91 ;
      RECT 0 18.8 0.6 27.3 ;
      RECT 53.1 18.8 53.7 27.3 ;
      RECT 0 27.3 53.7 27.9 ;
      RECT 1.18 27.9 1.48 32.01 ;
      RECT 52.22 27.9 52.52 32.01 ;
      RECT 0 27.9 0.6 36.4 ;
      RECT 53.1 27.9 53.7 36.4 ;
      RECT 0 36.4 53.7 37 ;
      RECT 1.18 37 1.48 41.11 ;
      RECT 52.22 37 52.52 41.11 ;
      RECT 0 37 0.6 45.5 ;
      RECT 53.1 37 53.7 45.5 ;
      RECT 0 45.5 53.7 46.1 ;
      RECT 1.18 46.1 1.48 50.21 ;
      RECT 52.22 46.1 52.52 50.21 ;
      RECT 0 46.1 0.6 54.6 ;
      RECT 53.1 46.1 53.7 54.6 ;
      RECT 0 54.6 53.7 55.2 ;
      RECT 1.18 55.2 1.48 59.31 ;
      RECT 52.22 55.2 52.52 59.31 ;
      RECT 0 55.2 0.6 63.7 ;
      RECT 53.1 55.2 53.7 63.7 ;
      RECT 0 63.7 53.7 64.3 ;
      RECT 1.18 64.3 1.48 70.86 ;
      RECT 52.22 64.3 52.52 70.86 ;
      RECT 0 64.3 0.6 82.8 ;
      RECT 53.1 64.3 53.7 82.8 ;
      RECT 0 82.8 53.7 83.4 ;
      RECT 1.18 83.4 1.48 89.96 ;
      RECT 52.22 83.4 52.52 89.96 ;
      RECT 0 83.4 0.6 101.9 ;
      RECT 53.1 83.4 53.7 101.9 ;
      RECT 0 101.9 53.7 102.5 ;
      RECT 1.18 102.5 1.48 109.06 ;
      RECT 52.22 102.5 52.52 109.06 ;
      RECT 0 102.5 0.6 124.2 ;
      RECT 53.1 102.5 53.7 124.2 ;
      RECT 0 124.2 53.7 124.8 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 3.34 26.1 3.94 ;
      RECT 21.64 4.23 25.325 5.47 ;
      RECT 28.375 4.23 32.06 5.47 ;
      RECT 27.6 12.44 28.1 13.04 ;
      RECT 21.64 13.33 25.325 14.57 ;
      RECT 28.375 13.33 32.06 14.57 ;
      RECT 27.6 21.54 28.1 22.14 ;
      RECT 21.64 22.43 25.325 23.67 ;
      RECT 28.375 22.43 32.06 23.67 ;
      RECT 26.1 30.64 26.6 31.24 ;
      RECT 21.64 31.53 25.325 32.77 ;
      RECT 28.375 31.53 32.06 32.77 ;
      RECT 26.1 39.74 26.6 40.34 ;
      RECT 21.64 40.63 25.325 41.87 ;
      RECT 28.375 40.63 32.06 41.87 ;
      RECT 26.1 48.84 26.6 49.44 ;
      RECT 21.64 49.73 25.325 50.97 ;
      RECT 28.375 49.73 32.06 50.97 ;
      RECT 26.1 57.94 26.6 58.54 ;
      RECT 21.64 58.83 25.325 60.07 ;
      RECT 28.375 58.83 32.06 60.07 ;
      RECT 27.1 69.49 27.6 70.09 ;
      RECT 21.64 70.38 25.325 76.72 ;
      RECT 28.375 70.38 32.06 76.72 ;
      RECT 26.6 88.59 27.1 89.19 ;
      RECT 21.64 89.48 25.325 95.82 ;
      RECT 28.375 89.48 32.06 95.82 ;
      RECT 26.6 107.69 27.1 108.29 ;
      RECT 21.64 108.58 25.325 114.92 ;
      RECT 28.375 108.58 32.06 114.92 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 3.94 ;
      RECT 21.64 4.23 23.14 5.47 ;
      RECT 30.56 4.23 32.06 5.47 ;
      RECT 21.64 13.33 23.14 14.57 ;
      RECT 30.56 13.33 32.06 14.57 ;
      RECT 27.725 0.7 27.975 22.14 ;
      RECT 21.64 22.43 23.14 23.67 ;
      RECT 30.56 22.43 32.06 23.67 ;
      RECT 21.64 31.53 23.14 32.77 ;
      RECT 30.56 31.53 32.06 32.77 ;
      RECT 21.64 40.63 23.14 41.87 ;
      RECT 30.56 40.63 32.06 41.87 ;
      RECT 21.64 49.73 23.14 50.97 ;
      RECT 30.56 49.73 32.06 50.97 ;
      RECT 26.225 0.15 26.475 58.54 ;
      RECT 21.64 58.83 23.14 60.07 ;
      RECT 30.56 58.83 32.06 60.07 ;
      RECT 27.225 0.15 27.475 70.09 ;
      RECT 21.64 70.38 23.14 76.72 ;
      RECT 30.56 70.38 32.06 76.72 ;
      RECT 21.64 89.48 23.14 95.82 ;
      RECT 30.56 89.48 32.06 95.82 ;
      RECT 26.725 0.15 26.975 108.29 ;
      RECT 21.64 108.58 23.14 114.92 ;
      RECT 30.56 108.58 32.06 114.92 ;
    LAYER Metal4 ;
      RECT 21.64 4.23 23.14 5.47 ;
      RECT 30.56 4.23 32.06 5.47 ;
      RECT 21.64 13.33 23.14 14.57 ;
      RECT 30.56 13.33 32.06 14.57 ;
      RECT 21.64 22.43 23.14 23.67 ;
      RECT 30.56 22.43 32.06 23.67 ;
      RECT 21.64 31.53 23.14 32.77 ;
      RECT 30.56 31.53 32.06 32.77 ;
      RECT 21.64 40.63 23.14 41.87 ;
      RECT 30.56 40.63 32.06 41.87 ;
      RECT 21.64 49.73 23.14 50.97 ;
      RECT 30.56 49.73 32.06 50.97 ;
      RECT 21.64 58.83 23.14 60.07 ;
      RECT 30.56 58.83 32.06 60.07 ;
      RECT 21.64 70.38 23.14 76.72 ;
      RECT 30.56 70.38 32.06 76.72 ;
      RECT 21.64 89.48 23.14 95.82 ;
      RECT 30.56 89.48 32.06 95.82 ;
      RECT 21.64 108.58 23.14 114.92 ;
      RECT 30.56 108.58 32.06 114.92 ;
    LAYER Metal5 ;
      RECT 13.54 0.8 21.64 4.23 ;
      RECT 13.54 4.23 23.14 5.47 ;
      RECT 13.54 5.47 21.64 8.9 ;
      RECT 32.06 0.8 40.16 4.23 ;
      RECT 30.56 4.23 40.16 5.47 ;
      RECT 32.06 5.47 40.16 8.9 ;
      RECT 13.54 9.9 21.64 13.33 ;
      RECT 13.54 13.33 23.14 14.57 ;
      RECT 13.54 14.57 21.64 18 ;
      RECT 32.06 9.9 40.16 13.33 ;
      RECT 30.56 13.33 40.16 14.57 ;
      RECT 32.06 14.57 40.16 18 ;
      RECT 13.54 19 21.64 22.43 ;
      RECT 13.54 22.43 23.14 23.67 ;
      RECT 13.54 23.67 21.64 27.1 ;
      RECT 32.06 19 40.16 22.43 ;
      RECT 30.56 22.43 40.16 23.67 ;
      RECT 32.06 23.67 40.16 27.1 ;
      RECT 13.54 28.1 21.64 31.53 ;
      RECT 13.54 31.53 23.14 32.77 ;
      RECT 13.54 32.77 21.64 36.2 ;
      RECT 32.06 28.1 40.16 31.53 ;
      RECT 30.56 31.53 40.16 32.77 ;
      RECT 32.06 32.77 40.16 36.2 ;
      RECT 13.54 37.2 21.64 40.63 ;
      RECT 13.54 40.63 23.14 41.87 ;
      RECT 13.54 41.87 21.64 45.3 ;
      RECT 32.06 37.2 40.16 40.63 ;
      RECT 30.56 40.63 40.16 41.87 ;
      RECT 32.06 41.87 40.16 45.3 ;
      RECT 13.54 46.3 21.64 49.73 ;
      RECT 13.54 49.73 23.14 50.97 ;
      RECT 13.54 50.97 21.64 54.4 ;
      RECT 32.06 46.3 40.16 49.73 ;
      RECT 30.56 49.73 40.16 50.97 ;
      RECT 32.06 50.97 40.16 54.4 ;
      RECT 13.54 55.4 21.64 58.83 ;
      RECT 13.54 58.83 23.14 60.07 ;
      RECT 13.54 60.07 21.64 63.5 ;
      RECT 32.06 55.4 40.16 58.83 ;
      RECT 30.56 58.83 40.16 60.07 ;
      RECT 32.06 60.07 40.16 63.5 ;
      RECT 3.54 64.5 21.64 70.38 ;
      RECT 3.54 70.38 23.14 76.72 ;
      RECT 3.54 76.72 21.64 82.6 ;
      RECT 32.06 64.5 50.16 70.38 ;
      RECT 30.56 70.38 50.16 76.72 ;
      RECT 32.06 76.72 50.16 82.6 ;
      RECT 3.54 83.6 21.64 89.48 ;
      RECT 3.54 89.48 23.14 95.82 ;
      RECT 3.54 95.82 21.64 101.7 ;
      RECT 32.06 83.6 50.16 89.48 ;
      RECT 30.56 89.48 50.16 95.82 ;
      RECT 32.06 95.82 50.16 101.7 ;
      RECT 3.54 102.7 21.64 108.58 ;
      RECT 3.54 108.58 23.14 114.92 ;
      RECT 3.54 114.92 21.64 120.8 ;
      RECT 32.06 102.7 50.16 108.58 ;
      RECT 30.56 108.58 50.16 114.92 ;
      RECT 32.06 114.92 50.16 120.8 ;
      RECT 14.11 121.6 21.07 123.8 ;
      RECT 32.63 121.6 39.59 123.8 ;
    LAYER TopMetal1 ;
      RECT 14.11 1.37 21.07 65.36 ;
      RECT 4.4 65.36 21.07 81.74 ;
      RECT 14.11 81.74 21.07 84.46 ;
      RECT 4.4 84.46 21.07 100.84 ;
      RECT 14.11 100.84 21.07 103.56 ;
      RECT 4.4 103.56 21.07 119.94 ;
      RECT 14.11 119.94 21.07 123.8 ;
      RECT 32.63 1.37 39.59 65.36 ;
      RECT 32.63 65.36 49.3 81.74 ;
      RECT 32.63 81.74 39.59 84.46 ;
      RECT 32.63 84.46 49.3 100.84 ;
      RECT 32.63 100.84 39.59 103.56 ;
      RECT 32.63 103.56 49.3 119.94 ;
      RECT 32.63 119.94 39.59 123.8 ;
  END
END cap_bank

END LIBRARY
