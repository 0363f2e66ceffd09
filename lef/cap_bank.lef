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
  SIZE 55.02 BY 144.8 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.37 141.6 21.73 144.8 ;
      LAYER Metal4 ;
        RECT 13.37 141.6 21.73 144.8 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.29 141.6 41.65 144.8 ;
      LAYER Metal4 ;
        RECT 33.29 141.6 41.65 144.8 ;
    END
  END SN
  PIN B0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.36 0 25.66 1.05 ;
    END
  END B0
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.36 0 29.66 1.05 ;
    END
  END B1
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.36 0 26.66 0.5 ;
    END
  END B2
  PIN K0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.36 0 28.66 0.5 ;
    END
  END K0
  PIN K1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.36 0 27.66 0.5 ;
    END
  END K1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 26.51 0 28.51 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 29.035 4.935 30.01 4.96 ;
      RECT 25.01 4.96 30.01 5.12 ;
      RECT 29.035 5.12 30.01 5.145 ;
      RECT 25.01 5.445 25.985 5.47 ;
      RECT 25.01 5.47 30.01 5.63 ;
      RECT 25.01 5.63 25.985 5.655 ;
      RECT 29.035 5.955 30.01 5.98 ;
      RECT 25.01 5.98 30.01 6.14 ;
      RECT 29.035 6.14 30.01 6.165 ;
      RECT 22.3 4.93 23.8 6.17 ;
      RECT 31.22 4.93 32.72 6.17 ;
      RECT 24.2 4.04 30.82 4.64 ;
      RECT 24.2 4.64 24.8 6.46 ;
      RECT 30.22 4.64 30.82 6.46 ;
      RECT 24.2 6.46 30.82 7.06 ;
      RECT 29.035 15.435 30.01 15.46 ;
      RECT 25.01 15.46 30.01 15.62 ;
      RECT 29.035 15.62 30.01 15.645 ;
      RECT 25.01 15.945 25.985 15.97 ;
      RECT 25.01 15.97 30.01 16.13 ;
      RECT 25.01 16.13 25.985 16.155 ;
      RECT 29.035 16.455 30.01 16.48 ;
      RECT 25.01 16.48 30.01 16.64 ;
      RECT 29.035 16.64 30.01 16.665 ;
      RECT 22.3 15.43 23.8 16.67 ;
      RECT 31.22 15.43 32.72 16.67 ;
      RECT 24.2 14.54 30.82 15.14 ;
      RECT 24.2 15.14 24.8 16.96 ;
      RECT 30.22 15.14 30.82 16.96 ;
      RECT 24.2 16.96 30.82 17.56 ;
      RECT 25.01 25.935 25.985 25.96 ;
      RECT 25.01 25.96 30.01 26.12 ;
      RECT 25.01 26.12 25.985 26.145 ;
      RECT 29.035 26.445 30.01 26.47 ;
      RECT 25.01 26.47 30.01 26.63 ;
      RECT 29.035 26.63 30.01 26.655 ;
      RECT 25.01 26.955 25.985 26.98 ;
      RECT 25.01 26.98 30.01 27.14 ;
      RECT 25.01 27.14 25.985 27.165 ;
      RECT 22.3 25.93 23.8 27.17 ;
      RECT 31.22 25.93 32.72 27.17 ;
      RECT 24.2 25.04 30.82 25.64 ;
      RECT 24.2 25.64 24.8 27.46 ;
      RECT 30.22 25.64 30.82 27.46 ;
      RECT 24.2 27.46 30.82 28.06 ;
      RECT 29.035 36.435 30.01 36.46 ;
      RECT 25.01 36.46 30.01 36.62 ;
      RECT 29.035 36.62 30.01 36.645 ;
      RECT 25.01 36.945 25.985 36.97 ;
      RECT 25.01 36.97 30.01 37.13 ;
      RECT 25.01 37.13 25.985 37.155 ;
      RECT 29.035 37.455 30.01 37.48 ;
      RECT 25.01 37.48 30.01 37.64 ;
      RECT 29.035 37.64 30.01 37.665 ;
      RECT 22.3 36.43 23.8 37.67 ;
      RECT 31.22 36.43 32.72 37.67 ;
      RECT 24.2 35.54 30.82 36.14 ;
      RECT 24.2 36.14 24.8 37.96 ;
      RECT 30.22 36.14 30.82 37.96 ;
      RECT 24.2 37.96 30.82 38.56 ;
      RECT 25.01 46.935 25.985 46.96 ;
      RECT 25.01 46.96 30.01 47.12 ;
      RECT 25.01 47.12 25.985 47.145 ;
      RECT 29.035 47.445 30.01 47.47 ;
      RECT 25.01 47.47 30.01 47.63 ;
      RECT 29.035 47.63 30.01 47.655 ;
      RECT 25.01 47.955 25.985 47.98 ;
      RECT 25.01 47.98 30.01 48.14 ;
      RECT 25.01 48.14 25.985 48.165 ;
      RECT 22.3 46.93 23.8 48.17 ;
      RECT 31.22 46.93 32.72 48.17 ;
      RECT 24.2 46.04 30.82 46.64 ;
      RECT 24.2 46.64 24.8 48.46 ;
      RECT 30.22 46.64 30.82 48.46 ;
      RECT 24.2 48.46 30.82 49.06 ;
      RECT 29.035 57.435 30.01 57.46 ;
      RECT 25.01 57.46 30.01 57.62 ;
      RECT 29.035 57.62 30.01 57.645 ;
      RECT 25.01 57.945 25.985 57.97 ;
      RECT 25.01 57.97 30.01 58.13 ;
      RECT 25.01 58.13 25.985 58.155 ;
      RECT 29.035 58.455 30.01 58.48 ;
      RECT 25.01 58.48 30.01 58.64 ;
      RECT 29.035 58.64 30.01 58.665 ;
      RECT 22.3 57.43 23.8 58.67 ;
      RECT 31.22 57.43 32.72 58.67 ;
      RECT 24.2 56.54 30.82 57.14 ;
      RECT 24.2 57.14 24.8 58.96 ;
      RECT 30.22 57.14 30.82 58.96 ;
      RECT 24.2 58.96 30.82 59.56 ;
      RECT 25.01 67.935 25.985 67.96 ;
      RECT 25.01 67.96 30.01 68.12 ;
      RECT 25.01 68.12 25.985 68.145 ;
      RECT 29.035 68.445 30.01 68.47 ;
      RECT 25.01 68.47 30.01 68.63 ;
      RECT 29.035 68.63 30.01 68.655 ;
      RECT 25.01 68.955 25.985 68.98 ;
      RECT 25.01 68.98 30.01 69.14 ;
      RECT 25.01 69.14 25.985 69.165 ;
      RECT 22.3 67.93 23.8 69.17 ;
      RECT 31.22 67.93 32.72 69.17 ;
      RECT 24.2 67.04 30.82 67.64 ;
      RECT 24.2 67.64 24.8 69.46 ;
      RECT 30.22 67.64 30.82 69.46 ;
      RECT 24.2 69.46 30.82 70.06 ;
      RECT 29.035 81.885 30.01 81.91 ;
      RECT 25.01 81.91 30.01 82.07 ;
      RECT 29.035 82.07 30.01 82.095 ;
      RECT 25.01 82.395 25.985 82.42 ;
      RECT 25.01 82.42 30.01 82.58 ;
      RECT 25.01 82.58 25.985 82.605 ;
      RECT 29.035 82.905 30.01 82.93 ;
      RECT 25.01 82.93 30.01 83.09 ;
      RECT 29.035 83.09 30.01 83.115 ;
      RECT 25.01 83.415 25.985 83.44 ;
      RECT 25.01 83.44 30.01 83.6 ;
      RECT 25.01 83.6 25.985 83.625 ;
      RECT 29.035 83.925 30.01 83.95 ;
      RECT 25.01 83.95 30.01 84.11 ;
      RECT 29.035 84.11 30.01 84.135 ;
      RECT 25.01 84.435 25.985 84.46 ;
      RECT 25.01 84.46 30.01 84.62 ;
      RECT 25.01 84.62 25.985 84.645 ;
      RECT 29.035 84.945 30.01 84.97 ;
      RECT 25.01 84.97 30.01 85.13 ;
      RECT 29.035 85.13 30.01 85.155 ;
      RECT 25.01 85.455 25.985 85.48 ;
      RECT 25.01 85.48 30.01 85.64 ;
      RECT 25.01 85.64 25.985 85.665 ;
      RECT 29.035 85.965 30.01 85.99 ;
      RECT 25.01 85.99 30.01 86.15 ;
      RECT 29.035 86.15 30.01 86.175 ;
      RECT 25.01 86.475 25.985 86.5 ;
      RECT 25.01 86.5 30.01 86.66 ;
      RECT 25.01 86.66 25.985 86.685 ;
      RECT 29.035 86.985 30.01 87.01 ;
      RECT 25.01 87.01 30.01 87.17 ;
      RECT 29.035 87.17 30.01 87.195 ;
      RECT 25.01 87.495 25.985 87.52 ;
      RECT 25.01 87.52 30.01 87.68 ;
      RECT 25.01 87.68 25.985 87.705 ;
      RECT 29.035 88.005 30.01 88.03 ;
      RECT 25.01 88.03 30.01 88.19 ;
      RECT 29.035 88.19 30.01 88.215 ;
      RECT 22.3 81.88 23.8 88.22 ;
      RECT 31.22 81.88 32.72 88.22 ;
      RECT 24.2 80.99 30.82 81.59 ;
      RECT 24.2 81.59 24.8 88.51 ;
      RECT 30.22 81.59 30.82 88.51 ;
      RECT 24.2 88.51 30.82 89.11 ;
      RECT 29.035 104.385 30.01 104.41 ;
      RECT 25.01 104.41 30.01 104.57 ;
      RECT 29.035 104.57 30.01 104.595 ;
      RECT 25.01 104.895 25.985 104.92 ;
      RECT 25.01 104.92 30.01 105.08 ;
      RECT 25.01 105.08 25.985 105.105 ;
      RECT 29.035 105.405 30.01 105.43 ;
      RECT 25.01 105.43 30.01 105.59 ;
      RECT 29.035 105.59 30.01 105.615 ;
      RECT 25.01 105.915 25.985 105.94 ;
      RECT 25.01 105.94 30.01 106.1 ;
      RECT 25.01 106.1 25.985 106.125 ;
      RECT 29.035 106.425 30.01 106.45 ;
      RECT 25.01 106.45 30.01 106.61 ;
      RECT 29.035 106.61 30.01 106.635 ;
      RECT 25.01 106.935 25.985 106.96 ;
      RECT 25.01 106.96 30.01 107.12 ;
      RECT 25.01 107.12 25.985 107.145 ;
      RECT 29.035 107.445 30.01 107.47 ;
      RECT 25.01 107.47 30.01 107.63 ;
      RECT 29.035 107.63 30.01 107.655 ;
      RECT 25.01 107.955 25.985 107.98 ;
      RECT 25.01 107.98 30.01 108.14 ;
      RECT 25.01 108.14 25.985 108.165 ;
      RECT 29.035 108.465 30.01 108.49 ;
      RECT 25.01 108.49 30.01 108.65 ;
      RECT 29.035 108.65 30.01 108.675 ;
      RECT 25.01 108.975 25.985 109 ;
      RECT 25.01 109 30.01 109.16 ;
      RECT 25.01 109.16 25.985 109.185 ;
      RECT 29.035 109.485 30.01 109.51 ;
      RECT 25.01 109.51 30.01 109.67 ;
      RECT 29.035 109.67 30.01 109.695 ;
      RECT 25.01 109.995 25.985 110.02 ;
      RECT 25.01 110.02 30.01 110.18 ;
      RECT 25.01 110.18 25.985 110.205 ;
      RECT 29.035 110.505 30.01 110.53 ;
      RECT 25.01 110.53 30.01 110.69 ;
      RECT 29.035 110.69 30.01 110.715 ;
      RECT 22.3 104.38 23.8 110.72 ;
      RECT 31.22 104.38 32.72 110.72 ;
      RECT 24.2 103.49 30.82 104.09 ;
      RECT 24.2 104.09 24.8 111.01 ;
      RECT 30.22 104.09 30.82 111.01 ;
      RECT 24.2 111.01 30.82 111.61 ;
      RECT 25.01 126.885 25.985 126.91 ;
      RECT 25.01 126.91 30.01 127.07 ;
      RECT 25.01 127.07 25.985 127.095 ;
      RECT 29.035 127.395 30.01 127.42 ;
      RECT 25.01 127.42 30.01 127.58 ;
      RECT 29.035 127.58 30.01 127.605 ;
      RECT 25.01 127.905 25.985 127.93 ;
      RECT 25.01 127.93 30.01 128.09 ;
      RECT 25.01 128.09 25.985 128.115 ;
      RECT 29.035 128.415 30.01 128.44 ;
      RECT 25.01 128.44 30.01 128.6 ;
      RECT 29.035 128.6 30.01 128.625 ;
      RECT 25.01 128.925 25.985 128.95 ;
      RECT 25.01 128.95 30.01 129.11 ;
      RECT 25.01 129.11 25.985 129.135 ;
      RECT 29.035 129.435 30.01 129.46 ;
      RECT 25.01 129.46 30.01 129.62 ;
      RECT 29.035 129.62 30.01 129.645 ;
      RECT 25.01 129.945 25.985 129.97 ;
      RECT 25.01 129.97 30.01 130.13 ;
      RECT 25.01 130.13 25.985 130.155 ;
      RECT 29.035 130.455 30.01 130.48 ;
      RECT 25.01 130.48 30.01 130.64 ;
      RECT 29.035 130.64 30.01 130.665 ;
      RECT 25.01 130.965 25.985 130.99 ;
      RECT 25.01 130.99 30.01 131.15 ;
      RECT 25.01 131.15 25.985 131.175 ;
      RECT 29.035 131.475 30.01 131.5 ;
      RECT 25.01 131.5 30.01 131.66 ;
      RECT 29.035 131.66 30.01 131.685 ;
      RECT 25.01 131.985 25.985 132.01 ;
      RECT 25.01 132.01 30.01 132.17 ;
      RECT 25.01 132.17 25.985 132.195 ;
      RECT 29.035 132.495 30.01 132.52 ;
      RECT 25.01 132.52 30.01 132.68 ;
      RECT 29.035 132.68 30.01 132.705 ;
      RECT 25.01 133.005 25.985 133.03 ;
      RECT 25.01 133.03 30.01 133.19 ;
      RECT 25.01 133.19 25.985 133.215 ;
      RECT 22.3 126.88 23.8 133.22 ;
      RECT 31.22 126.88 32.72 133.22 ;
      RECT 24.2 125.99 30.82 126.59 ;
      RECT 24.2 126.59 24.8 133.51 ;
      RECT 30.22 126.59 30.82 133.51 ;
      RECT 24.2 133.51 30.82 134.11 ;
      RECT 0 0 26.51 0.6 ;
      RECT 28.51 0 55.02 0.6 ;
      RECT 1.84 0.6 2.14 5.41 ;
      RECT 52.88 0.6 53.18 5.41 ;
      RECT 0 0.6 0.6 10.5 ;
      RECT 54.42 0.6 55.02 10.5 ;
      RECT 0 10.5 55.02 11.1 ;
      RECT 1.84 11.1 2.14 15.91 ;
      RECT 52.88 11.1 53.18 15.91 ;
      RECT 0 11.1 0.6 21 ;
      RECT 54.42 11.1 55.02 21 ;
      RECT 0 21 55.02 21.6 ;
      RECT 1.84 21.6 2.14 26.41 ;
      RECT 52.88 21.6 53.18 26.41 ;
      RECT 0 21.6 0.6 31.5 ;
      RECT 54.42 21.6 55.02 31.5 ;
      RECT 0 31.5 55.02 32.1 ;
      RECT 1.84 32.1 2.14 36.91 ;
      RECT 52.88 32.1 53.18 36.91 ;
      RECT 0 32.1 0.6 42 ;
      RECT 54.42 32.1 55.02 42 ;
      RECT 0 42 55.02 42.6 ;
      RECT 1.84 42.6 2.14 47.41 ;
      RECT 52.88 42.6 53.18 47.41 ;
      RECT 0 42.6 0.6 52.5 ;
      RECT 54.42 42.6 55.02 52.5 ;
      RECT 0 52.5 55.02 53.1 ;
      RECT 1.84 53.1 2.14 57.91 ;
      RECT 52.88 53.1 53.18 57.91 ;
      RECT 0 53.1 0.6 63 ;
      RECT 54.42 53.1 55.02 63 ;
      RECT 0 63 55.02 63.6 ;
      RECT 1.84 63.6 2.14 68.41 ;
      RECT 52.88 63.6 53.18 68.41 ;
      RECT 0 63.6 0.6 73.5 ;
      RECT 54.42 63.6 55.02 73.5 ;
      RECT 0 73.5 55.02 74.1 ;
      RECT 1.84 74.1 2.14 82.36 ;
      RECT 52.88 74.1 53.18 82.36 ;
      RECT 0 74.1 0.6 96 ;
      RECT 54.42 74.1 55.02 96 ;
      RECT 0 96 55.02 96.6 ;
      RECT 1.84 96.6 2.14 104.86 ;
      RECT 52.88 96.6 53.18 104.86 ;
      RECT 0 96.6 0.6 118.5 ;
      RECT 54.42 96.6 55.02 118.5 ;
      RECT 0 118.5 55.02 119.1 ;
      RECT 1.84 119.1 2.14 127.36 ;
      RECT 52.88 119.1 53.18 127.36 ;
      RECT 0 119.1 0.6 144.2 ;
      RECT 54.42 119.1 55.02 144.2 ;
      RECT 0 144.2 55.02 144.8 ;
    LAYER Metal2 ;
      RECT 26.66 0.2 27.145 0.5 ;
      RECT 27.875 0.2 28.36 0.5 ;
      RECT 25.66 0.75 26.645 1.05 ;
      RECT 28.375 0.75 29.36 1.05 ;
      RECT 26.26 4.04 26.76 4.64 ;
      RECT 22.3 4.93 25.985 6.17 ;
      RECT 29.035 4.93 32.72 6.17 ;
      RECT 28.26 14.54 28.76 15.14 ;
      RECT 22.3 15.43 25.985 16.67 ;
      RECT 29.035 15.43 32.72 16.67 ;
      RECT 28.26 25.04 28.76 25.64 ;
      RECT 22.3 25.93 25.985 27.17 ;
      RECT 29.035 25.93 32.72 27.17 ;
      RECT 26.76 35.54 27.26 36.14 ;
      RECT 22.3 36.43 25.985 37.67 ;
      RECT 29.035 36.43 32.72 37.67 ;
      RECT 26.76 46.04 27.26 46.64 ;
      RECT 22.3 46.93 25.985 48.17 ;
      RECT 29.035 46.93 32.72 48.17 ;
      RECT 26.76 56.54 27.26 57.14 ;
      RECT 22.3 57.43 25.985 58.67 ;
      RECT 29.035 57.43 32.72 58.67 ;
      RECT 26.76 67.04 27.26 67.64 ;
      RECT 22.3 67.93 25.985 69.17 ;
      RECT 29.035 67.93 32.72 69.17 ;
      RECT 27.76 80.99 28.26 81.59 ;
      RECT 22.3 81.88 25.985 88.22 ;
      RECT 29.035 81.88 32.72 88.22 ;
      RECT 27.26 103.49 27.76 104.09 ;
      RECT 22.3 104.38 25.985 110.72 ;
      RECT 29.035 104.38 32.72 110.72 ;
      RECT 27.26 125.99 27.76 126.59 ;
      RECT 22.3 126.88 25.985 133.22 ;
      RECT 29.035 126.88 32.72 133.22 ;
    LAYER Metal3 ;
      RECT 26.385 0.7 26.635 4.64 ;
      RECT 22.3 4.93 23.8 6.17 ;
      RECT 31.22 4.93 32.72 6.17 ;
      RECT 22.3 15.43 23.8 16.67 ;
      RECT 31.22 15.43 32.72 16.67 ;
      RECT 28.385 0.7 28.635 25.64 ;
      RECT 22.3 25.93 23.8 27.17 ;
      RECT 31.22 25.93 32.72 27.17 ;
      RECT 22.3 36.43 23.8 37.67 ;
      RECT 31.22 36.43 32.72 37.67 ;
      RECT 22.3 46.93 23.8 48.17 ;
      RECT 31.22 46.93 32.72 48.17 ;
      RECT 22.3 57.43 23.8 58.67 ;
      RECT 31.22 57.43 32.72 58.67 ;
      RECT 26.885 0.15 27.135 67.64 ;
      RECT 22.3 67.93 23.8 69.17 ;
      RECT 31.22 67.93 32.72 69.17 ;
      RECT 27.885 0.15 28.135 81.59 ;
      RECT 22.3 81.88 23.8 88.22 ;
      RECT 31.22 81.88 32.72 88.22 ;
      RECT 22.3 104.38 23.8 110.72 ;
      RECT 31.22 104.38 32.72 110.72 ;
      RECT 27.385 0.15 27.635 126.59 ;
      RECT 22.3 126.88 23.8 133.22 ;
      RECT 31.22 126.88 32.72 133.22 ;
    LAYER Metal4 ;
      RECT 22.3 4.93 23.8 6.17 ;
      RECT 31.22 4.93 32.72 6.17 ;
      RECT 22.3 15.43 23.8 16.67 ;
      RECT 31.22 15.43 32.72 16.67 ;
      RECT 22.3 25.93 23.8 27.17 ;
      RECT 31.22 25.93 32.72 27.17 ;
      RECT 22.3 36.43 23.8 37.67 ;
      RECT 31.22 36.43 32.72 37.67 ;
      RECT 22.3 46.93 23.8 48.17 ;
      RECT 31.22 46.93 32.72 48.17 ;
      RECT 22.3 57.43 23.8 58.67 ;
      RECT 31.22 57.43 32.72 58.67 ;
      RECT 22.3 67.93 23.8 69.17 ;
      RECT 31.22 67.93 32.72 69.17 ;
      RECT 22.3 81.88 23.8 88.22 ;
      RECT 31.22 81.88 32.72 88.22 ;
      RECT 22.3 104.38 23.8 110.72 ;
      RECT 31.22 104.38 32.72 110.72 ;
      RECT 22.3 126.88 23.8 133.22 ;
      RECT 31.22 126.88 32.72 133.22 ;
    LAYER Metal5 ;
      RECT 12.8 0.8 22.3 4.93 ;
      RECT 12.8 4.93 23.8 6.17 ;
      RECT 12.8 6.17 22.3 10.3 ;
      RECT 32.72 0.8 42.22 4.93 ;
      RECT 31.22 4.93 42.22 6.17 ;
      RECT 32.72 6.17 42.22 10.3 ;
      RECT 12.8 11.3 22.3 15.43 ;
      RECT 12.8 15.43 23.8 16.67 ;
      RECT 12.8 16.67 22.3 20.8 ;
      RECT 32.72 11.3 42.22 15.43 ;
      RECT 31.22 15.43 42.22 16.67 ;
      RECT 32.72 16.67 42.22 20.8 ;
      RECT 12.8 21.8 22.3 25.93 ;
      RECT 12.8 25.93 23.8 27.17 ;
      RECT 12.8 27.17 22.3 31.3 ;
      RECT 32.72 21.8 42.22 25.93 ;
      RECT 31.22 25.93 42.22 27.17 ;
      RECT 32.72 27.17 42.22 31.3 ;
      RECT 12.8 32.3 22.3 36.43 ;
      RECT 12.8 36.43 23.8 37.67 ;
      RECT 12.8 37.67 22.3 41.8 ;
      RECT 32.72 32.3 42.22 36.43 ;
      RECT 31.22 36.43 42.22 37.67 ;
      RECT 32.72 37.67 42.22 41.8 ;
      RECT 12.8 42.8 22.3 46.93 ;
      RECT 12.8 46.93 23.8 48.17 ;
      RECT 12.8 48.17 22.3 52.3 ;
      RECT 32.72 42.8 42.22 46.93 ;
      RECT 31.22 46.93 42.22 48.17 ;
      RECT 32.72 48.17 42.22 52.3 ;
      RECT 12.8 53.3 22.3 57.43 ;
      RECT 12.8 57.43 23.8 58.67 ;
      RECT 12.8 58.67 22.3 62.8 ;
      RECT 32.72 53.3 42.22 57.43 ;
      RECT 31.22 57.43 42.22 58.67 ;
      RECT 32.72 58.67 42.22 62.8 ;
      RECT 12.8 63.8 22.3 67.93 ;
      RECT 12.8 67.93 23.8 69.17 ;
      RECT 12.8 69.17 22.3 73.3 ;
      RECT 32.72 63.8 42.22 67.93 ;
      RECT 31.22 67.93 42.22 69.17 ;
      RECT 32.72 69.17 42.22 73.3 ;
      RECT 0.8 74.3 22.3 81.88 ;
      RECT 0.8 81.88 23.8 88.22 ;
      RECT 0.8 88.22 22.3 95.8 ;
      RECT 32.72 74.3 54.22 81.88 ;
      RECT 31.22 81.88 54.22 88.22 ;
      RECT 32.72 88.22 54.22 95.8 ;
      RECT 0.8 96.8 22.3 104.38 ;
      RECT 0.8 104.38 23.8 110.72 ;
      RECT 0.8 110.72 22.3 118.3 ;
      RECT 32.72 96.8 54.22 104.38 ;
      RECT 31.22 104.38 54.22 110.72 ;
      RECT 32.72 110.72 54.22 118.3 ;
      RECT 0.8 119.3 22.3 126.88 ;
      RECT 0.8 126.88 23.8 133.22 ;
      RECT 0.8 133.22 22.3 140.8 ;
      RECT 32.72 119.3 54.22 126.88 ;
      RECT 31.22 126.88 54.22 133.22 ;
      RECT 32.72 133.22 54.22 140.8 ;
      RECT 13.37 141.6 21.73 143.8 ;
      RECT 33.29 141.6 41.65 143.8 ;
    LAYER TopMetal1 ;
      RECT 13.37 1.37 21.73 74.97 ;
      RECT 1.47 74.97 21.73 95.13 ;
      RECT 13.37 95.13 21.73 97.47 ;
      RECT 1.47 97.47 21.73 117.63 ;
      RECT 13.37 117.63 21.73 119.97 ;
      RECT 1.47 119.97 21.73 140.13 ;
      RECT 13.37 140.13 21.73 143.8 ;
      RECT 33.29 1.37 41.65 74.97 ;
      RECT 33.29 74.97 53.55 95.13 ;
      RECT 33.29 95.13 41.65 97.47 ;
      RECT 33.29 97.47 53.55 117.63 ;
      RECT 33.29 117.63 41.65 119.97 ;
      RECT 33.29 119.97 53.55 140.13 ;
      RECT 33.29 140.13 41.65 143.8 ;
  END
END cap_bank

END LIBRARY
