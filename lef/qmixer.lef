VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO qmixer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN qmixer 0 0 ;
  SIZE 85.6 BY 31.67 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.3 0 43.3 1 ;
    END
  END RF
  PIN IFIP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.96 0 16.96 1 ;
    END
  END IFIP
  PIN IFIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.04 0 28.04 1 ;
    END
  END IFIN
  PIN IFQP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 68.64 0 69.64 1 ;
    END
  END IFQP
  PIN IFQN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.56 0 58.56 1 ;
    END
  END IFQN
  PIN LOIP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 10.85 30.67 14.85 31.67 ;
    END
  END LOIP
  PIN LOIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 29.15 30.67 33.15 31.67 ;
    END
  END LOIN
  PIN LOQP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 70.75 30.67 74.75 31.67 ;
    END
  END LOQP
  PIN LOQN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 52.45 30.67 56.45 31.67 ;
    END
  END LOQN
  PIN ILO
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44 0 44.8 1 ;
    END
  END ILO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 0 3.2 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 11.79 4.6 11.95 4.85 ;
      RECT 11.765 4.85 11.975 5.7 ;
      RECT 11.79 5.7 11.95 7.1 ;
      RECT 12.3 4.6 12.46 6 ;
      RECT 12.275 6 12.485 6.85 ;
      RECT 12.3 6.85 12.46 7.1 ;
      RECT 12.81 4.6 12.97 4.85 ;
      RECT 12.785 4.85 12.995 5.7 ;
      RECT 12.81 5.7 12.97 7.1 ;
      RECT 13.32 4.6 13.48 6 ;
      RECT 13.295 6 13.505 6.85 ;
      RECT 13.32 6.85 13.48 7.1 ;
      RECT 13.83 4.6 13.99 4.85 ;
      RECT 13.805 4.85 14.015 5.7 ;
      RECT 13.83 5.7 13.99 7.1 ;
      RECT 14.34 4.6 14.5 6 ;
      RECT 14.315 6 14.525 6.85 ;
      RECT 14.34 6.85 14.5 7.1 ;
      RECT 14.85 4.6 15.01 4.85 ;
      RECT 14.825 4.85 15.035 5.7 ;
      RECT 14.85 5.7 15.01 7.1 ;
      RECT 15.36 4.6 15.52 6 ;
      RECT 15.335 6 15.545 6.85 ;
      RECT 15.36 6.85 15.52 7.1 ;
      RECT 15.87 4.6 16.03 4.85 ;
      RECT 15.845 4.85 16.055 5.7 ;
      RECT 15.87 5.7 16.03 7.1 ;
      RECT 16.38 4.6 16.54 6 ;
      RECT 16.355 6 16.565 6.85 ;
      RECT 16.38 6.85 16.54 7.1 ;
      RECT 16.89 4.6 17.05 4.85 ;
      RECT 16.865 4.85 17.075 5.7 ;
      RECT 16.89 5.7 17.05 7.1 ;
      RECT 17.4 4.6 17.56 6 ;
      RECT 17.375 6 17.585 6.85 ;
      RECT 17.4 6.85 17.56 7.1 ;
      RECT 17.91 4.6 18.07 4.85 ;
      RECT 17.885 4.85 18.095 5.7 ;
      RECT 17.91 5.7 18.07 7.1 ;
      RECT 18.42 4.6 18.58 6 ;
      RECT 18.395 6 18.605 6.85 ;
      RECT 18.42 6.85 18.58 7.1 ;
      RECT 18.93 4.6 19.09 4.85 ;
      RECT 18.905 4.85 19.115 5.7 ;
      RECT 18.93 5.7 19.09 7.1 ;
      RECT 19.44 4.6 19.6 6 ;
      RECT 19.415 6 19.625 6.85 ;
      RECT 19.44 6.85 19.6 7.1 ;
      RECT 19.95 4.6 20.11 4.85 ;
      RECT 19.925 4.85 20.135 5.7 ;
      RECT 19.95 5.7 20.11 7.1 ;
      RECT 20.46 4.6 20.62 6 ;
      RECT 20.435 6 20.645 6.85 ;
      RECT 20.46 6.85 20.62 7.1 ;
      RECT 20.97 4.6 21.13 4.85 ;
      RECT 20.945 4.85 21.155 5.7 ;
      RECT 20.97 5.7 21.13 7.1 ;
      RECT 22.87 4.6 23.03 4.85 ;
      RECT 22.845 4.85 23.055 5.7 ;
      RECT 22.87 5.7 23.03 7.1 ;
      RECT 23.38 4.6 23.54 6 ;
      RECT 23.355 6 23.565 6.85 ;
      RECT 23.38 6.85 23.54 7.1 ;
      RECT 23.89 4.6 24.05 4.85 ;
      RECT 23.865 4.85 24.075 5.7 ;
      RECT 23.89 5.7 24.05 7.1 ;
      RECT 24.4 4.6 24.56 6 ;
      RECT 24.375 6 24.585 6.85 ;
      RECT 24.4 6.85 24.56 7.1 ;
      RECT 24.91 4.6 25.07 4.85 ;
      RECT 24.885 4.85 25.095 5.7 ;
      RECT 24.91 5.7 25.07 7.1 ;
      RECT 25.42 4.6 25.58 6 ;
      RECT 25.395 6 25.605 6.85 ;
      RECT 25.42 6.85 25.58 7.1 ;
      RECT 25.93 4.6 26.09 4.85 ;
      RECT 25.905 4.85 26.115 5.7 ;
      RECT 25.93 5.7 26.09 7.1 ;
      RECT 26.44 4.6 26.6 6 ;
      RECT 26.415 6 26.625 6.85 ;
      RECT 26.44 6.85 26.6 7.1 ;
      RECT 26.95 4.6 27.11 4.85 ;
      RECT 26.925 4.85 27.135 5.7 ;
      RECT 26.95 5.7 27.11 7.1 ;
      RECT 27.46 4.6 27.62 6 ;
      RECT 27.435 6 27.645 6.85 ;
      RECT 27.46 6.85 27.62 7.1 ;
      RECT 27.97 4.6 28.13 4.85 ;
      RECT 27.945 4.85 28.155 5.7 ;
      RECT 27.97 5.7 28.13 7.1 ;
      RECT 28.48 4.6 28.64 6 ;
      RECT 28.455 6 28.665 6.85 ;
      RECT 28.48 6.85 28.64 7.1 ;
      RECT 28.99 4.6 29.15 4.85 ;
      RECT 28.965 4.85 29.175 5.7 ;
      RECT 28.99 5.7 29.15 7.1 ;
      RECT 29.5 4.6 29.66 6 ;
      RECT 29.475 6 29.685 6.85 ;
      RECT 29.5 6.85 29.66 7.1 ;
      RECT 30.01 4.6 30.17 4.85 ;
      RECT 29.985 4.85 30.195 5.7 ;
      RECT 30.01 5.7 30.17 7.1 ;
      RECT 30.52 4.6 30.68 6 ;
      RECT 30.495 6 30.705 6.85 ;
      RECT 30.52 6.85 30.68 7.1 ;
      RECT 31.03 4.6 31.19 4.85 ;
      RECT 31.005 4.85 31.215 5.7 ;
      RECT 31.03 5.7 31.19 7.1 ;
      RECT 31.54 4.6 31.7 6 ;
      RECT 31.515 6 31.725 6.85 ;
      RECT 31.54 6.85 31.7 7.1 ;
      RECT 32.05 4.6 32.21 4.85 ;
      RECT 32.025 4.85 32.235 5.7 ;
      RECT 32.05 5.7 32.21 7.1 ;
      RECT 42.21 4.6 42.37 6 ;
      RECT 42.185 6 42.395 6.85 ;
      RECT 42.21 6.85 42.37 7.1 ;
      RECT 43.23 4.6 43.39 6 ;
      RECT 43.205 6 43.415 6.85 ;
      RECT 43.23 6.85 43.39 7.1 ;
      RECT 53.39 4.6 53.55 4.85 ;
      RECT 53.365 4.85 53.575 5.7 ;
      RECT 53.39 5.7 53.55 7.1 ;
      RECT 53.9 4.6 54.06 6 ;
      RECT 53.875 6 54.085 6.85 ;
      RECT 53.9 6.85 54.06 7.1 ;
      RECT 54.41 4.6 54.57 4.85 ;
      RECT 54.385 4.85 54.595 5.7 ;
      RECT 54.41 5.7 54.57 7.1 ;
      RECT 54.92 4.6 55.08 6 ;
      RECT 54.895 6 55.105 6.85 ;
      RECT 54.92 6.85 55.08 7.1 ;
      RECT 55.43 4.6 55.59 4.85 ;
      RECT 55.405 4.85 55.615 5.7 ;
      RECT 55.43 5.7 55.59 7.1 ;
      RECT 55.94 4.6 56.1 6 ;
      RECT 55.915 6 56.125 6.85 ;
      RECT 55.94 6.85 56.1 7.1 ;
      RECT 56.45 4.6 56.61 4.85 ;
      RECT 56.425 4.85 56.635 5.7 ;
      RECT 56.45 5.7 56.61 7.1 ;
      RECT 56.96 4.6 57.12 6 ;
      RECT 56.935 6 57.145 6.85 ;
      RECT 56.96 6.85 57.12 7.1 ;
      RECT 57.47 4.6 57.63 4.85 ;
      RECT 57.445 4.85 57.655 5.7 ;
      RECT 57.47 5.7 57.63 7.1 ;
      RECT 57.98 4.6 58.14 6 ;
      RECT 57.955 6 58.165 6.85 ;
      RECT 57.98 6.85 58.14 7.1 ;
      RECT 58.49 4.6 58.65 4.85 ;
      RECT 58.465 4.85 58.675 5.7 ;
      RECT 58.49 5.7 58.65 7.1 ;
      RECT 59 4.6 59.16 6 ;
      RECT 58.975 6 59.185 6.85 ;
      RECT 59 6.85 59.16 7.1 ;
      RECT 59.51 4.6 59.67 4.85 ;
      RECT 59.485 4.85 59.695 5.7 ;
      RECT 59.51 5.7 59.67 7.1 ;
      RECT 60.02 4.6 60.18 6 ;
      RECT 59.995 6 60.205 6.85 ;
      RECT 60.02 6.85 60.18 7.1 ;
      RECT 60.53 4.6 60.69 4.85 ;
      RECT 60.505 4.85 60.715 5.7 ;
      RECT 60.53 5.7 60.69 7.1 ;
      RECT 61.04 4.6 61.2 6 ;
      RECT 61.015 6 61.225 6.85 ;
      RECT 61.04 6.85 61.2 7.1 ;
      RECT 61.55 4.6 61.71 4.85 ;
      RECT 61.525 4.85 61.735 5.7 ;
      RECT 61.55 5.7 61.71 7.1 ;
      RECT 62.06 4.6 62.22 6 ;
      RECT 62.035 6 62.245 6.85 ;
      RECT 62.06 6.85 62.22 7.1 ;
      RECT 62.57 4.6 62.73 4.85 ;
      RECT 62.545 4.85 62.755 5.7 ;
      RECT 62.57 5.7 62.73 7.1 ;
      RECT 64.47 4.6 64.63 4.85 ;
      RECT 64.445 4.85 64.655 5.7 ;
      RECT 64.47 5.7 64.63 7.1 ;
      RECT 64.98 4.6 65.14 6 ;
      RECT 64.955 6 65.165 6.85 ;
      RECT 64.98 6.85 65.14 7.1 ;
      RECT 65.49 4.6 65.65 4.85 ;
      RECT 65.465 4.85 65.675 5.7 ;
      RECT 65.49 5.7 65.65 7.1 ;
      RECT 66 4.6 66.16 6 ;
      RECT 65.975 6 66.185 6.85 ;
      RECT 66 6.85 66.16 7.1 ;
      RECT 66.51 4.6 66.67 4.85 ;
      RECT 66.485 4.85 66.695 5.7 ;
      RECT 66.51 5.7 66.67 7.1 ;
      RECT 67.02 4.6 67.18 6 ;
      RECT 66.995 6 67.205 6.85 ;
      RECT 67.02 6.85 67.18 7.1 ;
      RECT 67.53 4.6 67.69 4.85 ;
      RECT 67.505 4.85 67.715 5.7 ;
      RECT 67.53 5.7 67.69 7.1 ;
      RECT 68.04 4.6 68.2 6 ;
      RECT 68.015 6 68.225 6.85 ;
      RECT 68.04 6.85 68.2 7.1 ;
      RECT 68.55 4.6 68.71 4.85 ;
      RECT 68.525 4.85 68.735 5.7 ;
      RECT 68.55 5.7 68.71 7.1 ;
      RECT 69.06 4.6 69.22 6 ;
      RECT 69.035 6 69.245 6.85 ;
      RECT 69.06 6.85 69.22 7.1 ;
      RECT 69.57 4.6 69.73 4.85 ;
      RECT 69.545 4.85 69.755 5.7 ;
      RECT 69.57 5.7 69.73 7.1 ;
      RECT 70.08 4.6 70.24 6 ;
      RECT 70.055 6 70.265 6.85 ;
      RECT 70.08 6.85 70.24 7.1 ;
      RECT 70.59 4.6 70.75 4.85 ;
      RECT 70.565 4.85 70.775 5.7 ;
      RECT 70.59 5.7 70.75 7.1 ;
      RECT 71.1 4.6 71.26 6 ;
      RECT 71.075 6 71.285 6.85 ;
      RECT 71.1 6.85 71.26 7.1 ;
      RECT 71.61 4.6 71.77 4.85 ;
      RECT 71.585 4.85 71.795 5.7 ;
      RECT 71.61 5.7 71.77 7.1 ;
      RECT 72.12 4.6 72.28 6 ;
      RECT 72.095 6 72.305 6.85 ;
      RECT 72.12 6.85 72.28 7.1 ;
      RECT 72.63 4.6 72.79 4.85 ;
      RECT 72.605 4.85 72.815 5.7 ;
      RECT 72.63 5.7 72.79 7.1 ;
      RECT 73.14 4.6 73.3 6 ;
      RECT 73.115 6 73.325 6.85 ;
      RECT 73.14 6.85 73.3 7.1 ;
      RECT 73.65 4.6 73.81 4.85 ;
      RECT 73.625 4.85 73.835 5.7 ;
      RECT 73.65 5.7 73.81 7.1 ;
      RECT 41.905 7.31 43.695 7.91 ;
      RECT 11.995 7.31 20.925 7.91 ;
      RECT 15.66 7.91 17.26 8.21 ;
      RECT 14.68 7.91 15.14 8.42 ;
      RECT 23.075 7.31 32.005 7.91 ;
      RECT 26.74 7.91 28.34 8.21 ;
      RECT 28.86 7.91 29.32 8.42 ;
      RECT 53.595 7.31 62.525 7.91 ;
      RECT 57.26 7.91 58.86 8.21 ;
      RECT 56.28 7.91 56.74 8.42 ;
      RECT 64.675 7.31 73.605 7.91 ;
      RECT 68.34 7.91 69.94 8.21 ;
      RECT 70.46 7.91 70.92 8.42 ;
      RECT 14.68 12.37 15.14 12.67 ;
      RECT 28.86 12.37 29.32 12.67 ;
      RECT 56.28 12.37 56.74 12.67 ;
      RECT 70.46 12.37 70.92 12.67 ;
      RECT 0 0 1.2 0.6 ;
      RECT 3.2 0 85.6 0.6 ;
      RECT 42.2 0.6 43.4 3.6 ;
      RECT 0 0.6 1.8 4.09 ;
      RECT 10.375 3.79 11.145 4.09 ;
      RECT 32.855 3.79 33.625 4.09 ;
      RECT 41.63 3.6 43.97 4.09 ;
      RECT 51.975 3.79 52.745 4.09 ;
      RECT 74.455 3.79 75.225 4.09 ;
      RECT 83.8 0.6 85.6 4.09 ;
      RECT 0 4.09 11.42 4.39 ;
      RECT 32.58 4.09 53.02 4.39 ;
      RECT 74.18 4.09 85.6 4.39 ;
      RECT 41.63 4.39 43.97 4.4 ;
      RECT 10.1 4.39 11.42 4.61 ;
      RECT 32.58 4.39 33.9 4.61 ;
      RECT 51.7 4.39 53.02 4.61 ;
      RECT 74.18 4.39 75.5 4.61 ;
      RECT 10.17 4.61 10.33 7.1 ;
      RECT 10.68 4.61 10.84 7.1 ;
      RECT 11.19 4.61 11.35 7.1 ;
      RECT 32.65 4.61 32.81 7.1 ;
      RECT 33.16 4.61 33.32 7.1 ;
      RECT 33.67 4.61 33.83 7.1 ;
      RECT 41.7 4.4 41.86 7.1 ;
      RECT 42.72 4.4 42.88 7.1 ;
      RECT 43.74 4.4 43.9 7.1 ;
      RECT 51.77 4.61 51.93 7.1 ;
      RECT 52.28 4.61 52.44 7.1 ;
      RECT 52.79 4.61 52.95 7.1 ;
      RECT 74.25 4.61 74.41 7.1 ;
      RECT 74.76 4.61 74.92 7.1 ;
      RECT 75.27 4.61 75.43 7.1 ;
      RECT 0 4.39 1.8 29.67 ;
      RECT 42.2 8.3 43.4 29.67 ;
      RECT 83.8 4.39 85.6 29.67 ;
      RECT 0 29.67 2.2 31.07 ;
      RECT 41.8 29.67 43.8 31.07 ;
      RECT 83.4 29.67 85.6 31.07 ;
      RECT 0 31.07 85.6 31.67 ;
    LAYER Metal2 ;
      RECT 15.96 1 16.96 4.85 ;
      RECT 11.72 4.85 21.2 5.7 ;
      RECT 27.04 1 28.04 4.85 ;
      RECT 22.8 4.85 32.28 5.7 ;
      RECT 57.56 1 58.56 4.85 ;
      RECT 53.32 4.85 62.8 5.7 ;
      RECT 68.64 1 69.64 4.85 ;
      RECT 64.4 4.85 73.88 5.7 ;
      RECT 11.72 6 32.28 6.85 ;
      RECT 53.32 6 73.88 6.85 ;
      RECT 15.66 7.31 17.26 8.21 ;
      RECT 26.74 7.31 28.34 8.21 ;
      RECT 57.26 7.31 58.86 8.21 ;
      RECT 68.34 7.31 69.94 8.21 ;
      RECT 44 1 44.8 3 ;
      RECT 42.4 3 44.8 3.5 ;
      RECT 42.4 3.5 43.2 6 ;
      RECT 41.63 6 43.97 6.85 ;
      RECT 42.4 6.85 43.2 12.27 ;
      RECT 1.2 12.27 84.4 12.77 ;
      RECT 0.6 13.27 1.8 29.67 ;
      RECT 0.2 29.67 2.2 31.67 ;
      RECT 42.2 13.27 43.4 29.67 ;
      RECT 41.8 29.67 43.8 31.67 ;
      RECT 83.8 13.27 85 29.67 ;
      RECT 83.4 29.67 85.4 31.67 ;
    LAYER Metal3 ;
      RECT 42.3 1 43.3 1.4 ;
      RECT 1.2 1.4 84.4 2.4 ;
      RECT 21.5 2.4 22.5 6.85 ;
      RECT 63.1 2.4 64.1 6.85 ;
      RECT 15.66 7.31 17.26 8.21 ;
      RECT 26.74 7.31 28.34 8.21 ;
      RECT 57.26 7.31 58.86 8.21 ;
      RECT 68.34 7.31 69.94 8.21 ;
      RECT 0.6 8.3 1.8 29.67 ;
      RECT 0.2 29.67 2.2 31.67 ;
      RECT 42.2 8.3 43.4 29.67 ;
      RECT 41.8 29.67 43.8 31.67 ;
      RECT 83.8 8.3 85 29.67 ;
      RECT 83.4 29.67 85.4 31.67 ;
    LAYER Metal4 ;
      RECT 15.66 7.31 17.26 8.21 ;
      RECT 26.74 7.31 28.34 8.21 ;
      RECT 57.26 7.31 58.86 8.21 ;
      RECT 68.34 7.31 69.94 8.21 ;
      RECT 0.6 8.3 1.8 29.67 ;
      RECT 0.2 29.67 2.2 31.67 ;
      RECT 42.2 8.3 43.4 29.67 ;
      RECT 41.8 29.67 43.8 31.67 ;
      RECT 83.8 8.3 85 29.67 ;
      RECT 83.4 29.67 85.4 31.67 ;
    LAYER Metal5 ;
      RECT 15.66 7.31 17.26 13.77 ;
      RECT 4.7 13.77 21 30.07 ;
      RECT 26.74 7.31 28.34 13.77 ;
      RECT 23 13.77 39.3 30.07 ;
      RECT 57.26 7.31 58.86 13.77 ;
      RECT 46.3 13.77 62.6 30.07 ;
      RECT 68.34 7.31 69.94 13.77 ;
      RECT 64.6 13.77 80.9 30.07 ;
      RECT 0.6 8.3 1.8 29.67 ;
      RECT 0.2 29.67 2.2 31.67 ;
      RECT 42.2 8.3 43.4 29.67 ;
      RECT 41.8 29.67 43.8 31.67 ;
      RECT 83.8 8.3 85 29.67 ;
      RECT 83.4 29.67 85.4 31.67 ;
    LAYER TopMetal1 ;
      RECT 5.29 14.36 20.41 29.48 ;
      RECT 10.85 29.48 14.85 30.67 ;
      RECT 23.59 14.36 38.71 29.48 ;
      RECT 29.15 29.48 33.15 30.67 ;
      RECT 46.89 14.36 62.01 29.48 ;
      RECT 52.45 29.48 56.45 30.67 ;
      RECT 65.19 14.36 80.31 29.48 ;
      RECT 70.75 29.48 74.75 30.67 ;
      RECT 0.2 13.77 2.2 31.67 ;
      RECT 41.8 13.77 43.8 31.67 ;
      RECT 83.4 13.77 85.4 31.67 ;
  END
END qmixer

END LIBRARY
