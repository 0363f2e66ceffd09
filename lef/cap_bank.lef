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
  SIZE 53.7 BY 127.7 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.91 124.5 21.07 127.7 ;
      LAYER Metal4 ;
        RECT 13.91 124.5 21.07 127.7 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 124.5 39.79 127.7 ;
      LAYER Metal4 ;
        RECT 32.63 124.5 39.79 127.7 ;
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
      RECT 28.375 4.335 29.35 4.36 ;
      RECT 24.35 4.36 29.35 4.52 ;
      RECT 28.375 4.52 29.35 4.545 ;
      RECT 24.35 4.845 25.325 4.87 ;
      RECT 24.35 4.87 29.35 5.03 ;
      RECT 24.35 5.03 25.325 5.055 ;
      RECT 28.375 5.355 29.35 5.38 ;
      RECT 24.35 5.38 29.35 5.54 ;
      RECT 28.375 5.54 29.35 5.565 ;
      RECT 21.64 4.33 23.14 5.57 ;
      RECT 30.56 4.33 32.06 5.57 ;
      RECT 23.54 3.44 30.16 4.04 ;
      RECT 23.54 4.04 24.14 5.86 ;
      RECT 29.56 4.04 30.16 5.86 ;
      RECT 23.54 5.86 30.16 6.46 ;
      RECT 28.375 13.635 29.35 13.66 ;
      RECT 24.35 13.66 29.35 13.82 ;
      RECT 28.375 13.82 29.35 13.845 ;
      RECT 24.35 14.145 25.325 14.17 ;
      RECT 24.35 14.17 29.35 14.33 ;
      RECT 24.35 14.33 25.325 14.355 ;
      RECT 28.375 14.655 29.35 14.68 ;
      RECT 24.35 14.68 29.35 14.84 ;
      RECT 28.375 14.84 29.35 14.865 ;
      RECT 21.64 13.63 23.14 14.87 ;
      RECT 30.56 13.63 32.06 14.87 ;
      RECT 23.54 12.74 30.16 13.34 ;
      RECT 23.54 13.34 24.14 15.16 ;
      RECT 29.56 13.34 30.16 15.16 ;
      RECT 23.54 15.16 30.16 15.76 ;
      RECT 24.35 22.935 25.325 22.96 ;
      RECT 24.35 22.96 29.35 23.12 ;
      RECT 24.35 23.12 25.325 23.145 ;
      RECT 28.375 23.445 29.35 23.47 ;
      RECT 24.35 23.47 29.35 23.63 ;
      RECT 28.375 23.63 29.35 23.655 ;
      RECT 24.35 23.955 25.325 23.98 ;
      RECT 24.35 23.98 29.35 24.14 ;
      RECT 24.35 24.14 25.325 24.165 ;
      RECT 21.64 22.93 23.14 24.17 ;
      RECT 30.56 22.93 32.06 24.17 ;
      RECT 23.54 22.04 30.16 22.64 ;
      RECT 23.54 22.64 24.14 24.46 ;
      RECT 29.56 22.64 30.16 24.46 ;
      RECT 23.54 24.46 30.16 25.06 ;
      RECT 28.375 32.235 29.35 32.26 ;
      RECT 24.35 32.26 29.35 32.42 ;
      RECT 28.375 32.42 29.35 32.445 ;
      RECT 24.35 32.745 25.325 32.77 ;
      RECT 24.35 32.77 29.35 32.93 ;
      RECT 24.35 32.93 25.325 32.955 ;
      RECT 28.375 33.255 29.35 33.28 ;
      RECT 24.35 33.28 29.35 33.44 ;
      RECT 28.375 33.44 29.35 33.465 ;
      RECT 21.64 32.23 23.14 33.47 ;
      RECT 30.56 32.23 32.06 33.47 ;
      RECT 23.54 31.34 30.16 31.94 ;
      RECT 23.54 31.94 24.14 33.76 ;
      RECT 29.56 31.94 30.16 33.76 ;
      RECT 23.54 33.76 30.16 34.36 ;
      RECT 24.35 41.535 25.325 41.56 ;
      RECT 24.35 41.56 29.35 41.72 ;
      RECT 24.35 41.72 25.325 41.745 ;
      RECT 28.375 42.045 29.35 42.07 ;
      RECT 24.35 42.07 29.35 42.23 ;
      RECT 28.375 42.23 29.35 42.255 ;
      RECT 24.35 42.555 25.325 42.58 ;
      RECT 24.35 42.58 29.35 42.74 ;
      RECT 24.35 42.74 25.325 42.765 ;
      RECT 21.64 41.53 23.14 42.77 ;
      RECT 30.56 41.53 32.06 42.77 ;
      RECT 23.54 40.64 30.16 41.24 ;
      RECT 23.54 41.24 24.14 43.06 ;
      RECT 29.56 41.24 30.16 43.06 ;
      RECT 23.54 43.06 30.16 43.66 ;
      RECT 28.375 50.835 29.35 50.86 ;
      RECT 24.35 50.86 29.35 51.02 ;
      RECT 28.375 51.02 29.35 51.045 ;
      RECT 24.35 51.345 25.325 51.37 ;
      RECT 24.35 51.37 29.35 51.53 ;
      RECT 24.35 51.53 25.325 51.555 ;
      RECT 28.375 51.855 29.35 51.88 ;
      RECT 24.35 51.88 29.35 52.04 ;
      RECT 28.375 52.04 29.35 52.065 ;
      RECT 21.64 50.83 23.14 52.07 ;
      RECT 30.56 50.83 32.06 52.07 ;
      RECT 23.54 49.94 30.16 50.54 ;
      RECT 23.54 50.54 24.14 52.36 ;
      RECT 29.56 50.54 30.16 52.36 ;
      RECT 23.54 52.36 30.16 52.96 ;
      RECT 24.35 60.135 25.325 60.16 ;
      RECT 24.35 60.16 29.35 60.32 ;
      RECT 24.35 60.32 25.325 60.345 ;
      RECT 28.375 60.645 29.35 60.67 ;
      RECT 24.35 60.67 29.35 60.83 ;
      RECT 28.375 60.83 29.35 60.855 ;
      RECT 24.35 61.155 25.325 61.18 ;
      RECT 24.35 61.18 29.35 61.34 ;
      RECT 24.35 61.34 25.325 61.365 ;
      RECT 21.64 60.13 23.14 61.37 ;
      RECT 30.56 60.13 32.06 61.37 ;
      RECT 23.54 59.24 30.16 59.84 ;
      RECT 23.54 59.84 24.14 61.66 ;
      RECT 29.56 59.84 30.16 61.66 ;
      RECT 23.54 61.66 30.16 62.26 ;
      RECT 28.375 72.035 29.35 72.06 ;
      RECT 24.35 72.06 29.35 72.22 ;
      RECT 28.375 72.22 29.35 72.245 ;
      RECT 24.35 72.545 25.325 72.57 ;
      RECT 24.35 72.57 29.35 72.73 ;
      RECT 24.35 72.73 25.325 72.755 ;
      RECT 28.375 73.055 29.35 73.08 ;
      RECT 24.35 73.08 29.35 73.24 ;
      RECT 28.375 73.24 29.35 73.265 ;
      RECT 24.35 73.565 25.325 73.59 ;
      RECT 24.35 73.59 29.35 73.75 ;
      RECT 24.35 73.75 25.325 73.775 ;
      RECT 28.375 74.075 29.35 74.1 ;
      RECT 24.35 74.1 29.35 74.26 ;
      RECT 28.375 74.26 29.35 74.285 ;
      RECT 24.35 74.585 25.325 74.61 ;
      RECT 24.35 74.61 29.35 74.77 ;
      RECT 24.35 74.77 25.325 74.795 ;
      RECT 28.375 75.095 29.35 75.12 ;
      RECT 24.35 75.12 29.35 75.28 ;
      RECT 28.375 75.28 29.35 75.305 ;
      RECT 24.35 75.605 25.325 75.63 ;
      RECT 24.35 75.63 29.35 75.79 ;
      RECT 24.35 75.79 25.325 75.815 ;
      RECT 28.375 76.115 29.35 76.14 ;
      RECT 24.35 76.14 29.35 76.3 ;
      RECT 28.375 76.3 29.35 76.325 ;
      RECT 24.35 76.625 25.325 76.65 ;
      RECT 24.35 76.65 29.35 76.81 ;
      RECT 24.35 76.81 25.325 76.835 ;
      RECT 28.375 77.135 29.35 77.16 ;
      RECT 24.35 77.16 29.35 77.32 ;
      RECT 28.375 77.32 29.35 77.345 ;
      RECT 24.35 77.645 25.325 77.67 ;
      RECT 24.35 77.67 29.35 77.83 ;
      RECT 24.35 77.83 25.325 77.855 ;
      RECT 28.375 78.155 29.35 78.18 ;
      RECT 24.35 78.18 29.35 78.34 ;
      RECT 28.375 78.34 29.35 78.365 ;
      RECT 21.64 72.03 23.14 78.37 ;
      RECT 30.56 72.03 32.06 78.37 ;
      RECT 23.54 71.14 30.16 71.74 ;
      RECT 23.54 71.74 24.14 78.66 ;
      RECT 29.56 71.74 30.16 78.66 ;
      RECT 23.54 78.66 30.16 79.26 ;
      RECT 28.375 91.635 29.35 91.66 ;
      RECT 24.35 91.66 29.35 91.82 ;
      RECT 28.375 91.82 29.35 91.845 ;
      RECT 24.35 92.145 25.325 92.17 ;
      RECT 24.35 92.17 29.35 92.33 ;
      RECT 24.35 92.33 25.325 92.355 ;
      RECT 28.375 92.655 29.35 92.68 ;
      RECT 24.35 92.68 29.35 92.84 ;
      RECT 28.375 92.84 29.35 92.865 ;
      RECT 24.35 93.165 25.325 93.19 ;
      RECT 24.35 93.19 29.35 93.35 ;
      RECT 24.35 93.35 25.325 93.375 ;
      RECT 28.375 93.675 29.35 93.7 ;
      RECT 24.35 93.7 29.35 93.86 ;
      RECT 28.375 93.86 29.35 93.885 ;
      RECT 24.35 94.185 25.325 94.21 ;
      RECT 24.35 94.21 29.35 94.37 ;
      RECT 24.35 94.37 25.325 94.395 ;
      RECT 28.375 94.695 29.35 94.72 ;
      RECT 24.35 94.72 29.35 94.88 ;
      RECT 28.375 94.88 29.35 94.905 ;
      RECT 24.35 95.205 25.325 95.23 ;
      RECT 24.35 95.23 29.35 95.39 ;
      RECT 24.35 95.39 25.325 95.415 ;
      RECT 28.375 95.715 29.35 95.74 ;
      RECT 24.35 95.74 29.35 95.9 ;
      RECT 28.375 95.9 29.35 95.925 ;
      RECT 24.35 96.225 25.325 96.25 ;
      RECT 24.35 96.25 29.35 96.41 ;
      RECT 24.35 96.41 25.325 96.435 ;
      RECT 28.375 96.735 29.35 96.76 ;
      RECT 24.35 96.76 29.35 96.92 ;
      RECT 28.375 96.92 29.35 96.945 ;
      RECT 24.35 97.245 25.325 97.27 ;
      RECT 24.35 97.27 29.35 97.43 ;
      RECT 24.35 97.43 25.325 97.455 ;
      RECT 28.375 97.755 29.35 97.78 ;
      RECT 24.35 97.78 29.35 97.94 ;
      RECT 28.375 97.94 29.35 97.965 ;
      RECT 21.64 91.63 23.14 97.97 ;
      RECT 30.56 91.63 32.06 97.97 ;
      RECT 23.54 90.74 30.16 91.34 ;
      RECT 23.54 91.34 24.14 98.26 ;
      RECT 29.56 91.34 30.16 98.26 ;
      RECT 23.54 98.26 30.16 98.86 ;
      RECT 24.35 111.235 25.325 111.26 ;
      RECT 24.35 111.26 29.35 111.42 ;
      RECT 24.35 111.42 25.325 111.445 ;
      RECT 28.375 111.745 29.35 111.77 ;
      RECT 24.35 111.77 29.35 111.93 ;
      RECT 28.375 111.93 29.35 111.955 ;
      RECT 24.35 112.255 25.325 112.28 ;
      RECT 24.35 112.28 29.35 112.44 ;
      RECT 24.35 112.44 25.325 112.465 ;
      RECT 28.375 112.765 29.35 112.79 ;
      RECT 24.35 112.79 29.35 112.95 ;
      RECT 28.375 112.95 29.35 112.975 ;
      RECT 24.35 113.275 25.325 113.3 ;
      RECT 24.35 113.3 29.35 113.46 ;
      RECT 24.35 113.46 25.325 113.485 ;
      RECT 28.375 113.785 29.35 113.81 ;
      RECT 24.35 113.81 29.35 113.97 ;
      RECT 28.375 113.97 29.35 113.995 ;
      RECT 24.35 114.295 25.325 114.32 ;
      RECT 24.35 114.32 29.35 114.48 ;
      RECT 24.35 114.48 25.325 114.505 ;
      RECT 28.375 114.805 29.35 114.83 ;
      RECT 24.35 114.83 29.35 114.99 ;
      RECT 28.375 114.99 29.35 115.015 ;
      RECT 24.35 115.315 25.325 115.34 ;
      RECT 24.35 115.34 29.35 115.5 ;
      RECT 24.35 115.5 25.325 115.525 ;
      RECT 28.375 115.825 29.35 115.85 ;
      RECT 24.35 115.85 29.35 116.01 ;
      RECT 28.375 116.01 29.35 116.035 ;
      RECT 24.35 116.335 25.325 116.36 ;
      RECT 24.35 116.36 29.35 116.52 ;
      RECT 24.35 116.52 25.325 116.545 ;
      RECT 28.375 116.845 29.35 116.87 ;
      RECT 24.35 116.87 29.35 117.03 ;
      RECT 28.375 117.03 29.35 117.055 ;
      RECT 24.35 117.355 25.325 117.38 ;
      RECT 24.35 117.38 29.35 117.54 ;
      RECT 24.35 117.54 25.325 117.565 ;
      RECT 21.64 111.23 23.14 117.57 ;
      RECT 30.56 111.23 32.06 117.57 ;
      RECT 23.54 110.34 30.16 110.94 ;
      RECT 23.54 110.94 24.14 117.86 ;
      RECT 29.56 110.94 30.16 117.86 ;
      RECT 23.54 117.86 30.16 118.46 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.81 ;
      RECT 52.22 0.6 52.52 4.81 ;
      RECT 0 0.6 0.6 9.3 ;
      RECT 53.1 0.6 53.7 9.3 ;
      RECT 0 9.3 53.7 9.9 ;
      RECT 1.18 9.9 1.48 14.11 ;
      RECT 52.22 9.9 52.52 14.11 ;
      RECT 0 9.9 0.6 18.6 ;
      RECT 53.1 9.9 53.7 18.6 ;
      RECT 0 18.6 53.7 19.2 ;
      RECT 1.18 19.2 1.48 23.41 ;
      RECT 52.22 19.2 52.52 23.41 ;
      RECT 0 19.2 0.6 27.9 ;
      RECT 53.1 19.2 53.7 27.9 ;
      RECT 0 27.9 53.7 28.5 ;
      RECT 1.18 28.5 1.48 32.71 ;
      RECT 52.22 28.5 52.52 32.71 ;
      RECT 0 28.5 0.6 37.2 ;
      RECT 53.1 28.5 53.7 37.2 ;
      RECT 0 37.2 53.7 37.8 ;
      RECT 1.18 37.8 1.48 42.01 ;
      RECT 52.22 37.8 52.52 42.01 ;
      RECT 0 37.8 0.6 46.5 ;
      RECT 53.1 37.8 53.7 46.5 ;
      RECT 0 46.5 53.7 47.1 ;
      RECT 1.18 47.1 1.48 51.31 ;
      RECT 52.22 47.1 52.52 51.31 ;
      RECT 0 47.1 0.6 55.8 ;
      RECT 53.1 47.1 53.7 55.8 ;
      RECT 0 55.8 53.7 56.4 ;
      RECT 1.18 56.4 1.48 60.61 ;
      RECT 52.22 56.4 52.52 60.61 ;
      RECT 0 56.4 0.6 65.1 ;
      RECT 53.1 56.4 53.7 65.1 ;
      RECT 0 65.1 53.7 65.7 ;
      RECT 1.18 65.7 1.48 72.51 ;
      RECT 52.22 65.7 52.52 72.51 ;
      RECT 0 65.7 0.6 84.7 ;
      RECT 53.1 65.7 53.7 84.7 ;
      RECT 0 84.7 53.7 85.3 ;
      RECT 1.18 85.3 1.48 92.11 ;
      RECT 52.22 85.3 52.52 92.11 ;
      RECT 0 85.3 0.6 104.3 ;
      RECT 53.1 85.3 53.7 104.3 ;
      RECT 0 104.3 53.7 104.9 ;
      RECT 1.18 104.9 1.48 111.71 ;
      RECT 52.22 104.9 52.52 111.71 ;
      RECT 0 104.9 0.6 127.1 ;
      RECT 53.1 104.9 53.7 127.1 ;
      RECT 0 127.1 53.7 127.7 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 3.44 26.1 4.04 ;
      RECT 21.64 4.33 25.325 5.57 ;
      RECT 28.375 4.33 32.06 5.57 ;
      RECT 27.6 12.74 28.1 13.34 ;
      RECT 21.64 13.63 25.325 14.87 ;
      RECT 28.375 13.63 32.06 14.87 ;
      RECT 27.6 22.04 28.1 22.64 ;
      RECT 21.64 22.93 25.325 24.17 ;
      RECT 28.375 22.93 32.06 24.17 ;
      RECT 26.1 31.34 26.6 31.94 ;
      RECT 21.64 32.23 25.325 33.47 ;
      RECT 28.375 32.23 32.06 33.47 ;
      RECT 26.1 40.64 26.6 41.24 ;
      RECT 21.64 41.53 25.325 42.77 ;
      RECT 28.375 41.53 32.06 42.77 ;
      RECT 26.1 49.94 26.6 50.54 ;
      RECT 21.64 50.83 25.325 52.07 ;
      RECT 28.375 50.83 32.06 52.07 ;
      RECT 26.1 59.24 26.6 59.84 ;
      RECT 21.64 60.13 25.325 61.37 ;
      RECT 28.375 60.13 32.06 61.37 ;
      RECT 27.1 71.14 27.6 71.74 ;
      RECT 21.64 72.03 25.325 78.37 ;
      RECT 28.375 72.03 32.06 78.37 ;
      RECT 26.6 90.74 27.1 91.34 ;
      RECT 21.64 91.63 25.325 97.97 ;
      RECT 28.375 91.63 32.06 97.97 ;
      RECT 26.6 110.34 27.1 110.94 ;
      RECT 21.64 111.23 25.325 117.57 ;
      RECT 28.375 111.23 32.06 117.57 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 4.04 ;
      RECT 21.64 4.33 23.14 5.57 ;
      RECT 30.56 4.33 32.06 5.57 ;
      RECT 21.64 13.63 23.14 14.87 ;
      RECT 30.56 13.63 32.06 14.87 ;
      RECT 27.725 0.7 27.975 22.64 ;
      RECT 21.64 22.93 23.14 24.17 ;
      RECT 30.56 22.93 32.06 24.17 ;
      RECT 21.64 32.23 23.14 33.47 ;
      RECT 30.56 32.23 32.06 33.47 ;
      RECT 21.64 41.53 23.14 42.77 ;
      RECT 30.56 41.53 32.06 42.77 ;
      RECT 21.64 50.83 23.14 52.07 ;
      RECT 30.56 50.83 32.06 52.07 ;
      RECT 26.225 0.15 26.475 59.84 ;
      RECT 21.64 60.13 23.14 61.37 ;
      RECT 30.56 60.13 32.06 61.37 ;
      RECT 27.225 0.15 27.475 71.74 ;
      RECT 21.64 72.03 23.14 78.37 ;
      RECT 30.56 72.03 32.06 78.37 ;
      RECT 21.64 91.63 23.14 97.97 ;
      RECT 30.56 91.63 32.06 97.97 ;
      RECT 26.725 0.15 26.975 110.94 ;
      RECT 21.64 111.23 23.14 117.57 ;
      RECT 30.56 111.23 32.06 117.57 ;
    LAYER Metal4 ;
      RECT 21.64 4.33 23.14 5.57 ;
      RECT 30.56 4.33 32.06 5.57 ;
      RECT 21.64 13.63 23.14 14.87 ;
      RECT 30.56 13.63 32.06 14.87 ;
      RECT 21.64 22.93 23.14 24.17 ;
      RECT 30.56 22.93 32.06 24.17 ;
      RECT 21.64 32.23 23.14 33.47 ;
      RECT 30.56 32.23 32.06 33.47 ;
      RECT 21.64 41.53 23.14 42.77 ;
      RECT 30.56 41.53 32.06 42.77 ;
      RECT 21.64 50.83 23.14 52.07 ;
      RECT 30.56 50.83 32.06 52.07 ;
      RECT 21.64 60.13 23.14 61.37 ;
      RECT 30.56 60.13 32.06 61.37 ;
      RECT 21.64 72.03 23.14 78.37 ;
      RECT 30.56 72.03 32.06 78.37 ;
      RECT 21.64 91.63 23.14 97.97 ;
      RECT 30.56 91.63 32.06 97.97 ;
      RECT 21.64 111.23 23.14 117.57 ;
      RECT 30.56 111.23 32.06 117.57 ;
    LAYER Metal5 ;
      RECT 13.34 0.8 21.64 4.33 ;
      RECT 13.34 4.33 23.14 5.57 ;
      RECT 13.34 5.57 21.64 9.1 ;
      RECT 32.06 0.8 40.36 4.33 ;
      RECT 30.56 4.33 40.36 5.57 ;
      RECT 32.06 5.57 40.36 9.1 ;
      RECT 13.34 10.1 21.64 13.63 ;
      RECT 13.34 13.63 23.14 14.87 ;
      RECT 13.34 14.87 21.64 18.4 ;
      RECT 32.06 10.1 40.36 13.63 ;
      RECT 30.56 13.63 40.36 14.87 ;
      RECT 32.06 14.87 40.36 18.4 ;
      RECT 13.34 19.4 21.64 22.93 ;
      RECT 13.34 22.93 23.14 24.17 ;
      RECT 13.34 24.17 21.64 27.7 ;
      RECT 32.06 19.4 40.36 22.93 ;
      RECT 30.56 22.93 40.36 24.17 ;
      RECT 32.06 24.17 40.36 27.7 ;
      RECT 13.34 28.7 21.64 32.23 ;
      RECT 13.34 32.23 23.14 33.47 ;
      RECT 13.34 33.47 21.64 37 ;
      RECT 32.06 28.7 40.36 32.23 ;
      RECT 30.56 32.23 40.36 33.47 ;
      RECT 32.06 33.47 40.36 37 ;
      RECT 13.34 38 21.64 41.53 ;
      RECT 13.34 41.53 23.14 42.77 ;
      RECT 13.34 42.77 21.64 46.3 ;
      RECT 32.06 38 40.36 41.53 ;
      RECT 30.56 41.53 40.36 42.77 ;
      RECT 32.06 42.77 40.36 46.3 ;
      RECT 13.34 47.3 21.64 50.83 ;
      RECT 13.34 50.83 23.14 52.07 ;
      RECT 13.34 52.07 21.64 55.6 ;
      RECT 32.06 47.3 40.36 50.83 ;
      RECT 30.56 50.83 40.36 52.07 ;
      RECT 32.06 52.07 40.36 55.6 ;
      RECT 13.34 56.6 21.64 60.13 ;
      RECT 13.34 60.13 23.14 61.37 ;
      RECT 13.34 61.37 21.64 64.9 ;
      RECT 32.06 56.6 40.36 60.13 ;
      RECT 30.56 60.13 40.36 61.37 ;
      RECT 32.06 61.37 40.36 64.9 ;
      RECT 3.04 65.9 21.64 72.03 ;
      RECT 3.04 72.03 23.14 78.37 ;
      RECT 3.04 78.37 21.64 84.5 ;
      RECT 32.06 65.9 50.66 72.03 ;
      RECT 30.56 72.03 50.66 78.37 ;
      RECT 32.06 78.37 50.66 84.5 ;
      RECT 3.04 85.5 21.64 91.63 ;
      RECT 3.04 91.63 23.14 97.97 ;
      RECT 3.04 97.97 21.64 104.1 ;
      RECT 32.06 85.5 50.66 91.63 ;
      RECT 30.56 91.63 50.66 97.97 ;
      RECT 32.06 97.97 50.66 104.1 ;
      RECT 3.04 105.1 21.64 111.23 ;
      RECT 3.04 111.23 23.14 117.57 ;
      RECT 3.04 117.57 21.64 123.7 ;
      RECT 32.06 105.1 50.66 111.23 ;
      RECT 30.56 111.23 50.66 117.57 ;
      RECT 32.06 117.57 50.66 123.7 ;
      RECT 13.91 124.5 21.07 126.7 ;
      RECT 32.63 124.5 39.79 126.7 ;
    LAYER TopMetal1 ;
      RECT 13.91 1.37 21.07 67.01 ;
      RECT 4.15 67.01 21.07 83.39 ;
      RECT 13.91 83.39 21.07 86.61 ;
      RECT 4.15 86.61 21.07 102.99 ;
      RECT 13.91 102.99 21.07 106.21 ;
      RECT 4.15 106.21 21.07 122.59 ;
      RECT 13.91 122.59 21.07 126.7 ;
      RECT 32.63 1.37 39.79 67.01 ;
      RECT 32.63 67.01 49.55 83.39 ;
      RECT 32.63 83.39 39.79 86.61 ;
      RECT 32.63 86.61 49.55 102.99 ;
      RECT 32.63 102.99 39.79 106.21 ;
      RECT 32.63 106.21 49.55 122.59 ;
      RECT 32.63 122.59 39.79 126.7 ;
  END
END cap_bank

END LIBRARY
