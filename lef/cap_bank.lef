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
  SIZE 60.82 BY 162.6 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.97 159.4 24.63 162.6 ;
      LAYER Metal4 ;
        RECT 14.97 159.4 24.63 162.6 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.19 159.4 45.85 162.6 ;
      LAYER Metal4 ;
        RECT 36.19 159.4 45.85 162.6 ;
    END
  END SN
  PIN B0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.26 0 28.56 1.05 ;
    END
  END B0
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.26 0 32.56 1.05 ;
    END
  END B1
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.26 0 29.56 0.5 ;
    END
  END B2
  PIN K0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.26 0 31.56 0.5 ;
    END
  END K0
  PIN K1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.26 0 30.56 0.5 ;
    END
  END K1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 29.41 0 31.41 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 31.935 5.585 32.91 5.61 ;
      RECT 27.91 5.61 32.91 5.77 ;
      RECT 31.935 5.77 32.91 5.795 ;
      RECT 27.91 6.095 28.885 6.12 ;
      RECT 27.91 6.12 32.91 6.28 ;
      RECT 27.91 6.28 28.885 6.305 ;
      RECT 31.935 6.605 32.91 6.63 ;
      RECT 27.91 6.63 32.91 6.79 ;
      RECT 31.935 6.79 32.91 6.815 ;
      RECT 25.2 5.58 26.7 6.82 ;
      RECT 34.12 5.58 35.62 6.82 ;
      RECT 27.1 4.69 33.72 5.29 ;
      RECT 27.1 5.29 27.7 7.11 ;
      RECT 33.12 5.29 33.72 7.11 ;
      RECT 27.1 7.11 33.72 7.71 ;
      RECT 31.935 17.385 32.91 17.41 ;
      RECT 27.91 17.41 32.91 17.57 ;
      RECT 31.935 17.57 32.91 17.595 ;
      RECT 27.91 17.895 28.885 17.92 ;
      RECT 27.91 17.92 32.91 18.08 ;
      RECT 27.91 18.08 28.885 18.105 ;
      RECT 31.935 18.405 32.91 18.43 ;
      RECT 27.91 18.43 32.91 18.59 ;
      RECT 31.935 18.59 32.91 18.615 ;
      RECT 25.2 17.38 26.7 18.62 ;
      RECT 34.12 17.38 35.62 18.62 ;
      RECT 27.1 16.49 33.72 17.09 ;
      RECT 27.1 17.09 27.7 18.91 ;
      RECT 33.12 17.09 33.72 18.91 ;
      RECT 27.1 18.91 33.72 19.51 ;
      RECT 27.91 29.185 28.885 29.21 ;
      RECT 27.91 29.21 32.91 29.37 ;
      RECT 27.91 29.37 28.885 29.395 ;
      RECT 31.935 29.695 32.91 29.72 ;
      RECT 27.91 29.72 32.91 29.88 ;
      RECT 31.935 29.88 32.91 29.905 ;
      RECT 27.91 30.205 28.885 30.23 ;
      RECT 27.91 30.23 32.91 30.39 ;
      RECT 27.91 30.39 28.885 30.415 ;
      RECT 25.2 29.18 26.7 30.42 ;
      RECT 34.12 29.18 35.62 30.42 ;
      RECT 27.1 28.29 33.72 28.89 ;
      RECT 27.1 28.89 27.7 30.71 ;
      RECT 33.12 28.89 33.72 30.71 ;
      RECT 27.1 30.71 33.72 31.31 ;
      RECT 31.935 40.985 32.91 41.01 ;
      RECT 27.91 41.01 32.91 41.17 ;
      RECT 31.935 41.17 32.91 41.195 ;
      RECT 27.91 41.495 28.885 41.52 ;
      RECT 27.91 41.52 32.91 41.68 ;
      RECT 27.91 41.68 28.885 41.705 ;
      RECT 31.935 42.005 32.91 42.03 ;
      RECT 27.91 42.03 32.91 42.19 ;
      RECT 31.935 42.19 32.91 42.215 ;
      RECT 25.2 40.98 26.7 42.22 ;
      RECT 34.12 40.98 35.62 42.22 ;
      RECT 27.1 40.09 33.72 40.69 ;
      RECT 27.1 40.69 27.7 42.51 ;
      RECT 33.12 40.69 33.72 42.51 ;
      RECT 27.1 42.51 33.72 43.11 ;
      RECT 27.91 52.785 28.885 52.81 ;
      RECT 27.91 52.81 32.91 52.97 ;
      RECT 27.91 52.97 28.885 52.995 ;
      RECT 31.935 53.295 32.91 53.32 ;
      RECT 27.91 53.32 32.91 53.48 ;
      RECT 31.935 53.48 32.91 53.505 ;
      RECT 27.91 53.805 28.885 53.83 ;
      RECT 27.91 53.83 32.91 53.99 ;
      RECT 27.91 53.99 28.885 54.015 ;
      RECT 25.2 52.78 26.7 54.02 ;
      RECT 34.12 52.78 35.62 54.02 ;
      RECT 27.1 51.89 33.72 52.49 ;
      RECT 27.1 52.49 27.7 54.31 ;
      RECT 33.12 52.49 33.72 54.31 ;
      RECT 27.1 54.31 33.72 54.91 ;
      RECT 31.935 64.585 32.91 64.61 ;
      RECT 27.91 64.61 32.91 64.77 ;
      RECT 31.935 64.77 32.91 64.795 ;
      RECT 27.91 65.095 28.885 65.12 ;
      RECT 27.91 65.12 32.91 65.28 ;
      RECT 27.91 65.28 28.885 65.305 ;
      RECT 31.935 65.605 32.91 65.63 ;
      RECT 27.91 65.63 32.91 65.79 ;
      RECT 31.935 65.79 32.91 65.815 ;
      RECT 25.2 64.58 26.7 65.82 ;
      RECT 34.12 64.58 35.62 65.82 ;
      RECT 27.1 63.69 33.72 64.29 ;
      RECT 27.1 64.29 27.7 66.11 ;
      RECT 33.12 64.29 33.72 66.11 ;
      RECT 27.1 66.11 33.72 66.71 ;
      RECT 27.91 76.385 28.885 76.41 ;
      RECT 27.91 76.41 32.91 76.57 ;
      RECT 27.91 76.57 28.885 76.595 ;
      RECT 31.935 76.895 32.91 76.92 ;
      RECT 27.91 76.92 32.91 77.08 ;
      RECT 31.935 77.08 32.91 77.105 ;
      RECT 27.91 77.405 28.885 77.43 ;
      RECT 27.91 77.43 32.91 77.59 ;
      RECT 27.91 77.59 28.885 77.615 ;
      RECT 25.2 76.38 26.7 77.62 ;
      RECT 34.12 76.38 35.62 77.62 ;
      RECT 27.1 75.49 33.72 76.09 ;
      RECT 27.1 76.09 27.7 77.91 ;
      RECT 33.12 76.09 33.72 77.91 ;
      RECT 27.1 77.91 33.72 78.51 ;
      RECT 31.935 92.435 32.91 92.46 ;
      RECT 27.91 92.46 32.91 92.62 ;
      RECT 31.935 92.62 32.91 92.645 ;
      RECT 27.91 92.945 28.885 92.97 ;
      RECT 27.91 92.97 32.91 93.13 ;
      RECT 27.91 93.13 28.885 93.155 ;
      RECT 31.935 93.455 32.91 93.48 ;
      RECT 27.91 93.48 32.91 93.64 ;
      RECT 31.935 93.64 32.91 93.665 ;
      RECT 27.91 93.965 28.885 93.99 ;
      RECT 27.91 93.99 32.91 94.15 ;
      RECT 27.91 94.15 28.885 94.175 ;
      RECT 31.935 94.475 32.91 94.5 ;
      RECT 27.91 94.5 32.91 94.66 ;
      RECT 31.935 94.66 32.91 94.685 ;
      RECT 27.91 94.985 28.885 95.01 ;
      RECT 27.91 95.01 32.91 95.17 ;
      RECT 27.91 95.17 28.885 95.195 ;
      RECT 31.935 95.495 32.91 95.52 ;
      RECT 27.91 95.52 32.91 95.68 ;
      RECT 31.935 95.68 32.91 95.705 ;
      RECT 27.91 96.005 28.885 96.03 ;
      RECT 27.91 96.03 32.91 96.19 ;
      RECT 27.91 96.19 28.885 96.215 ;
      RECT 31.935 96.515 32.91 96.54 ;
      RECT 27.91 96.54 32.91 96.7 ;
      RECT 31.935 96.7 32.91 96.725 ;
      RECT 27.91 97.025 28.885 97.05 ;
      RECT 27.91 97.05 32.91 97.21 ;
      RECT 27.91 97.21 28.885 97.235 ;
      RECT 31.935 97.535 32.91 97.56 ;
      RECT 27.91 97.56 32.91 97.72 ;
      RECT 31.935 97.72 32.91 97.745 ;
      RECT 27.91 98.045 28.885 98.07 ;
      RECT 27.91 98.07 32.91 98.23 ;
      RECT 27.91 98.23 28.885 98.255 ;
      RECT 31.935 98.555 32.91 98.58 ;
      RECT 27.91 98.58 32.91 98.74 ;
      RECT 31.935 98.74 32.91 98.765 ;
      RECT 25.2 92.43 26.7 98.77 ;
      RECT 34.12 92.43 35.62 98.77 ;
      RECT 27.1 91.54 33.72 92.14 ;
      RECT 27.1 92.14 27.7 99.06 ;
      RECT 33.12 92.14 33.72 99.06 ;
      RECT 27.1 99.06 33.72 99.66 ;
      RECT 31.935 117.835 32.91 117.86 ;
      RECT 27.91 117.86 32.91 118.02 ;
      RECT 31.935 118.02 32.91 118.045 ;
      RECT 27.91 118.345 28.885 118.37 ;
      RECT 27.91 118.37 32.91 118.53 ;
      RECT 27.91 118.53 28.885 118.555 ;
      RECT 31.935 118.855 32.91 118.88 ;
      RECT 27.91 118.88 32.91 119.04 ;
      RECT 31.935 119.04 32.91 119.065 ;
      RECT 27.91 119.365 28.885 119.39 ;
      RECT 27.91 119.39 32.91 119.55 ;
      RECT 27.91 119.55 28.885 119.575 ;
      RECT 31.935 119.875 32.91 119.9 ;
      RECT 27.91 119.9 32.91 120.06 ;
      RECT 31.935 120.06 32.91 120.085 ;
      RECT 27.91 120.385 28.885 120.41 ;
      RECT 27.91 120.41 32.91 120.57 ;
      RECT 27.91 120.57 28.885 120.595 ;
      RECT 31.935 120.895 32.91 120.92 ;
      RECT 27.91 120.92 32.91 121.08 ;
      RECT 31.935 121.08 32.91 121.105 ;
      RECT 27.91 121.405 28.885 121.43 ;
      RECT 27.91 121.43 32.91 121.59 ;
      RECT 27.91 121.59 28.885 121.615 ;
      RECT 31.935 121.915 32.91 121.94 ;
      RECT 27.91 121.94 32.91 122.1 ;
      RECT 31.935 122.1 32.91 122.125 ;
      RECT 27.91 122.425 28.885 122.45 ;
      RECT 27.91 122.45 32.91 122.61 ;
      RECT 27.91 122.61 28.885 122.635 ;
      RECT 31.935 122.935 32.91 122.96 ;
      RECT 27.91 122.96 32.91 123.12 ;
      RECT 31.935 123.12 32.91 123.145 ;
      RECT 27.91 123.445 28.885 123.47 ;
      RECT 27.91 123.47 32.91 123.63 ;
      RECT 27.91 123.63 28.885 123.655 ;
      RECT 31.935 123.955 32.91 123.98 ;
      RECT 27.91 123.98 32.91 124.14 ;
      RECT 31.935 124.14 32.91 124.165 ;
      RECT 25.2 117.83 26.7 124.17 ;
      RECT 34.12 117.83 35.62 124.17 ;
      RECT 27.1 116.94 33.72 117.54 ;
      RECT 27.1 117.54 27.7 124.46 ;
      RECT 33.12 117.54 33.72 124.46 ;
      RECT 27.1 124.46 33.72 125.06 ;
      RECT 27.91 143.235 28.885 143.26 ;
      RECT 27.91 143.26 32.91 143.42 ;
      RECT 27.91 143.42 28.885 143.445 ;
      RECT 31.935 143.745 32.91 143.77 ;
      RECT 27.91 143.77 32.91 143.93 ;
      RECT 31.935 143.93 32.91 143.955 ;
      RECT 27.91 144.255 28.885 144.28 ;
      RECT 27.91 144.28 32.91 144.44 ;
      RECT 27.91 144.44 28.885 144.465 ;
      RECT 31.935 144.765 32.91 144.79 ;
      RECT 27.91 144.79 32.91 144.95 ;
      RECT 31.935 144.95 32.91 144.975 ;
      RECT 27.91 145.275 28.885 145.3 ;
      RECT 27.91 145.3 32.91 145.46 ;
      RECT 27.91 145.46 28.885 145.485 ;
      RECT 31.935 145.785 32.91 145.81 ;
      RECT 27.91 145.81 32.91 145.97 ;
      RECT 31.935 145.97 32.91 145.995 ;
      RECT 27.91 146.295 28.885 146.32 ;
      RECT 27.91 146.32 32.91 146.48 ;
      RECT 27.91 146.48 28.885 146.505 ;
      RECT 31.935 146.805 32.91 146.83 ;
      RECT 27.91 146.83 32.91 146.99 ;
      RECT 31.935 146.99 32.91 147.015 ;
      RECT 27.91 147.315 28.885 147.34 ;
      RECT 27.91 147.34 32.91 147.5 ;
      RECT 27.91 147.5 28.885 147.525 ;
      RECT 31.935 147.825 32.91 147.85 ;
      RECT 27.91 147.85 32.91 148.01 ;
      RECT 31.935 148.01 32.91 148.035 ;
      RECT 27.91 148.335 28.885 148.36 ;
      RECT 27.91 148.36 32.91 148.52 ;
      RECT 27.91 148.52 28.885 148.545 ;
      RECT 31.935 148.845 32.91 148.87 ;
      RECT 27.91 148.87 32.91 149.03 ;
      RECT 31.935 149.03 32.91 149.055 ;
      RECT 27.91 149.355 28.885 149.38 ;
      RECT 27.91 149.38 32.91 149.54 ;
      RECT 27.91 149.54 28.885 149.565 ;
      RECT 25.2 143.23 26.7 149.57 ;
      RECT 34.12 143.23 35.62 149.57 ;
      RECT 27.1 142.34 33.72 142.94 ;
      RECT 27.1 142.94 27.7 149.86 ;
      RECT 33.12 142.94 33.72 149.86 ;
      RECT 27.1 149.86 33.72 150.46 ;
      RECT 0 0 29.41 0.6 ;
      RECT 31.41 0 60.82 0.6 ;
      RECT 4.74 0.6 5.04 6.06 ;
      RECT 55.78 0.6 56.08 6.06 ;
      RECT 0 0.6 0.6 11.8 ;
      RECT 60.22 0.6 60.82 11.8 ;
      RECT 0 11.8 60.82 12.4 ;
      RECT 4.74 12.4 5.04 17.86 ;
      RECT 55.78 12.4 56.08 17.86 ;
      RECT 0 12.4 0.6 23.6 ;
      RECT 60.22 12.4 60.82 23.6 ;
      RECT 0 23.6 60.82 24.2 ;
      RECT 4.74 24.2 5.04 29.66 ;
      RECT 55.78 24.2 56.08 29.66 ;
      RECT 0 24.2 0.6 35.4 ;
      RECT 60.22 24.2 60.82 35.4 ;
      RECT 0 35.4 60.82 36 ;
      RECT 4.74 36 5.04 41.46 ;
      RECT 55.78 36 56.08 41.46 ;
      RECT 0 36 0.6 47.2 ;
      RECT 60.22 36 60.82 47.2 ;
      RECT 0 47.2 60.82 47.8 ;
      RECT 4.74 47.8 5.04 53.26 ;
      RECT 55.78 47.8 56.08 53.26 ;
      RECT 0 47.8 0.6 59 ;
      RECT 60.22 47.8 60.82 59 ;
      RECT 0 59 60.82 59.6 ;
      RECT 4.74 59.6 5.04 65.06 ;
      RECT 55.78 59.6 56.08 65.06 ;
      RECT 0 59.6 0.6 70.8 ;
      RECT 60.22 59.6 60.82 70.8 ;
      RECT 0 70.8 60.82 71.4 ;
      RECT 4.74 71.4 5.04 76.86 ;
      RECT 55.78 71.4 56.08 76.86 ;
      RECT 0 71.4 0.6 82.6 ;
      RECT 60.22 71.4 60.82 82.6 ;
      RECT 0 82.6 60.82 83.2 ;
      RECT 4.74 83.2 5.04 92.91 ;
      RECT 55.78 83.2 56.08 92.91 ;
      RECT 0 83.2 0.6 108 ;
      RECT 60.22 83.2 60.82 108 ;
      RECT 0 108 60.82 108.6 ;
      RECT 4.74 108.6 5.04 118.31 ;
      RECT 55.78 108.6 56.08 118.31 ;
      RECT 0 108.6 0.6 133.4 ;
      RECT 60.22 108.6 60.82 133.4 ;
      RECT 0 133.4 60.82 134 ;
      RECT 4.74 134 5.04 143.71 ;
      RECT 55.78 134 56.08 143.71 ;
      RECT 0 134 0.6 162 ;
      RECT 60.22 134 60.82 162 ;
      RECT 0 162 60.82 162.6 ;
    LAYER Metal2 ;
      RECT 29.56 0.2 30.045 0.5 ;
      RECT 30.775 0.2 31.26 0.5 ;
      RECT 28.56 0.75 29.545 1.05 ;
      RECT 31.275 0.75 32.26 1.05 ;
      RECT 29.16 4.69 29.66 5.29 ;
      RECT 25.2 5.58 28.885 6.82 ;
      RECT 31.935 5.58 35.62 6.82 ;
      RECT 31.16 16.49 31.66 17.09 ;
      RECT 25.2 17.38 28.885 18.62 ;
      RECT 31.935 17.38 35.62 18.62 ;
      RECT 31.16 28.29 31.66 28.89 ;
      RECT 25.2 29.18 28.885 30.42 ;
      RECT 31.935 29.18 35.62 30.42 ;
      RECT 29.66 40.09 30.16 40.69 ;
      RECT 25.2 40.98 28.885 42.22 ;
      RECT 31.935 40.98 35.62 42.22 ;
      RECT 29.66 51.89 30.16 52.49 ;
      RECT 25.2 52.78 28.885 54.02 ;
      RECT 31.935 52.78 35.62 54.02 ;
      RECT 29.66 63.69 30.16 64.29 ;
      RECT 25.2 64.58 28.885 65.82 ;
      RECT 31.935 64.58 35.62 65.82 ;
      RECT 29.66 75.49 30.16 76.09 ;
      RECT 25.2 76.38 28.885 77.62 ;
      RECT 31.935 76.38 35.62 77.62 ;
      RECT 30.66 91.54 31.16 92.14 ;
      RECT 25.2 92.43 28.885 98.77 ;
      RECT 31.935 92.43 35.62 98.77 ;
      RECT 30.16 116.94 30.66 117.54 ;
      RECT 25.2 117.83 28.885 124.17 ;
      RECT 31.935 117.83 35.62 124.17 ;
      RECT 30.16 142.34 30.66 142.94 ;
      RECT 25.2 143.23 28.885 149.57 ;
      RECT 31.935 143.23 35.62 149.57 ;
    LAYER Metal3 ;
      RECT 29.285 0.7 29.535 5.29 ;
      RECT 25.2 5.58 26.7 6.82 ;
      RECT 34.12 5.58 35.62 6.82 ;
      RECT 25.2 17.38 26.7 18.62 ;
      RECT 34.12 17.38 35.62 18.62 ;
      RECT 31.285 0.7 31.535 28.89 ;
      RECT 25.2 29.18 26.7 30.42 ;
      RECT 34.12 29.18 35.62 30.42 ;
      RECT 25.2 40.98 26.7 42.22 ;
      RECT 34.12 40.98 35.62 42.22 ;
      RECT 25.2 52.78 26.7 54.02 ;
      RECT 34.12 52.78 35.62 54.02 ;
      RECT 25.2 64.58 26.7 65.82 ;
      RECT 34.12 64.58 35.62 65.82 ;
      RECT 29.785 0.15 30.035 76.09 ;
      RECT 25.2 76.38 26.7 77.62 ;
      RECT 34.12 76.38 35.62 77.62 ;
      RECT 30.785 0.15 31.035 92.14 ;
      RECT 25.2 92.43 26.7 98.77 ;
      RECT 34.12 92.43 35.62 98.77 ;
      RECT 25.2 117.83 26.7 124.17 ;
      RECT 34.12 117.83 35.62 124.17 ;
      RECT 30.285 0.15 30.535 142.94 ;
      RECT 25.2 143.23 26.7 149.57 ;
      RECT 34.12 143.23 35.62 149.57 ;
    LAYER Metal4 ;
      RECT 25.2 5.58 26.7 6.82 ;
      RECT 34.12 5.58 35.62 6.82 ;
      RECT 25.2 17.38 26.7 18.62 ;
      RECT 34.12 17.38 35.62 18.62 ;
      RECT 25.2 29.18 26.7 30.42 ;
      RECT 34.12 29.18 35.62 30.42 ;
      RECT 25.2 40.98 26.7 42.22 ;
      RECT 34.12 40.98 35.62 42.22 ;
      RECT 25.2 52.78 26.7 54.02 ;
      RECT 34.12 52.78 35.62 54.02 ;
      RECT 25.2 64.58 26.7 65.82 ;
      RECT 34.12 64.58 35.62 65.82 ;
      RECT 25.2 76.38 26.7 77.62 ;
      RECT 34.12 76.38 35.62 77.62 ;
      RECT 25.2 92.43 26.7 98.77 ;
      RECT 34.12 92.43 35.62 98.77 ;
      RECT 25.2 117.83 26.7 124.17 ;
      RECT 34.12 117.83 35.62 124.17 ;
      RECT 25.2 143.23 26.7 149.57 ;
      RECT 34.12 143.23 35.62 149.57 ;
    LAYER Metal5 ;
      RECT 14.4 0.8 25.2 5.58 ;
      RECT 14.4 5.58 26.7 6.82 ;
      RECT 14.4 6.82 25.2 11.6 ;
      RECT 35.62 0.8 46.42 5.58 ;
      RECT 34.12 5.58 46.42 6.82 ;
      RECT 35.62 6.82 46.42 11.6 ;
      RECT 14.4 12.6 25.2 17.38 ;
      RECT 14.4 17.38 26.7 18.62 ;
      RECT 14.4 18.62 25.2 23.4 ;
      RECT 35.62 12.6 46.42 17.38 ;
      RECT 34.12 17.38 46.42 18.62 ;
      RECT 35.62 18.62 46.42 23.4 ;
      RECT 14.4 24.4 25.2 29.18 ;
      RECT 14.4 29.18 26.7 30.42 ;
      RECT 14.4 30.42 25.2 35.2 ;
      RECT 35.62 24.4 46.42 29.18 ;
      RECT 34.12 29.18 46.42 30.42 ;
      RECT 35.62 30.42 46.42 35.2 ;
      RECT 14.4 36.2 25.2 40.98 ;
      RECT 14.4 40.98 26.7 42.22 ;
      RECT 14.4 42.22 25.2 47 ;
      RECT 35.62 36.2 46.42 40.98 ;
      RECT 34.12 40.98 46.42 42.22 ;
      RECT 35.62 42.22 46.42 47 ;
      RECT 14.4 48 25.2 52.78 ;
      RECT 14.4 52.78 26.7 54.02 ;
      RECT 14.4 54.02 25.2 58.8 ;
      RECT 35.62 48 46.42 52.78 ;
      RECT 34.12 52.78 46.42 54.02 ;
      RECT 35.62 54.02 46.42 58.8 ;
      RECT 14.4 59.8 25.2 64.58 ;
      RECT 14.4 64.58 26.7 65.82 ;
      RECT 14.4 65.82 25.2 70.6 ;
      RECT 35.62 59.8 46.42 64.58 ;
      RECT 34.12 64.58 46.42 65.82 ;
      RECT 35.62 65.82 46.42 70.6 ;
      RECT 14.4 71.6 25.2 76.38 ;
      RECT 14.4 76.38 26.7 77.62 ;
      RECT 14.4 77.62 25.2 82.4 ;
      RECT 35.62 71.6 46.42 76.38 ;
      RECT 34.12 76.38 46.42 77.62 ;
      RECT 35.62 77.62 46.42 82.4 ;
      RECT 0.8 83.4 25.2 92.43 ;
      RECT 0.8 92.43 26.7 98.77 ;
      RECT 0.8 98.77 25.2 107.8 ;
      RECT 35.62 83.4 60.02 92.43 ;
      RECT 34.12 92.43 60.02 98.77 ;
      RECT 35.62 98.77 60.02 107.8 ;
      RECT 0.8 108.8 25.2 117.83 ;
      RECT 0.8 117.83 26.7 124.17 ;
      RECT 0.8 124.17 25.2 133.2 ;
      RECT 35.62 108.8 60.02 117.83 ;
      RECT 34.12 117.83 60.02 124.17 ;
      RECT 35.62 124.17 60.02 133.2 ;
      RECT 0.8 134.2 25.2 143.23 ;
      RECT 0.8 143.23 26.7 149.57 ;
      RECT 0.8 149.57 25.2 158.6 ;
      RECT 35.62 134.2 60.02 143.23 ;
      RECT 34.12 143.23 60.02 149.57 ;
      RECT 35.62 149.57 60.02 158.6 ;
      RECT 14.97 159.4 24.63 161.6 ;
      RECT 36.19 159.4 45.85 161.6 ;
    LAYER TopMetal1 ;
      RECT 14.97 1.37 24.63 84.26 ;
      RECT 1.66 84.26 24.63 106.94 ;
      RECT 14.97 106.94 24.63 109.66 ;
      RECT 1.66 109.66 24.63 132.34 ;
      RECT 14.97 132.34 24.63 135.06 ;
      RECT 1.66 135.06 24.63 157.74 ;
      RECT 14.97 157.74 24.63 161.6 ;
      RECT 36.19 1.37 45.85 84.26 ;
      RECT 36.19 84.26 59.16 106.94 ;
      RECT 36.19 106.94 45.85 109.66 ;
      RECT 36.19 109.66 59.16 132.34 ;
      RECT 36.19 132.34 45.85 135.06 ;
      RECT 36.19 135.06 59.16 157.74 ;
      RECT 36.19 157.74 45.85 161.6 ;
  END
END cap_bank

END LIBRARY
