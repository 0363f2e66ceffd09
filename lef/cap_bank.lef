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
  SIZE 53.7 BY 117.4 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.61 114.2 21.07 117.4 ;
      LAYER Metal4 ;
        RECT 14.61 114.2 21.07 117.4 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 114.2 39.09 117.4 ;
      LAYER Metal4 ;
        RECT 32.63 114.2 39.09 117.4 ;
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
      RECT 28.375 3.985 29.35 4.01 ;
      RECT 24.35 4.01 29.35 4.17 ;
      RECT 28.375 4.17 29.35 4.195 ;
      RECT 24.35 4.495 25.325 4.52 ;
      RECT 24.35 4.52 29.35 4.68 ;
      RECT 24.35 4.68 25.325 4.705 ;
      RECT 28.375 5.005 29.35 5.03 ;
      RECT 24.35 5.03 29.35 5.19 ;
      RECT 28.375 5.19 29.35 5.215 ;
      RECT 21.64 3.98 23.14 5.22 ;
      RECT 30.56 3.98 32.06 5.22 ;
      RECT 23.54 3.09 30.16 3.69 ;
      RECT 23.54 3.69 24.14 5.51 ;
      RECT 29.56 3.69 30.16 5.51 ;
      RECT 23.54 5.51 30.16 6.11 ;
      RECT 28.375 12.585 29.35 12.61 ;
      RECT 24.35 12.61 29.35 12.77 ;
      RECT 28.375 12.77 29.35 12.795 ;
      RECT 24.35 13.095 25.325 13.12 ;
      RECT 24.35 13.12 29.35 13.28 ;
      RECT 24.35 13.28 25.325 13.305 ;
      RECT 28.375 13.605 29.35 13.63 ;
      RECT 24.35 13.63 29.35 13.79 ;
      RECT 28.375 13.79 29.35 13.815 ;
      RECT 21.64 12.58 23.14 13.82 ;
      RECT 30.56 12.58 32.06 13.82 ;
      RECT 23.54 11.69 30.16 12.29 ;
      RECT 23.54 12.29 24.14 14.11 ;
      RECT 29.56 12.29 30.16 14.11 ;
      RECT 23.54 14.11 30.16 14.71 ;
      RECT 24.35 21.185 25.325 21.21 ;
      RECT 24.35 21.21 29.35 21.37 ;
      RECT 24.35 21.37 25.325 21.395 ;
      RECT 28.375 21.695 29.35 21.72 ;
      RECT 24.35 21.72 29.35 21.88 ;
      RECT 28.375 21.88 29.35 21.905 ;
      RECT 24.35 22.205 25.325 22.23 ;
      RECT 24.35 22.23 29.35 22.39 ;
      RECT 24.35 22.39 25.325 22.415 ;
      RECT 21.64 21.18 23.14 22.42 ;
      RECT 30.56 21.18 32.06 22.42 ;
      RECT 23.54 20.29 30.16 20.89 ;
      RECT 23.54 20.89 24.14 22.71 ;
      RECT 29.56 20.89 30.16 22.71 ;
      RECT 23.54 22.71 30.16 23.31 ;
      RECT 28.375 29.785 29.35 29.81 ;
      RECT 24.35 29.81 29.35 29.97 ;
      RECT 28.375 29.97 29.35 29.995 ;
      RECT 24.35 30.295 25.325 30.32 ;
      RECT 24.35 30.32 29.35 30.48 ;
      RECT 24.35 30.48 25.325 30.505 ;
      RECT 28.375 30.805 29.35 30.83 ;
      RECT 24.35 30.83 29.35 30.99 ;
      RECT 28.375 30.99 29.35 31.015 ;
      RECT 21.64 29.78 23.14 31.02 ;
      RECT 30.56 29.78 32.06 31.02 ;
      RECT 23.54 28.89 30.16 29.49 ;
      RECT 23.54 29.49 24.14 31.31 ;
      RECT 29.56 29.49 30.16 31.31 ;
      RECT 23.54 31.31 30.16 31.91 ;
      RECT 24.35 38.385 25.325 38.41 ;
      RECT 24.35 38.41 29.35 38.57 ;
      RECT 24.35 38.57 25.325 38.595 ;
      RECT 28.375 38.895 29.35 38.92 ;
      RECT 24.35 38.92 29.35 39.08 ;
      RECT 28.375 39.08 29.35 39.105 ;
      RECT 24.35 39.405 25.325 39.43 ;
      RECT 24.35 39.43 29.35 39.59 ;
      RECT 24.35 39.59 25.325 39.615 ;
      RECT 21.64 38.38 23.14 39.62 ;
      RECT 30.56 38.38 32.06 39.62 ;
      RECT 23.54 37.49 30.16 38.09 ;
      RECT 23.54 38.09 24.14 39.91 ;
      RECT 29.56 38.09 30.16 39.91 ;
      RECT 23.54 39.91 30.16 40.51 ;
      RECT 28.375 46.985 29.35 47.01 ;
      RECT 24.35 47.01 29.35 47.17 ;
      RECT 28.375 47.17 29.35 47.195 ;
      RECT 24.35 47.495 25.325 47.52 ;
      RECT 24.35 47.52 29.35 47.68 ;
      RECT 24.35 47.68 25.325 47.705 ;
      RECT 28.375 48.005 29.35 48.03 ;
      RECT 24.35 48.03 29.35 48.19 ;
      RECT 28.375 48.19 29.35 48.215 ;
      RECT 21.64 46.98 23.14 48.22 ;
      RECT 30.56 46.98 32.06 48.22 ;
      RECT 23.54 46.09 30.16 46.69 ;
      RECT 23.54 46.69 24.14 48.51 ;
      RECT 29.56 46.69 30.16 48.51 ;
      RECT 23.54 48.51 30.16 49.11 ;
      RECT 24.35 55.585 25.325 55.61 ;
      RECT 24.35 55.61 29.35 55.77 ;
      RECT 24.35 55.77 25.325 55.795 ;
      RECT 28.375 56.095 29.35 56.12 ;
      RECT 24.35 56.12 29.35 56.28 ;
      RECT 28.375 56.28 29.35 56.305 ;
      RECT 24.35 56.605 25.325 56.63 ;
      RECT 24.35 56.63 29.35 56.79 ;
      RECT 24.35 56.79 25.325 56.815 ;
      RECT 21.64 55.58 23.14 56.82 ;
      RECT 30.56 55.58 32.06 56.82 ;
      RECT 23.54 54.69 30.16 55.29 ;
      RECT 23.54 55.29 24.14 57.11 ;
      RECT 29.56 55.29 30.16 57.11 ;
      RECT 23.54 57.11 30.16 57.71 ;
      RECT 28.375 66.235 29.35 66.26 ;
      RECT 24.35 66.26 29.35 66.42 ;
      RECT 28.375 66.42 29.35 66.445 ;
      RECT 24.35 66.745 25.325 66.77 ;
      RECT 24.35 66.77 29.35 66.93 ;
      RECT 24.35 66.93 25.325 66.955 ;
      RECT 28.375 67.255 29.35 67.28 ;
      RECT 24.35 67.28 29.35 67.44 ;
      RECT 28.375 67.44 29.35 67.465 ;
      RECT 24.35 67.765 25.325 67.79 ;
      RECT 24.35 67.79 29.35 67.95 ;
      RECT 24.35 67.95 25.325 67.975 ;
      RECT 28.375 68.275 29.35 68.3 ;
      RECT 24.35 68.3 29.35 68.46 ;
      RECT 28.375 68.46 29.35 68.485 ;
      RECT 24.35 68.785 25.325 68.81 ;
      RECT 24.35 68.81 29.35 68.97 ;
      RECT 24.35 68.97 25.325 68.995 ;
      RECT 28.375 69.295 29.35 69.32 ;
      RECT 24.35 69.32 29.35 69.48 ;
      RECT 28.375 69.48 29.35 69.505 ;
      RECT 24.35 69.805 25.325 69.83 ;
      RECT 24.35 69.83 29.35 69.99 ;
      RECT 24.35 69.99 25.325 70.015 ;
      RECT 28.375 70.315 29.35 70.34 ;
      RECT 24.35 70.34 29.35 70.5 ;
      RECT 28.375 70.5 29.35 70.525 ;
      RECT 24.35 70.825 25.325 70.85 ;
      RECT 24.35 70.85 29.35 71.01 ;
      RECT 24.35 71.01 25.325 71.035 ;
      RECT 28.375 71.335 29.35 71.36 ;
      RECT 24.35 71.36 29.35 71.52 ;
      RECT 28.375 71.52 29.35 71.545 ;
      RECT 24.35 71.845 25.325 71.87 ;
      RECT 24.35 71.87 29.35 72.03 ;
      RECT 24.35 72.03 25.325 72.055 ;
      RECT 28.375 72.355 29.35 72.38 ;
      RECT 24.35 72.38 29.35 72.54 ;
      RECT 28.375 72.54 29.35 72.565 ;
      RECT 21.64 66.23 23.14 72.57 ;
      RECT 30.56 66.23 32.06 72.57 ;
      RECT 23.54 65.34 30.16 65.94 ;
      RECT 23.54 65.94 24.14 72.86 ;
      RECT 29.56 65.94 30.16 72.86 ;
      RECT 23.54 72.86 30.16 73.46 ;
      RECT 28.375 84.035 29.35 84.06 ;
      RECT 24.35 84.06 29.35 84.22 ;
      RECT 28.375 84.22 29.35 84.245 ;
      RECT 24.35 84.545 25.325 84.57 ;
      RECT 24.35 84.57 29.35 84.73 ;
      RECT 24.35 84.73 25.325 84.755 ;
      RECT 28.375 85.055 29.35 85.08 ;
      RECT 24.35 85.08 29.35 85.24 ;
      RECT 28.375 85.24 29.35 85.265 ;
      RECT 24.35 85.565 25.325 85.59 ;
      RECT 24.35 85.59 29.35 85.75 ;
      RECT 24.35 85.75 25.325 85.775 ;
      RECT 28.375 86.075 29.35 86.1 ;
      RECT 24.35 86.1 29.35 86.26 ;
      RECT 28.375 86.26 29.35 86.285 ;
      RECT 24.35 86.585 25.325 86.61 ;
      RECT 24.35 86.61 29.35 86.77 ;
      RECT 24.35 86.77 25.325 86.795 ;
      RECT 28.375 87.095 29.35 87.12 ;
      RECT 24.35 87.12 29.35 87.28 ;
      RECT 28.375 87.28 29.35 87.305 ;
      RECT 24.35 87.605 25.325 87.63 ;
      RECT 24.35 87.63 29.35 87.79 ;
      RECT 24.35 87.79 25.325 87.815 ;
      RECT 28.375 88.115 29.35 88.14 ;
      RECT 24.35 88.14 29.35 88.3 ;
      RECT 28.375 88.3 29.35 88.325 ;
      RECT 24.35 88.625 25.325 88.65 ;
      RECT 24.35 88.65 29.35 88.81 ;
      RECT 24.35 88.81 25.325 88.835 ;
      RECT 28.375 89.135 29.35 89.16 ;
      RECT 24.35 89.16 29.35 89.32 ;
      RECT 28.375 89.32 29.35 89.345 ;
      RECT 24.35 89.645 25.325 89.67 ;
      RECT 24.35 89.67 29.35 89.83 ;
      RECT 24.35 89.83 25.325 89.855 ;
      RECT 28.375 90.155 29.35 90.18 ;
      RECT 24.35 90.18 29.35 90.34 ;
      RECT 28.375 90.34 29.35 90.365 ;
      RECT 21.64 84.03 23.14 90.37 ;
      RECT 30.56 84.03 32.06 90.37 ;
      RECT 23.54 83.14 30.16 83.74 ;
      RECT 23.54 83.74 24.14 90.66 ;
      RECT 29.56 83.74 30.16 90.66 ;
      RECT 23.54 90.66 30.16 91.26 ;
      RECT 24.35 101.835 25.325 101.86 ;
      RECT 24.35 101.86 29.35 102.02 ;
      RECT 24.35 102.02 25.325 102.045 ;
      RECT 28.375 102.345 29.35 102.37 ;
      RECT 24.35 102.37 29.35 102.53 ;
      RECT 28.375 102.53 29.35 102.555 ;
      RECT 24.35 102.855 25.325 102.88 ;
      RECT 24.35 102.88 29.35 103.04 ;
      RECT 24.35 103.04 25.325 103.065 ;
      RECT 28.375 103.365 29.35 103.39 ;
      RECT 24.35 103.39 29.35 103.55 ;
      RECT 28.375 103.55 29.35 103.575 ;
      RECT 24.35 103.875 25.325 103.9 ;
      RECT 24.35 103.9 29.35 104.06 ;
      RECT 24.35 104.06 25.325 104.085 ;
      RECT 28.375 104.385 29.35 104.41 ;
      RECT 24.35 104.41 29.35 104.57 ;
      RECT 28.375 104.57 29.35 104.595 ;
      RECT 24.35 104.895 25.325 104.92 ;
      RECT 24.35 104.92 29.35 105.08 ;
      RECT 24.35 105.08 25.325 105.105 ;
      RECT 28.375 105.405 29.35 105.43 ;
      RECT 24.35 105.43 29.35 105.59 ;
      RECT 28.375 105.59 29.35 105.615 ;
      RECT 24.35 105.915 25.325 105.94 ;
      RECT 24.35 105.94 29.35 106.1 ;
      RECT 24.35 106.1 25.325 106.125 ;
      RECT 28.375 106.425 29.35 106.45 ;
      RECT 24.35 106.45 29.35 106.61 ;
      RECT 28.375 106.61 29.35 106.635 ;
      RECT 24.35 106.935 25.325 106.96 ;
      RECT 24.35 106.96 29.35 107.12 ;
      RECT 24.35 107.12 25.325 107.145 ;
      RECT 28.375 107.445 29.35 107.47 ;
      RECT 24.35 107.47 29.35 107.63 ;
      RECT 28.375 107.63 29.35 107.655 ;
      RECT 24.35 107.955 25.325 107.98 ;
      RECT 24.35 107.98 29.35 108.14 ;
      RECT 24.35 108.14 25.325 108.165 ;
      RECT 21.64 101.83 23.14 108.17 ;
      RECT 30.56 101.83 32.06 108.17 ;
      RECT 23.54 100.94 30.16 101.54 ;
      RECT 23.54 101.54 24.14 108.46 ;
      RECT 29.56 101.54 30.16 108.46 ;
      RECT 23.54 108.46 30.16 109.06 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.46 ;
      RECT 52.22 0.6 52.52 4.46 ;
      RECT 0 0.6 0.6 8.6 ;
      RECT 53.1 0.6 53.7 8.6 ;
      RECT 0 8.6 53.7 9.2 ;
      RECT 1.18 9.2 1.48 13.06 ;
      RECT 52.22 9.2 52.52 13.06 ;
      RECT 0 9.2 0.6 17.2 ;
      RECT 53.1 9.2 53.7 17.2 ;
      RECT 0 17.2 53.7 17.8 ;
      RECT 1.18 17.8 1.48 21.66 ;
      RECT 52.22 17.8 52.52 21.66 ;
      RECT 0 17.8 0.6 25.8 ;
      RECT 53.1 17.8 53.7 25.8 ;
      RECT 0 25.8 53.7 26.4 ;
      RECT 1.18 26.4 1.48 30.26 ;
      RECT 52.22 26.4 52.52 30.26 ;
      RECT 0 26.4 0.6 34.4 ;
      RECT 53.1 26.4 53.7 34.4 ;
      RECT 0 34.4 53.7 35 ;
      RECT 1.18 35 1.48 38.86 ;
      RECT 52.22 35 52.52 38.86 ;
      RECT 0 35 0.6 43 ;
      RECT 53.1 35 53.7 43 ;
      RECT 0 43 53.7 43.6 ;
      RECT 1.18 43.6 1.48 47.46 ;
      RECT 52.22 43.6 52.52 47.46 ;
      RECT 0 43.6 0.6 51.6 ;
      RECT 53.1 43.6 53.7 51.6 ;
      RECT 0 51.6 53.7 52.2 ;
      RECT 1.18 52.2 1.48 56.06 ;
      RECT 52.22 52.2 52.52 56.06 ;
      RECT 0 52.2 0.6 60.2 ;
      RECT 53.1 52.2 53.7 60.2 ;
      RECT 0 60.2 53.7 60.8 ;
      RECT 1.18 60.8 1.48 66.71 ;
      RECT 52.22 60.8 52.52 66.71 ;
      RECT 0 60.8 0.6 78 ;
      RECT 53.1 60.8 53.7 78 ;
      RECT 0 78 53.7 78.6 ;
      RECT 1.18 78.6 1.48 84.51 ;
      RECT 52.22 78.6 52.52 84.51 ;
      RECT 0 78.6 0.6 95.8 ;
      RECT 53.1 78.6 53.7 95.8 ;
      RECT 0 95.8 53.7 96.4 ;
      RECT 1.18 96.4 1.48 102.31 ;
      RECT 52.22 96.4 52.52 102.31 ;
      RECT 0 96.4 0.6 116.8 ;
      RECT 53.1 96.4 53.7 116.8 ;
      RECT 0 116.8 53.7 117.4 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 3.09 26.1 3.69 ;
      RECT 21.64 3.98 25.325 5.22 ;
      RECT 28.375 3.98 32.06 5.22 ;
      RECT 27.6 11.69 28.1 12.29 ;
      RECT 21.64 12.58 25.325 13.82 ;
      RECT 28.375 12.58 32.06 13.82 ;
      RECT 27.6 20.29 28.1 20.89 ;
      RECT 21.64 21.18 25.325 22.42 ;
      RECT 28.375 21.18 32.06 22.42 ;
      RECT 26.1 28.89 26.6 29.49 ;
      RECT 21.64 29.78 25.325 31.02 ;
      RECT 28.375 29.78 32.06 31.02 ;
      RECT 26.1 37.49 26.6 38.09 ;
      RECT 21.64 38.38 25.325 39.62 ;
      RECT 28.375 38.38 32.06 39.62 ;
      RECT 26.1 46.09 26.6 46.69 ;
      RECT 21.64 46.98 25.325 48.22 ;
      RECT 28.375 46.98 32.06 48.22 ;
      RECT 26.1 54.69 26.6 55.29 ;
      RECT 21.64 55.58 25.325 56.82 ;
      RECT 28.375 55.58 32.06 56.82 ;
      RECT 27.1 65.34 27.6 65.94 ;
      RECT 21.64 66.23 25.325 72.57 ;
      RECT 28.375 66.23 32.06 72.57 ;
      RECT 26.6 83.14 27.1 83.74 ;
      RECT 21.64 84.03 25.325 90.37 ;
      RECT 28.375 84.03 32.06 90.37 ;
      RECT 26.6 100.94 27.1 101.54 ;
      RECT 21.64 101.83 25.325 108.17 ;
      RECT 28.375 101.83 32.06 108.17 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 3.69 ;
      RECT 21.64 3.98 23.14 5.22 ;
      RECT 30.56 3.98 32.06 5.22 ;
      RECT 21.64 12.58 23.14 13.82 ;
      RECT 30.56 12.58 32.06 13.82 ;
      RECT 27.725 0.7 27.975 20.89 ;
      RECT 21.64 21.18 23.14 22.42 ;
      RECT 30.56 21.18 32.06 22.42 ;
      RECT 21.64 29.78 23.14 31.02 ;
      RECT 30.56 29.78 32.06 31.02 ;
      RECT 21.64 38.38 23.14 39.62 ;
      RECT 30.56 38.38 32.06 39.62 ;
      RECT 21.64 46.98 23.14 48.22 ;
      RECT 30.56 46.98 32.06 48.22 ;
      RECT 26.225 0.15 26.475 55.29 ;
      RECT 21.64 55.58 23.14 56.82 ;
      RECT 30.56 55.58 32.06 56.82 ;
      RECT 27.225 0.15 27.475 65.94 ;
      RECT 21.64 66.23 23.14 72.57 ;
      RECT 30.56 66.23 32.06 72.57 ;
      RECT 21.64 84.03 23.14 90.37 ;
      RECT 30.56 84.03 32.06 90.37 ;
      RECT 26.725 0.15 26.975 101.54 ;
      RECT 21.64 101.83 23.14 108.17 ;
      RECT 30.56 101.83 32.06 108.17 ;
    LAYER Metal4 ;
      RECT 21.64 3.98 23.14 5.22 ;
      RECT 30.56 3.98 32.06 5.22 ;
      RECT 21.64 12.58 23.14 13.82 ;
      RECT 30.56 12.58 32.06 13.82 ;
      RECT 21.64 21.18 23.14 22.42 ;
      RECT 30.56 21.18 32.06 22.42 ;
      RECT 21.64 29.78 23.14 31.02 ;
      RECT 30.56 29.78 32.06 31.02 ;
      RECT 21.64 38.38 23.14 39.62 ;
      RECT 30.56 38.38 32.06 39.62 ;
      RECT 21.64 46.98 23.14 48.22 ;
      RECT 30.56 46.98 32.06 48.22 ;
      RECT 21.64 55.58 23.14 56.82 ;
      RECT 30.56 55.58 32.06 56.82 ;
      RECT 21.64 66.23 23.14 72.57 ;
      RECT 30.56 66.23 32.06 72.57 ;
      RECT 21.64 84.03 23.14 90.37 ;
      RECT 30.56 84.03 32.06 90.37 ;
      RECT 21.64 101.83 23.14 108.17 ;
      RECT 30.56 101.83 32.06 108.17 ;
    LAYER Metal5 ;
      RECT 14.04 0.8 21.64 3.98 ;
      RECT 14.04 3.98 23.14 5.22 ;
      RECT 14.04 5.22 21.64 8.4 ;
      RECT 32.06 0.8 39.66 3.98 ;
      RECT 30.56 3.98 39.66 5.22 ;
      RECT 32.06 5.22 39.66 8.4 ;
      RECT 14.04 9.4 21.64 12.58 ;
      RECT 14.04 12.58 23.14 13.82 ;
      RECT 14.04 13.82 21.64 17 ;
      RECT 32.06 9.4 39.66 12.58 ;
      RECT 30.56 12.58 39.66 13.82 ;
      RECT 32.06 13.82 39.66 17 ;
      RECT 14.04 18 21.64 21.18 ;
      RECT 14.04 21.18 23.14 22.42 ;
      RECT 14.04 22.42 21.64 25.6 ;
      RECT 32.06 18 39.66 21.18 ;
      RECT 30.56 21.18 39.66 22.42 ;
      RECT 32.06 22.42 39.66 25.6 ;
      RECT 14.04 26.6 21.64 29.78 ;
      RECT 14.04 29.78 23.14 31.02 ;
      RECT 14.04 31.02 21.64 34.2 ;
      RECT 32.06 26.6 39.66 29.78 ;
      RECT 30.56 29.78 39.66 31.02 ;
      RECT 32.06 31.02 39.66 34.2 ;
      RECT 14.04 35.2 21.64 38.38 ;
      RECT 14.04 38.38 23.14 39.62 ;
      RECT 14.04 39.62 21.64 42.8 ;
      RECT 32.06 35.2 39.66 38.38 ;
      RECT 30.56 38.38 39.66 39.62 ;
      RECT 32.06 39.62 39.66 42.8 ;
      RECT 14.04 43.8 21.64 46.98 ;
      RECT 14.04 46.98 23.14 48.22 ;
      RECT 14.04 48.22 21.64 51.4 ;
      RECT 32.06 43.8 39.66 46.98 ;
      RECT 30.56 46.98 39.66 48.22 ;
      RECT 32.06 48.22 39.66 51.4 ;
      RECT 14.04 52.4 21.64 55.58 ;
      RECT 14.04 55.58 23.14 56.82 ;
      RECT 14.04 56.82 21.64 60 ;
      RECT 32.06 52.4 39.66 55.58 ;
      RECT 30.56 55.58 39.66 56.82 ;
      RECT 32.06 56.82 39.66 60 ;
      RECT 4.84 61 21.64 66.23 ;
      RECT 4.84 66.23 23.14 72.57 ;
      RECT 4.84 72.57 21.64 77.8 ;
      RECT 32.06 61 48.86 66.23 ;
      RECT 30.56 66.23 48.86 72.57 ;
      RECT 32.06 72.57 48.86 77.8 ;
      RECT 4.84 78.8 21.64 84.03 ;
      RECT 4.84 84.03 23.14 90.37 ;
      RECT 4.84 90.37 21.64 95.6 ;
      RECT 32.06 78.8 48.86 84.03 ;
      RECT 30.56 84.03 48.86 90.37 ;
      RECT 32.06 90.37 48.86 95.6 ;
      RECT 4.84 96.6 21.64 101.83 ;
      RECT 4.84 101.83 23.14 108.17 ;
      RECT 4.84 108.17 21.64 113.4 ;
      RECT 32.06 96.6 48.86 101.83 ;
      RECT 30.56 101.83 48.86 108.17 ;
      RECT 32.06 108.17 48.86 113.4 ;
      RECT 14.61 114.2 21.07 116.4 ;
      RECT 32.63 114.2 39.09 116.4 ;
    LAYER TopMetal1 ;
      RECT 14.61 1.37 21.07 61.84 ;
      RECT 5.68 61.84 21.07 76.96 ;
      RECT 14.61 76.96 21.07 79.64 ;
      RECT 5.68 79.64 21.07 94.76 ;
      RECT 14.61 94.76 21.07 97.44 ;
      RECT 5.68 97.44 21.07 112.56 ;
      RECT 14.61 112.56 21.07 116.4 ;
      RECT 32.63 1.37 39.09 61.84 ;
      RECT 32.63 61.84 48.02 76.96 ;
      RECT 32.63 76.96 39.09 79.64 ;
      RECT 32.63 79.64 48.02 94.76 ;
      RECT 32.63 94.76 39.09 97.44 ;
      RECT 32.63 97.44 48.02 112.56 ;
      RECT 32.63 112.56 39.09 116.4 ;
  END
END cap_bank

END LIBRARY
