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
  SIZE 53.7 BY 119 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.51 115.8 21.07 119 ;
      LAYER Metal4 ;
        RECT 14.51 115.8 21.07 119 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 115.8 39.19 119 ;
      LAYER Metal4 ;
        RECT 32.63 115.8 39.19 119 ;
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
      RECT 28.375 4.035 29.35 4.06 ;
      RECT 24.35 4.06 29.35 4.22 ;
      RECT 28.375 4.22 29.35 4.245 ;
      RECT 24.35 4.545 25.325 4.57 ;
      RECT 24.35 4.57 29.35 4.73 ;
      RECT 24.35 4.73 25.325 4.755 ;
      RECT 28.375 5.055 29.35 5.08 ;
      RECT 24.35 5.08 29.35 5.24 ;
      RECT 28.375 5.24 29.35 5.265 ;
      RECT 21.64 4.03 23.14 5.27 ;
      RECT 30.56 4.03 32.06 5.27 ;
      RECT 23.54 3.14 30.16 3.74 ;
      RECT 23.54 3.74 24.14 5.56 ;
      RECT 29.56 3.74 30.16 5.56 ;
      RECT 23.54 5.56 30.16 6.16 ;
      RECT 28.375 12.735 29.35 12.76 ;
      RECT 24.35 12.76 29.35 12.92 ;
      RECT 28.375 12.92 29.35 12.945 ;
      RECT 24.35 13.245 25.325 13.27 ;
      RECT 24.35 13.27 29.35 13.43 ;
      RECT 24.35 13.43 25.325 13.455 ;
      RECT 28.375 13.755 29.35 13.78 ;
      RECT 24.35 13.78 29.35 13.94 ;
      RECT 28.375 13.94 29.35 13.965 ;
      RECT 21.64 12.73 23.14 13.97 ;
      RECT 30.56 12.73 32.06 13.97 ;
      RECT 23.54 11.84 30.16 12.44 ;
      RECT 23.54 12.44 24.14 14.26 ;
      RECT 29.56 12.44 30.16 14.26 ;
      RECT 23.54 14.26 30.16 14.86 ;
      RECT 24.35 21.435 25.325 21.46 ;
      RECT 24.35 21.46 29.35 21.62 ;
      RECT 24.35 21.62 25.325 21.645 ;
      RECT 28.375 21.945 29.35 21.97 ;
      RECT 24.35 21.97 29.35 22.13 ;
      RECT 28.375 22.13 29.35 22.155 ;
      RECT 24.35 22.455 25.325 22.48 ;
      RECT 24.35 22.48 29.35 22.64 ;
      RECT 24.35 22.64 25.325 22.665 ;
      RECT 21.64 21.43 23.14 22.67 ;
      RECT 30.56 21.43 32.06 22.67 ;
      RECT 23.54 20.54 30.16 21.14 ;
      RECT 23.54 21.14 24.14 22.96 ;
      RECT 29.56 21.14 30.16 22.96 ;
      RECT 23.54 22.96 30.16 23.56 ;
      RECT 28.375 30.135 29.35 30.16 ;
      RECT 24.35 30.16 29.35 30.32 ;
      RECT 28.375 30.32 29.35 30.345 ;
      RECT 24.35 30.645 25.325 30.67 ;
      RECT 24.35 30.67 29.35 30.83 ;
      RECT 24.35 30.83 25.325 30.855 ;
      RECT 28.375 31.155 29.35 31.18 ;
      RECT 24.35 31.18 29.35 31.34 ;
      RECT 28.375 31.34 29.35 31.365 ;
      RECT 21.64 30.13 23.14 31.37 ;
      RECT 30.56 30.13 32.06 31.37 ;
      RECT 23.54 29.24 30.16 29.84 ;
      RECT 23.54 29.84 24.14 31.66 ;
      RECT 29.56 29.84 30.16 31.66 ;
      RECT 23.54 31.66 30.16 32.26 ;
      RECT 24.35 38.835 25.325 38.86 ;
      RECT 24.35 38.86 29.35 39.02 ;
      RECT 24.35 39.02 25.325 39.045 ;
      RECT 28.375 39.345 29.35 39.37 ;
      RECT 24.35 39.37 29.35 39.53 ;
      RECT 28.375 39.53 29.35 39.555 ;
      RECT 24.35 39.855 25.325 39.88 ;
      RECT 24.35 39.88 29.35 40.04 ;
      RECT 24.35 40.04 25.325 40.065 ;
      RECT 21.64 38.83 23.14 40.07 ;
      RECT 30.56 38.83 32.06 40.07 ;
      RECT 23.54 37.94 30.16 38.54 ;
      RECT 23.54 38.54 24.14 40.36 ;
      RECT 29.56 38.54 30.16 40.36 ;
      RECT 23.54 40.36 30.16 40.96 ;
      RECT 28.375 47.535 29.35 47.56 ;
      RECT 24.35 47.56 29.35 47.72 ;
      RECT 28.375 47.72 29.35 47.745 ;
      RECT 24.35 48.045 25.325 48.07 ;
      RECT 24.35 48.07 29.35 48.23 ;
      RECT 24.35 48.23 25.325 48.255 ;
      RECT 28.375 48.555 29.35 48.58 ;
      RECT 24.35 48.58 29.35 48.74 ;
      RECT 28.375 48.74 29.35 48.765 ;
      RECT 21.64 47.53 23.14 48.77 ;
      RECT 30.56 47.53 32.06 48.77 ;
      RECT 23.54 46.64 30.16 47.24 ;
      RECT 23.54 47.24 24.14 49.06 ;
      RECT 29.56 47.24 30.16 49.06 ;
      RECT 23.54 49.06 30.16 49.66 ;
      RECT 24.35 56.235 25.325 56.26 ;
      RECT 24.35 56.26 29.35 56.42 ;
      RECT 24.35 56.42 25.325 56.445 ;
      RECT 28.375 56.745 29.35 56.77 ;
      RECT 24.35 56.77 29.35 56.93 ;
      RECT 28.375 56.93 29.35 56.955 ;
      RECT 24.35 57.255 25.325 57.28 ;
      RECT 24.35 57.28 29.35 57.44 ;
      RECT 24.35 57.44 25.325 57.465 ;
      RECT 21.64 56.23 23.14 57.47 ;
      RECT 30.56 56.23 32.06 57.47 ;
      RECT 23.54 55.34 30.16 55.94 ;
      RECT 23.54 55.94 24.14 57.76 ;
      RECT 29.56 55.94 30.16 57.76 ;
      RECT 23.54 57.76 30.16 58.36 ;
      RECT 28.375 67.085 29.35 67.11 ;
      RECT 24.35 67.11 29.35 67.27 ;
      RECT 28.375 67.27 29.35 67.295 ;
      RECT 24.35 67.595 25.325 67.62 ;
      RECT 24.35 67.62 29.35 67.78 ;
      RECT 24.35 67.78 25.325 67.805 ;
      RECT 28.375 68.105 29.35 68.13 ;
      RECT 24.35 68.13 29.35 68.29 ;
      RECT 28.375 68.29 29.35 68.315 ;
      RECT 24.35 68.615 25.325 68.64 ;
      RECT 24.35 68.64 29.35 68.8 ;
      RECT 24.35 68.8 25.325 68.825 ;
      RECT 28.375 69.125 29.35 69.15 ;
      RECT 24.35 69.15 29.35 69.31 ;
      RECT 28.375 69.31 29.35 69.335 ;
      RECT 24.35 69.635 25.325 69.66 ;
      RECT 24.35 69.66 29.35 69.82 ;
      RECT 24.35 69.82 25.325 69.845 ;
      RECT 28.375 70.145 29.35 70.17 ;
      RECT 24.35 70.17 29.35 70.33 ;
      RECT 28.375 70.33 29.35 70.355 ;
      RECT 24.35 70.655 25.325 70.68 ;
      RECT 24.35 70.68 29.35 70.84 ;
      RECT 24.35 70.84 25.325 70.865 ;
      RECT 28.375 71.165 29.35 71.19 ;
      RECT 24.35 71.19 29.35 71.35 ;
      RECT 28.375 71.35 29.35 71.375 ;
      RECT 24.35 71.675 25.325 71.7 ;
      RECT 24.35 71.7 29.35 71.86 ;
      RECT 24.35 71.86 25.325 71.885 ;
      RECT 28.375 72.185 29.35 72.21 ;
      RECT 24.35 72.21 29.35 72.37 ;
      RECT 28.375 72.37 29.35 72.395 ;
      RECT 24.35 72.695 25.325 72.72 ;
      RECT 24.35 72.72 29.35 72.88 ;
      RECT 24.35 72.88 25.325 72.905 ;
      RECT 28.375 73.205 29.35 73.23 ;
      RECT 24.35 73.23 29.35 73.39 ;
      RECT 28.375 73.39 29.35 73.415 ;
      RECT 21.64 67.08 23.14 73.42 ;
      RECT 30.56 67.08 32.06 73.42 ;
      RECT 23.54 66.19 30.16 66.79 ;
      RECT 23.54 66.79 24.14 73.71 ;
      RECT 29.56 66.79 30.16 73.71 ;
      RECT 23.54 73.71 30.16 74.31 ;
      RECT 28.375 85.185 29.35 85.21 ;
      RECT 24.35 85.21 29.35 85.37 ;
      RECT 28.375 85.37 29.35 85.395 ;
      RECT 24.35 85.695 25.325 85.72 ;
      RECT 24.35 85.72 29.35 85.88 ;
      RECT 24.35 85.88 25.325 85.905 ;
      RECT 28.375 86.205 29.35 86.23 ;
      RECT 24.35 86.23 29.35 86.39 ;
      RECT 28.375 86.39 29.35 86.415 ;
      RECT 24.35 86.715 25.325 86.74 ;
      RECT 24.35 86.74 29.35 86.9 ;
      RECT 24.35 86.9 25.325 86.925 ;
      RECT 28.375 87.225 29.35 87.25 ;
      RECT 24.35 87.25 29.35 87.41 ;
      RECT 28.375 87.41 29.35 87.435 ;
      RECT 24.35 87.735 25.325 87.76 ;
      RECT 24.35 87.76 29.35 87.92 ;
      RECT 24.35 87.92 25.325 87.945 ;
      RECT 28.375 88.245 29.35 88.27 ;
      RECT 24.35 88.27 29.35 88.43 ;
      RECT 28.375 88.43 29.35 88.455 ;
      RECT 24.35 88.755 25.325 88.78 ;
      RECT 24.35 88.78 29.35 88.94 ;
      RECT 24.35 88.94 25.325 88.965 ;
      RECT 28.375 89.265 29.35 89.29 ;
      RECT 24.35 89.29 29.35 89.45 ;
      RECT 28.375 89.45 29.35 89.475 ;
      RECT 24.35 89.775 25.325 89.8 ;
      RECT 24.35 89.8 29.35 89.96 ;
      RECT 24.35 89.96 25.325 89.985 ;
      RECT 28.375 90.285 29.35 90.31 ;
      RECT 24.35 90.31 29.35 90.47 ;
      RECT 28.375 90.47 29.35 90.495 ;
      RECT 24.35 90.795 25.325 90.82 ;
      RECT 24.35 90.82 29.35 90.98 ;
      RECT 24.35 90.98 25.325 91.005 ;
      RECT 28.375 91.305 29.35 91.33 ;
      RECT 24.35 91.33 29.35 91.49 ;
      RECT 28.375 91.49 29.35 91.515 ;
      RECT 21.64 85.18 23.14 91.52 ;
      RECT 30.56 85.18 32.06 91.52 ;
      RECT 23.54 84.29 30.16 84.89 ;
      RECT 23.54 84.89 24.14 91.81 ;
      RECT 29.56 84.89 30.16 91.81 ;
      RECT 23.54 91.81 30.16 92.41 ;
      RECT 24.35 103.285 25.325 103.31 ;
      RECT 24.35 103.31 29.35 103.47 ;
      RECT 24.35 103.47 25.325 103.495 ;
      RECT 28.375 103.795 29.35 103.82 ;
      RECT 24.35 103.82 29.35 103.98 ;
      RECT 28.375 103.98 29.35 104.005 ;
      RECT 24.35 104.305 25.325 104.33 ;
      RECT 24.35 104.33 29.35 104.49 ;
      RECT 24.35 104.49 25.325 104.515 ;
      RECT 28.375 104.815 29.35 104.84 ;
      RECT 24.35 104.84 29.35 105 ;
      RECT 28.375 105 29.35 105.025 ;
      RECT 24.35 105.325 25.325 105.35 ;
      RECT 24.35 105.35 29.35 105.51 ;
      RECT 24.35 105.51 25.325 105.535 ;
      RECT 28.375 105.835 29.35 105.86 ;
      RECT 24.35 105.86 29.35 106.02 ;
      RECT 28.375 106.02 29.35 106.045 ;
      RECT 24.35 106.345 25.325 106.37 ;
      RECT 24.35 106.37 29.35 106.53 ;
      RECT 24.35 106.53 25.325 106.555 ;
      RECT 28.375 106.855 29.35 106.88 ;
      RECT 24.35 106.88 29.35 107.04 ;
      RECT 28.375 107.04 29.35 107.065 ;
      RECT 24.35 107.365 25.325 107.39 ;
      RECT 24.35 107.39 29.35 107.55 ;
      RECT 24.35 107.55 25.325 107.575 ;
      RECT 28.375 107.875 29.35 107.9 ;
      RECT 24.35 107.9 29.35 108.06 ;
      RECT 28.375 108.06 29.35 108.085 ;
      RECT 24.35 108.385 25.325 108.41 ;
      RECT 24.35 108.41 29.35 108.57 ;
      RECT 24.35 108.57 25.325 108.595 ;
      RECT 28.375 108.895 29.35 108.92 ;
      RECT 24.35 108.92 29.35 109.08 ;
      RECT 28.375 109.08 29.35 109.105 ;
      RECT 24.35 109.405 25.325 109.43 ;
      RECT 24.35 109.43 29.35 109.59 ;
      RECT 24.35 109.59 25.325 109.615 ;
      RECT 21.64 103.28 23.14 109.62 ;
      RECT 30.56 103.28 32.06 109.62 ;
      RECT 23.54 102.39 30.16 102.99 ;
      RECT 23.54 102.99 24.14 109.91 ;
      RECT 29.56 102.99 30.16 109.91 ;
      RECT 23.54 109.91 30.16 110.51 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.51 ;
      RECT 52.22 0.6 52.52 4.51 ;
      RECT 0 0.6 0.6 8.7 ;
      RECT 53.1 0.6 53.7 8.7 ;
      RECT 0 8.7 53.7 9.3 ;
      RECT 1.18 9.3 1.48 13.21 ;
      RECT 52.22 9.3 52.52 13.21 ;
      RECT 0 9.3 0.6 17.4 ;
      RECT 53.1 9.3 53.7 17.4 ;
      RECT 0 17.4 53.7 18 ;
      RECT 1.18 18 1.48 21.91 ;
      RECT 52.22 18 52.52 21.91 ;
      RECT 0 18 0.6 26.1 ;
      RECT 53.1 18 53.7 26.1 ;
      RECT 0 26.1 53.7 26.7 ;
      RECT 1.18 26.7 1.48 30.61 ;
      RECT 52.22 26.7 52.52 30.61 ;
      RECT 0 26.7 0.6 34.8 ;
      RECT 53.1 26.7 53.7 34.8 ;
      RECT 0 34.8 53.7 35.4 ;
      RECT 1.18 35.4 1.48 39.31 ;
      RECT 52.22 35.4 52.52 39.31 ;
      RECT 0 35.4 0.6 43.5 ;
      RECT 53.1 35.4 53.7 43.5 ;
      RECT 0 43.5 53.7 44.1 ;
      RECT 1.18 44.1 1.48 48.01 ;
      RECT 52.22 44.1 52.52 48.01 ;
      RECT 0 44.1 0.6 52.2 ;
      RECT 53.1 44.1 53.7 52.2 ;
      RECT 0 52.2 53.7 52.8 ;
      RECT 1.18 52.8 1.48 56.71 ;
      RECT 52.22 52.8 52.52 56.71 ;
      RECT 0 52.8 0.6 60.9 ;
      RECT 53.1 52.8 53.7 60.9 ;
      RECT 0 60.9 53.7 61.5 ;
      RECT 1.18 61.5 1.48 67.56 ;
      RECT 52.22 61.5 52.52 67.56 ;
      RECT 0 61.5 0.6 79 ;
      RECT 53.1 61.5 53.7 79 ;
      RECT 0 79 53.7 79.6 ;
      RECT 1.18 79.6 1.48 85.66 ;
      RECT 52.22 79.6 52.52 85.66 ;
      RECT 0 79.6 0.6 97.1 ;
      RECT 53.1 79.6 53.7 97.1 ;
      RECT 0 97.1 53.7 97.7 ;
      RECT 1.18 97.7 1.48 103.76 ;
      RECT 52.22 97.7 52.52 103.76 ;
      RECT 0 97.7 0.6 118.4 ;
      RECT 53.1 97.7 53.7 118.4 ;
      RECT 0 118.4 53.7 119 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 3.14 26.1 3.74 ;
      RECT 21.64 4.03 25.325 5.27 ;
      RECT 28.375 4.03 32.06 5.27 ;
      RECT 27.6 11.84 28.1 12.44 ;
      RECT 21.64 12.73 25.325 13.97 ;
      RECT 28.375 12.73 32.06 13.97 ;
      RECT 27.6 20.54 28.1 21.14 ;
      RECT 21.64 21.43 25.325 22.67 ;
      RECT 28.375 21.43 32.06 22.67 ;
      RECT 26.1 29.24 26.6 29.84 ;
      RECT 21.64 30.13 25.325 31.37 ;
      RECT 28.375 30.13 32.06 31.37 ;
      RECT 26.1 37.94 26.6 38.54 ;
      RECT 21.64 38.83 25.325 40.07 ;
      RECT 28.375 38.83 32.06 40.07 ;
      RECT 26.1 46.64 26.6 47.24 ;
      RECT 21.64 47.53 25.325 48.77 ;
      RECT 28.375 47.53 32.06 48.77 ;
      RECT 26.1 55.34 26.6 55.94 ;
      RECT 21.64 56.23 25.325 57.47 ;
      RECT 28.375 56.23 32.06 57.47 ;
      RECT 27.1 66.19 27.6 66.79 ;
      RECT 21.64 67.08 25.325 73.42 ;
      RECT 28.375 67.08 32.06 73.42 ;
      RECT 26.6 84.29 27.1 84.89 ;
      RECT 21.64 85.18 25.325 91.52 ;
      RECT 28.375 85.18 32.06 91.52 ;
      RECT 26.6 102.39 27.1 102.99 ;
      RECT 21.64 103.28 25.325 109.62 ;
      RECT 28.375 103.28 32.06 109.62 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 3.74 ;
      RECT 21.64 4.03 23.14 5.27 ;
      RECT 30.56 4.03 32.06 5.27 ;
      RECT 21.64 12.73 23.14 13.97 ;
      RECT 30.56 12.73 32.06 13.97 ;
      RECT 27.725 0.7 27.975 21.14 ;
      RECT 21.64 21.43 23.14 22.67 ;
      RECT 30.56 21.43 32.06 22.67 ;
      RECT 21.64 30.13 23.14 31.37 ;
      RECT 30.56 30.13 32.06 31.37 ;
      RECT 21.64 38.83 23.14 40.07 ;
      RECT 30.56 38.83 32.06 40.07 ;
      RECT 21.64 47.53 23.14 48.77 ;
      RECT 30.56 47.53 32.06 48.77 ;
      RECT 26.225 0.15 26.475 55.94 ;
      RECT 21.64 56.23 23.14 57.47 ;
      RECT 30.56 56.23 32.06 57.47 ;
      RECT 27.225 0.15 27.475 66.79 ;
      RECT 21.64 67.08 23.14 73.42 ;
      RECT 30.56 67.08 32.06 73.42 ;
      RECT 21.64 85.18 23.14 91.52 ;
      RECT 30.56 85.18 32.06 91.52 ;
      RECT 26.725 0.15 26.975 102.99 ;
      RECT 21.64 103.28 23.14 109.62 ;
      RECT 30.56 103.28 32.06 109.62 ;
    LAYER Metal4 ;
      RECT 21.64 4.03 23.14 5.27 ;
      RECT 30.56 4.03 32.06 5.27 ;
      RECT 21.64 12.73 23.14 13.97 ;
      RECT 30.56 12.73 32.06 13.97 ;
      RECT 21.64 21.43 23.14 22.67 ;
      RECT 30.56 21.43 32.06 22.67 ;
      RECT 21.64 30.13 23.14 31.37 ;
      RECT 30.56 30.13 32.06 31.37 ;
      RECT 21.64 38.83 23.14 40.07 ;
      RECT 30.56 38.83 32.06 40.07 ;
      RECT 21.64 47.53 23.14 48.77 ;
      RECT 30.56 47.53 32.06 48.77 ;
      RECT 21.64 56.23 23.14 57.47 ;
      RECT 30.56 56.23 32.06 57.47 ;
      RECT 21.64 67.08 23.14 73.42 ;
      RECT 30.56 67.08 32.06 73.42 ;
      RECT 21.64 85.18 23.14 91.52 ;
      RECT 30.56 85.18 32.06 91.52 ;
      RECT 21.64 103.28 23.14 109.62 ;
      RECT 30.56 103.28 32.06 109.62 ;
    LAYER Metal5 ;
      RECT 13.94 0.8 21.64 4.03 ;
      RECT 13.94 4.03 23.14 5.27 ;
      RECT 13.94 5.27 21.64 8.5 ;
      RECT 32.06 0.8 39.76 4.03 ;
      RECT 30.56 4.03 39.76 5.27 ;
      RECT 32.06 5.27 39.76 8.5 ;
      RECT 13.94 9.5 21.64 12.73 ;
      RECT 13.94 12.73 23.14 13.97 ;
      RECT 13.94 13.97 21.64 17.2 ;
      RECT 32.06 9.5 39.76 12.73 ;
      RECT 30.56 12.73 39.76 13.97 ;
      RECT 32.06 13.97 39.76 17.2 ;
      RECT 13.94 18.2 21.64 21.43 ;
      RECT 13.94 21.43 23.14 22.67 ;
      RECT 13.94 22.67 21.64 25.9 ;
      RECT 32.06 18.2 39.76 21.43 ;
      RECT 30.56 21.43 39.76 22.67 ;
      RECT 32.06 22.67 39.76 25.9 ;
      RECT 13.94 26.9 21.64 30.13 ;
      RECT 13.94 30.13 23.14 31.37 ;
      RECT 13.94 31.37 21.64 34.6 ;
      RECT 32.06 26.9 39.76 30.13 ;
      RECT 30.56 30.13 39.76 31.37 ;
      RECT 32.06 31.37 39.76 34.6 ;
      RECT 13.94 35.6 21.64 38.83 ;
      RECT 13.94 38.83 23.14 40.07 ;
      RECT 13.94 40.07 21.64 43.3 ;
      RECT 32.06 35.6 39.76 38.83 ;
      RECT 30.56 38.83 39.76 40.07 ;
      RECT 32.06 40.07 39.76 43.3 ;
      RECT 13.94 44.3 21.64 47.53 ;
      RECT 13.94 47.53 23.14 48.77 ;
      RECT 13.94 48.77 21.64 52 ;
      RECT 32.06 44.3 39.76 47.53 ;
      RECT 30.56 47.53 39.76 48.77 ;
      RECT 32.06 48.77 39.76 52 ;
      RECT 13.94 53 21.64 56.23 ;
      RECT 13.94 56.23 23.14 57.47 ;
      RECT 13.94 57.47 21.64 60.7 ;
      RECT 32.06 53 39.76 56.23 ;
      RECT 30.56 56.23 39.76 57.47 ;
      RECT 32.06 57.47 39.76 60.7 ;
      RECT 4.54 61.7 21.64 67.08 ;
      RECT 4.54 67.08 23.14 73.42 ;
      RECT 4.54 73.42 21.64 78.8 ;
      RECT 32.06 61.7 49.16 67.08 ;
      RECT 30.56 67.08 49.16 73.42 ;
      RECT 32.06 73.42 49.16 78.8 ;
      RECT 4.54 79.8 21.64 85.18 ;
      RECT 4.54 85.18 23.14 91.52 ;
      RECT 4.54 91.52 21.64 96.9 ;
      RECT 32.06 79.8 49.16 85.18 ;
      RECT 30.56 85.18 49.16 91.52 ;
      RECT 32.06 91.52 49.16 96.9 ;
      RECT 4.54 97.9 21.64 103.28 ;
      RECT 4.54 103.28 23.14 109.62 ;
      RECT 4.54 109.62 21.64 115 ;
      RECT 32.06 97.9 49.16 103.28 ;
      RECT 30.56 103.28 49.16 109.62 ;
      RECT 32.06 109.62 49.16 115 ;
      RECT 14.51 115.8 21.07 118 ;
      RECT 32.63 115.8 39.19 118 ;
    LAYER TopMetal1 ;
      RECT 14.51 1.37 21.07 62.69 ;
      RECT 5.53 62.69 21.07 77.81 ;
      RECT 14.51 77.81 21.07 80.79 ;
      RECT 5.53 80.79 21.07 95.91 ;
      RECT 14.51 95.91 21.07 98.89 ;
      RECT 5.53 98.89 21.07 114.01 ;
      RECT 14.51 114.01 21.07 118 ;
      RECT 32.63 1.37 39.19 62.69 ;
      RECT 32.63 62.69 48.17 77.81 ;
      RECT 32.63 77.81 39.19 80.79 ;
      RECT 32.63 80.79 48.17 95.91 ;
      RECT 32.63 95.91 39.19 98.89 ;
      RECT 32.63 98.89 48.17 114.01 ;
      RECT 32.63 114.01 39.19 118 ;
  END
END cap_bank

END LIBRARY
