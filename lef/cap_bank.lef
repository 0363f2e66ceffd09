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
  SIZE 53.7 BY 130.3 ;
  SYMMETRY X Y ;
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.71 127.1 21.07 130.3 ;
      LAYER Metal4 ;
        RECT 13.71 127.1 21.07 130.3 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.63 127.1 39.99 130.3 ;
      LAYER Metal4 ;
        RECT 32.63 127.1 39.99 130.3 ;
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
      RECT 28.375 4.435 29.35 4.46 ;
      RECT 24.35 4.46 29.35 4.62 ;
      RECT 28.375 4.62 29.35 4.645 ;
      RECT 24.35 4.945 25.325 4.97 ;
      RECT 24.35 4.97 29.35 5.13 ;
      RECT 24.35 5.13 25.325 5.155 ;
      RECT 28.375 5.455 29.35 5.48 ;
      RECT 24.35 5.48 29.35 5.64 ;
      RECT 28.375 5.64 29.35 5.665 ;
      RECT 21.64 4.43 23.14 5.67 ;
      RECT 30.56 4.43 32.06 5.67 ;
      RECT 23.54 3.54 30.16 4.14 ;
      RECT 23.54 4.14 24.14 5.96 ;
      RECT 29.56 4.14 30.16 5.96 ;
      RECT 23.54 5.96 30.16 6.56 ;
      RECT 28.375 13.935 29.35 13.96 ;
      RECT 24.35 13.96 29.35 14.12 ;
      RECT 28.375 14.12 29.35 14.145 ;
      RECT 24.35 14.445 25.325 14.47 ;
      RECT 24.35 14.47 29.35 14.63 ;
      RECT 24.35 14.63 25.325 14.655 ;
      RECT 28.375 14.955 29.35 14.98 ;
      RECT 24.35 14.98 29.35 15.14 ;
      RECT 28.375 15.14 29.35 15.165 ;
      RECT 21.64 13.93 23.14 15.17 ;
      RECT 30.56 13.93 32.06 15.17 ;
      RECT 23.54 13.04 30.16 13.64 ;
      RECT 23.54 13.64 24.14 15.46 ;
      RECT 29.56 13.64 30.16 15.46 ;
      RECT 23.54 15.46 30.16 16.06 ;
      RECT 24.35 23.435 25.325 23.46 ;
      RECT 24.35 23.46 29.35 23.62 ;
      RECT 24.35 23.62 25.325 23.645 ;
      RECT 28.375 23.945 29.35 23.97 ;
      RECT 24.35 23.97 29.35 24.13 ;
      RECT 28.375 24.13 29.35 24.155 ;
      RECT 24.35 24.455 25.325 24.48 ;
      RECT 24.35 24.48 29.35 24.64 ;
      RECT 24.35 24.64 25.325 24.665 ;
      RECT 21.64 23.43 23.14 24.67 ;
      RECT 30.56 23.43 32.06 24.67 ;
      RECT 23.54 22.54 30.16 23.14 ;
      RECT 23.54 23.14 24.14 24.96 ;
      RECT 29.56 23.14 30.16 24.96 ;
      RECT 23.54 24.96 30.16 25.56 ;
      RECT 28.375 32.935 29.35 32.96 ;
      RECT 24.35 32.96 29.35 33.12 ;
      RECT 28.375 33.12 29.35 33.145 ;
      RECT 24.35 33.445 25.325 33.47 ;
      RECT 24.35 33.47 29.35 33.63 ;
      RECT 24.35 33.63 25.325 33.655 ;
      RECT 28.375 33.955 29.35 33.98 ;
      RECT 24.35 33.98 29.35 34.14 ;
      RECT 28.375 34.14 29.35 34.165 ;
      RECT 21.64 32.93 23.14 34.17 ;
      RECT 30.56 32.93 32.06 34.17 ;
      RECT 23.54 32.04 30.16 32.64 ;
      RECT 23.54 32.64 24.14 34.46 ;
      RECT 29.56 32.64 30.16 34.46 ;
      RECT 23.54 34.46 30.16 35.06 ;
      RECT 24.35 42.435 25.325 42.46 ;
      RECT 24.35 42.46 29.35 42.62 ;
      RECT 24.35 42.62 25.325 42.645 ;
      RECT 28.375 42.945 29.35 42.97 ;
      RECT 24.35 42.97 29.35 43.13 ;
      RECT 28.375 43.13 29.35 43.155 ;
      RECT 24.35 43.455 25.325 43.48 ;
      RECT 24.35 43.48 29.35 43.64 ;
      RECT 24.35 43.64 25.325 43.665 ;
      RECT 21.64 42.43 23.14 43.67 ;
      RECT 30.56 42.43 32.06 43.67 ;
      RECT 23.54 41.54 30.16 42.14 ;
      RECT 23.54 42.14 24.14 43.96 ;
      RECT 29.56 42.14 30.16 43.96 ;
      RECT 23.54 43.96 30.16 44.56 ;
      RECT 28.375 51.935 29.35 51.96 ;
      RECT 24.35 51.96 29.35 52.12 ;
      RECT 28.375 52.12 29.35 52.145 ;
      RECT 24.35 52.445 25.325 52.47 ;
      RECT 24.35 52.47 29.35 52.63 ;
      RECT 24.35 52.63 25.325 52.655 ;
      RECT 28.375 52.955 29.35 52.98 ;
      RECT 24.35 52.98 29.35 53.14 ;
      RECT 28.375 53.14 29.35 53.165 ;
      RECT 21.64 51.93 23.14 53.17 ;
      RECT 30.56 51.93 32.06 53.17 ;
      RECT 23.54 51.04 30.16 51.64 ;
      RECT 23.54 51.64 24.14 53.46 ;
      RECT 29.56 51.64 30.16 53.46 ;
      RECT 23.54 53.46 30.16 54.06 ;
      RECT 24.35 61.435 25.325 61.46 ;
      RECT 24.35 61.46 29.35 61.62 ;
      RECT 24.35 61.62 25.325 61.645 ;
      RECT 28.375 61.945 29.35 61.97 ;
      RECT 24.35 61.97 29.35 62.13 ;
      RECT 28.375 62.13 29.35 62.155 ;
      RECT 24.35 62.455 25.325 62.48 ;
      RECT 24.35 62.48 29.35 62.64 ;
      RECT 24.35 62.64 25.325 62.665 ;
      RECT 21.64 61.43 23.14 62.67 ;
      RECT 30.56 61.43 32.06 62.67 ;
      RECT 23.54 60.54 30.16 61.14 ;
      RECT 23.54 61.14 24.14 62.96 ;
      RECT 29.56 61.14 30.16 62.96 ;
      RECT 23.54 62.96 30.16 63.56 ;
      RECT 28.375 73.635 29.35 73.66 ;
      RECT 24.35 73.66 29.35 73.82 ;
      RECT 28.375 73.82 29.35 73.845 ;
      RECT 24.35 74.145 25.325 74.17 ;
      RECT 24.35 74.17 29.35 74.33 ;
      RECT 24.35 74.33 25.325 74.355 ;
      RECT 28.375 74.655 29.35 74.68 ;
      RECT 24.35 74.68 29.35 74.84 ;
      RECT 28.375 74.84 29.35 74.865 ;
      RECT 24.35 75.165 25.325 75.19 ;
      RECT 24.35 75.19 29.35 75.35 ;
      RECT 24.35 75.35 25.325 75.375 ;
      RECT 28.375 75.675 29.35 75.7 ;
      RECT 24.35 75.7 29.35 75.86 ;
      RECT 28.375 75.86 29.35 75.885 ;
      RECT 24.35 76.185 25.325 76.21 ;
      RECT 24.35 76.21 29.35 76.37 ;
      RECT 24.35 76.37 25.325 76.395 ;
      RECT 28.375 76.695 29.35 76.72 ;
      RECT 24.35 76.72 29.35 76.88 ;
      RECT 28.375 76.88 29.35 76.905 ;
      RECT 24.35 77.205 25.325 77.23 ;
      RECT 24.35 77.23 29.35 77.39 ;
      RECT 24.35 77.39 25.325 77.415 ;
      RECT 28.375 77.715 29.35 77.74 ;
      RECT 24.35 77.74 29.35 77.9 ;
      RECT 28.375 77.9 29.35 77.925 ;
      RECT 24.35 78.225 25.325 78.25 ;
      RECT 24.35 78.25 29.35 78.41 ;
      RECT 24.35 78.41 25.325 78.435 ;
      RECT 28.375 78.735 29.35 78.76 ;
      RECT 24.35 78.76 29.35 78.92 ;
      RECT 28.375 78.92 29.35 78.945 ;
      RECT 24.35 79.245 25.325 79.27 ;
      RECT 24.35 79.27 29.35 79.43 ;
      RECT 24.35 79.43 25.325 79.455 ;
      RECT 28.375 79.755 29.35 79.78 ;
      RECT 24.35 79.78 29.35 79.94 ;
      RECT 28.375 79.94 29.35 79.965 ;
      RECT 21.64 73.63 23.14 79.97 ;
      RECT 30.56 73.63 32.06 79.97 ;
      RECT 23.54 72.74 30.16 73.34 ;
      RECT 23.54 73.34 24.14 80.26 ;
      RECT 29.56 73.34 30.16 80.26 ;
      RECT 23.54 80.26 30.16 80.86 ;
      RECT 28.375 93.635 29.35 93.66 ;
      RECT 24.35 93.66 29.35 93.82 ;
      RECT 28.375 93.82 29.35 93.845 ;
      RECT 24.35 94.145 25.325 94.17 ;
      RECT 24.35 94.17 29.35 94.33 ;
      RECT 24.35 94.33 25.325 94.355 ;
      RECT 28.375 94.655 29.35 94.68 ;
      RECT 24.35 94.68 29.35 94.84 ;
      RECT 28.375 94.84 29.35 94.865 ;
      RECT 24.35 95.165 25.325 95.19 ;
      RECT 24.35 95.19 29.35 95.35 ;
      RECT 24.35 95.35 25.325 95.375 ;
      RECT 28.375 95.675 29.35 95.7 ;
      RECT 24.35 95.7 29.35 95.86 ;
      RECT 28.375 95.86 29.35 95.885 ;
      RECT 24.35 96.185 25.325 96.21 ;
      RECT 24.35 96.21 29.35 96.37 ;
      RECT 24.35 96.37 25.325 96.395 ;
      RECT 28.375 96.695 29.35 96.72 ;
      RECT 24.35 96.72 29.35 96.88 ;
      RECT 28.375 96.88 29.35 96.905 ;
      RECT 24.35 97.205 25.325 97.23 ;
      RECT 24.35 97.23 29.35 97.39 ;
      RECT 24.35 97.39 25.325 97.415 ;
      RECT 28.375 97.715 29.35 97.74 ;
      RECT 24.35 97.74 29.35 97.9 ;
      RECT 28.375 97.9 29.35 97.925 ;
      RECT 24.35 98.225 25.325 98.25 ;
      RECT 24.35 98.25 29.35 98.41 ;
      RECT 24.35 98.41 25.325 98.435 ;
      RECT 28.375 98.735 29.35 98.76 ;
      RECT 24.35 98.76 29.35 98.92 ;
      RECT 28.375 98.92 29.35 98.945 ;
      RECT 24.35 99.245 25.325 99.27 ;
      RECT 24.35 99.27 29.35 99.43 ;
      RECT 24.35 99.43 25.325 99.455 ;
      RECT 28.375 99.755 29.35 99.78 ;
      RECT 24.35 99.78 29.35 99.94 ;
      RECT 28.375 99.94 29.35 99.965 ;
      RECT 21.64 93.63 23.14 99.97 ;
      RECT 30.56 93.63 32.06 99.97 ;
      RECT 23.54 92.74 30.16 93.34 ;
      RECT 23.54 93.34 24.14 100.26 ;
      RECT 29.56 93.34 30.16 100.26 ;
      RECT 23.54 100.26 30.16 100.86 ;
      RECT 24.35 113.635 25.325 113.66 ;
      RECT 24.35 113.66 29.35 113.82 ;
      RECT 24.35 113.82 25.325 113.845 ;
      RECT 28.375 114.145 29.35 114.17 ;
      RECT 24.35 114.17 29.35 114.33 ;
      RECT 28.375 114.33 29.35 114.355 ;
      RECT 24.35 114.655 25.325 114.68 ;
      RECT 24.35 114.68 29.35 114.84 ;
      RECT 24.35 114.84 25.325 114.865 ;
      RECT 28.375 115.165 29.35 115.19 ;
      RECT 24.35 115.19 29.35 115.35 ;
      RECT 28.375 115.35 29.35 115.375 ;
      RECT 24.35 115.675 25.325 115.7 ;
      RECT 24.35 115.7 29.35 115.86 ;
      RECT 24.35 115.86 25.325 115.885 ;
      RECT 28.375 116.185 29.35 116.21 ;
      RECT 24.35 116.21 29.35 116.37 ;
      RECT 28.375 116.37 29.35 116.395 ;
      RECT 24.35 116.695 25.325 116.72 ;
      RECT 24.35 116.72 29.35 116.88 ;
      RECT 24.35 116.88 25.325 116.905 ;
      RECT 28.375 117.205 29.35 117.23 ;
      RECT 24.35 117.23 29.35 117.39 ;
      RECT 28.375 117.39 29.35 117.415 ;
      RECT 24.35 117.715 25.325 117.74 ;
      RECT 24.35 117.74 29.35 117.9 ;
      RECT 24.35 117.9 25.325 117.925 ;
      RECT 28.375 118.225 29.35 118.25 ;
      RECT 24.35 118.25 29.35 118.41 ;
      RECT 28.375 118.41 29.35 118.435 ;
      RECT 24.35 118.735 25.325 118.76 ;
      RECT 24.35 118.76 29.35 118.92 ;
      RECT 24.35 118.92 25.325 118.945 ;
      RECT 28.375 119.245 29.35 119.27 ;
      RECT 24.35 119.27 29.35 119.43 ;
      RECT 28.375 119.43 29.35 119.455 ;
      RECT 24.35 119.755 25.325 119.78 ;
      RECT 24.35 119.78 29.35 119.94 ;
      RECT 24.35 119.94 25.325 119.965 ;
      RECT 21.64 113.63 23.14 119.97 ;
      RECT 30.56 113.63 32.06 119.97 ;
      RECT 23.54 112.74 30.16 113.34 ;
      RECT 23.54 113.34 24.14 120.26 ;
      RECT 29.56 113.34 30.16 120.26 ;
      RECT 23.54 120.26 30.16 120.86 ;
      RECT 0 0 25.85 0.6 ;
      RECT 27.85 0 53.7 0.6 ;
      RECT 1.18 0.6 1.48 4.91 ;
      RECT 52.22 0.6 52.52 4.91 ;
      RECT 0 0.6 0.6 9.5 ;
      RECT 53.1 0.6 53.7 9.5 ;
      RECT 0 9.5 53.7 10.1 ;
      RECT 1.18 10.1 1.48 14.41 ;
      RECT 52.22 10.1 52.52 14.41 ;
      RECT 0 10.1 0.6 19 ;
      RECT 53.1 10.1 53.7 19 ;
      RECT 0 19 53.7 19.6 ;
      RECT 1.18 19.6 1.48 23.91 ;
      RECT 52.22 19.6 52.52 23.91 ;
      RECT 0 19.6 0.6 28.5 ;
      RECT 53.1 19.6 53.7 28.5 ;
      RECT 0 28.5 53.7 29.1 ;
      RECT 1.18 29.1 1.48 33.41 ;
      RECT 52.22 29.1 52.52 33.41 ;
      RECT 0 29.1 0.6 38 ;
      RECT 53.1 29.1 53.7 38 ;
      RECT 0 38 53.7 38.6 ;
      RECT 1.18 38.6 1.48 42.91 ;
      RECT 52.22 38.6 52.52 42.91 ;
      RECT 0 38.6 0.6 47.5 ;
      RECT 53.1 38.6 53.7 47.5 ;
      RECT 0 47.5 53.7 48.1 ;
      RECT 1.18 48.1 1.48 52.41 ;
      RECT 52.22 48.1 52.52 52.41 ;
      RECT 0 48.1 0.6 57 ;
      RECT 53.1 48.1 53.7 57 ;
      RECT 0 57 53.7 57.6 ;
      RECT 1.18 57.6 1.48 61.91 ;
      RECT 52.22 57.6 52.52 61.91 ;
      RECT 0 57.6 0.6 66.5 ;
      RECT 53.1 57.6 53.7 66.5 ;
      RECT 0 66.5 53.7 67.1 ;
      RECT 1.18 67.1 1.48 74.11 ;
      RECT 52.22 67.1 52.52 74.11 ;
      RECT 0 67.1 0.6 86.5 ;
      RECT 53.1 67.1 53.7 86.5 ;
      RECT 0 86.5 53.7 87.1 ;
      RECT 1.18 87.1 1.48 94.11 ;
      RECT 52.22 87.1 52.52 94.11 ;
      RECT 0 87.1 0.6 106.5 ;
      RECT 53.1 87.1 53.7 106.5 ;
      RECT 0 106.5 53.7 107.1 ;
      RECT 1.18 107.1 1.48 114.11 ;
      RECT 52.22 107.1 52.52 114.11 ;
      RECT 0 107.1 0.6 129.7 ;
      RECT 53.1 107.1 53.7 129.7 ;
      RECT 0 129.7 53.7 130.3 ;
    LAYER Metal2 ;
      RECT 26 0.2 26.485 0.5 ;
      RECT 27.215 0.2 27.7 0.5 ;
      RECT 25 0.75 25.985 1.05 ;
      RECT 27.715 0.75 28.7 1.05 ;
      RECT 25.6 3.54 26.1 4.14 ;
      RECT 21.64 4.43 25.325 5.67 ;
      RECT 28.375 4.43 32.06 5.67 ;
      RECT 27.6 13.04 28.1 13.64 ;
      RECT 21.64 13.93 25.325 15.17 ;
      RECT 28.375 13.93 32.06 15.17 ;
      RECT 27.6 22.54 28.1 23.14 ;
      RECT 21.64 23.43 25.325 24.67 ;
      RECT 28.375 23.43 32.06 24.67 ;
      RECT 26.1 32.04 26.6 32.64 ;
      RECT 21.64 32.93 25.325 34.17 ;
      RECT 28.375 32.93 32.06 34.17 ;
      RECT 26.1 41.54 26.6 42.14 ;
      RECT 21.64 42.43 25.325 43.67 ;
      RECT 28.375 42.43 32.06 43.67 ;
      RECT 26.1 51.04 26.6 51.64 ;
      RECT 21.64 51.93 25.325 53.17 ;
      RECT 28.375 51.93 32.06 53.17 ;
      RECT 26.1 60.54 26.6 61.14 ;
      RECT 21.64 61.43 25.325 62.67 ;
      RECT 28.375 61.43 32.06 62.67 ;
      RECT 27.1 72.74 27.6 73.34 ;
      RECT 21.64 73.63 25.325 79.97 ;
      RECT 28.375 73.63 32.06 79.97 ;
      RECT 26.6 92.74 27.1 93.34 ;
      RECT 21.64 93.63 25.325 99.97 ;
      RECT 28.375 93.63 32.06 99.97 ;
      RECT 26.6 112.74 27.1 113.34 ;
      RECT 21.64 113.63 25.325 119.97 ;
      RECT 28.375 113.63 32.06 119.97 ;
    LAYER Metal3 ;
      RECT 25.725 0.7 25.975 4.14 ;
      RECT 21.64 4.43 23.14 5.67 ;
      RECT 30.56 4.43 32.06 5.67 ;
      RECT 21.64 13.93 23.14 15.17 ;
      RECT 30.56 13.93 32.06 15.17 ;
      RECT 27.725 0.7 27.975 23.14 ;
      RECT 21.64 23.43 23.14 24.67 ;
      RECT 30.56 23.43 32.06 24.67 ;
      RECT 21.64 32.93 23.14 34.17 ;
      RECT 30.56 32.93 32.06 34.17 ;
      RECT 21.64 42.43 23.14 43.67 ;
      RECT 30.56 42.43 32.06 43.67 ;
      RECT 21.64 51.93 23.14 53.17 ;
      RECT 30.56 51.93 32.06 53.17 ;
      RECT 26.225 0.15 26.475 61.14 ;
      RECT 21.64 61.43 23.14 62.67 ;
      RECT 30.56 61.43 32.06 62.67 ;
      RECT 27.225 0.15 27.475 73.34 ;
      RECT 21.64 73.63 23.14 79.97 ;
      RECT 30.56 73.63 32.06 79.97 ;
      RECT 21.64 93.63 23.14 99.97 ;
      RECT 30.56 93.63 32.06 99.97 ;
      RECT 26.725 0.15 26.975 113.34 ;
      RECT 21.64 113.63 23.14 119.97 ;
      RECT 30.56 113.63 32.06 119.97 ;
    LAYER Metal4 ;
      RECT 21.64 4.43 23.14 5.67 ;
      RECT 30.56 4.43 32.06 5.67 ;
      RECT 21.64 13.93 23.14 15.17 ;
      RECT 30.56 13.93 32.06 15.17 ;
      RECT 21.64 23.43 23.14 24.67 ;
      RECT 30.56 23.43 32.06 24.67 ;
      RECT 21.64 32.93 23.14 34.17 ;
      RECT 30.56 32.93 32.06 34.17 ;
      RECT 21.64 42.43 23.14 43.67 ;
      RECT 30.56 42.43 32.06 43.67 ;
      RECT 21.64 51.93 23.14 53.17 ;
      RECT 30.56 51.93 32.06 53.17 ;
      RECT 21.64 61.43 23.14 62.67 ;
      RECT 30.56 61.43 32.06 62.67 ;
      RECT 21.64 73.63 23.14 79.97 ;
      RECT 30.56 73.63 32.06 79.97 ;
      RECT 21.64 93.63 23.14 99.97 ;
      RECT 30.56 93.63 32.06 99.97 ;
      RECT 21.64 113.63 23.14 119.97 ;
      RECT 30.56 113.63 32.06 119.97 ;
    LAYER Metal5 ;
      RECT 13.14 0.8 21.64 4.43 ;
      RECT 13.14 4.43 23.14 5.67 ;
      RECT 13.14 5.67 21.64 9.3 ;
      RECT 32.06 0.8 40.56 4.43 ;
      RECT 30.56 4.43 40.56 5.67 ;
      RECT 32.06 5.67 40.56 9.3 ;
      RECT 13.14 10.3 21.64 13.93 ;
      RECT 13.14 13.93 23.14 15.17 ;
      RECT 13.14 15.17 21.64 18.8 ;
      RECT 32.06 10.3 40.56 13.93 ;
      RECT 30.56 13.93 40.56 15.17 ;
      RECT 32.06 15.17 40.56 18.8 ;
      RECT 13.14 19.8 21.64 23.43 ;
      RECT 13.14 23.43 23.14 24.67 ;
      RECT 13.14 24.67 21.64 28.3 ;
      RECT 32.06 19.8 40.56 23.43 ;
      RECT 30.56 23.43 40.56 24.67 ;
      RECT 32.06 24.67 40.56 28.3 ;
      RECT 13.14 29.3 21.64 32.93 ;
      RECT 13.14 32.93 23.14 34.17 ;
      RECT 13.14 34.17 21.64 37.8 ;
      RECT 32.06 29.3 40.56 32.93 ;
      RECT 30.56 32.93 40.56 34.17 ;
      RECT 32.06 34.17 40.56 37.8 ;
      RECT 13.14 38.8 21.64 42.43 ;
      RECT 13.14 42.43 23.14 43.67 ;
      RECT 13.14 43.67 21.64 47.3 ;
      RECT 32.06 38.8 40.56 42.43 ;
      RECT 30.56 42.43 40.56 43.67 ;
      RECT 32.06 43.67 40.56 47.3 ;
      RECT 13.14 48.3 21.64 51.93 ;
      RECT 13.14 51.93 23.14 53.17 ;
      RECT 13.14 53.17 21.64 56.8 ;
      RECT 32.06 48.3 40.56 51.93 ;
      RECT 30.56 51.93 40.56 53.17 ;
      RECT 32.06 53.17 40.56 56.8 ;
      RECT 13.14 57.8 21.64 61.43 ;
      RECT 13.14 61.43 23.14 62.67 ;
      RECT 13.14 62.67 21.64 66.3 ;
      RECT 32.06 57.8 40.56 61.43 ;
      RECT 30.56 61.43 40.56 62.67 ;
      RECT 32.06 62.67 40.56 66.3 ;
      RECT 2.64 67.3 21.64 73.63 ;
      RECT 2.64 73.63 23.14 79.97 ;
      RECT 2.64 79.97 21.64 86.3 ;
      RECT 32.06 67.3 51.06 73.63 ;
      RECT 30.56 73.63 51.06 79.97 ;
      RECT 32.06 79.97 51.06 86.3 ;
      RECT 2.64 87.3 21.64 93.63 ;
      RECT 2.64 93.63 23.14 99.97 ;
      RECT 2.64 99.97 21.64 106.3 ;
      RECT 32.06 87.3 51.06 93.63 ;
      RECT 30.56 93.63 51.06 99.97 ;
      RECT 32.06 99.97 51.06 106.3 ;
      RECT 2.64 107.3 21.64 113.63 ;
      RECT 2.64 113.63 23.14 119.97 ;
      RECT 2.64 119.97 21.64 126.3 ;
      RECT 32.06 107.3 51.06 113.63 ;
      RECT 30.56 113.63 51.06 119.97 ;
      RECT 32.06 119.97 51.06 126.3 ;
      RECT 13.71 127.1 21.07 129.3 ;
      RECT 32.63 127.1 39.99 129.3 ;
    LAYER TopMetal1 ;
      RECT 13.71 1.37 21.07 67.98 ;
      RECT 3.32 67.98 21.07 85.62 ;
      RECT 13.71 85.62 21.07 87.98 ;
      RECT 3.32 87.98 21.07 105.62 ;
      RECT 13.71 105.62 21.07 107.98 ;
      RECT 3.32 107.98 21.07 125.62 ;
      RECT 13.71 125.62 21.07 129.3 ;
      RECT 32.63 1.37 39.99 67.98 ;
      RECT 32.63 67.98 50.38 85.62 ;
      RECT 32.63 85.62 39.99 87.98 ;
      RECT 32.63 87.98 50.38 105.62 ;
      RECT 32.63 105.62 39.99 107.98 ;
      RECT 32.63 107.98 50.38 125.62 ;
      RECT 32.63 125.62 39.99 129.3 ;
  END
END cap_bank

END LIBRARY
