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
  SIZE 89.2 BY 32.225 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.1 0 45.1 1 ;
    END
  END RF
  PIN IFIP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.37 0 18.37 1 ;
    END
  END IFIP
  PIN IFIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.43 0 28.43 1 ;
    END
  END IFIN
  PIN IFQP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 70.83 0 71.83 1 ;
    END
  END IFQP
  PIN IFQN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.77 0 61.77 1 ;
    END
  END IFQN
  PIN LOIP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 11.3 31.225 15.3 32.225 ;
    END
  END LOIP
  PIN LOIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 30.5 31.225 34.5 32.225 ;
    END
  END LOIN
  PIN LOQP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 73.9 31.225 77.9 32.225 ;
    END
  END LOQP
  PIN LOQN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 54.7 31.225 58.7 32.225 ;
    END
  END LOQN
  PIN ILO
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.8 0 46.6 1 ;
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
      RECT 13.71 4.6 13.87 4.85 ;
      RECT 13.685 4.85 13.895 5.7 ;
      RECT 13.71 5.7 13.87 7.1 ;
      RECT 14.22 4.6 14.38 6 ;
      RECT 14.195 6 14.405 6.85 ;
      RECT 14.22 6.85 14.38 7.1 ;
      RECT 14.73 4.6 14.89 4.85 ;
      RECT 14.705 4.85 14.915 5.7 ;
      RECT 14.73 5.7 14.89 7.1 ;
      RECT 15.24 4.6 15.4 6 ;
      RECT 15.215 6 15.425 6.85 ;
      RECT 15.24 6.85 15.4 7.1 ;
      RECT 15.75 4.6 15.91 4.85 ;
      RECT 15.725 4.85 15.935 5.7 ;
      RECT 15.75 5.7 15.91 7.1 ;
      RECT 16.26 4.6 16.42 6 ;
      RECT 16.235 6 16.445 6.85 ;
      RECT 16.26 6.85 16.42 7.1 ;
      RECT 16.77 4.6 16.93 4.85 ;
      RECT 16.745 4.85 16.955 5.7 ;
      RECT 16.77 5.7 16.93 7.1 ;
      RECT 17.28 4.6 17.44 6 ;
      RECT 17.255 6 17.465 6.85 ;
      RECT 17.28 6.85 17.44 7.1 ;
      RECT 17.79 4.6 17.95 4.85 ;
      RECT 17.765 4.85 17.975 5.7 ;
      RECT 17.79 5.7 17.95 7.1 ;
      RECT 18.3 4.6 18.46 6 ;
      RECT 18.275 6 18.485 6.85 ;
      RECT 18.3 6.85 18.46 7.1 ;
      RECT 18.81 4.6 18.97 4.85 ;
      RECT 18.785 4.85 18.995 5.7 ;
      RECT 18.81 5.7 18.97 7.1 ;
      RECT 19.32 4.6 19.48 6 ;
      RECT 19.295 6 19.505 6.85 ;
      RECT 19.32 6.85 19.48 7.1 ;
      RECT 19.83 4.6 19.99 4.85 ;
      RECT 19.805 4.85 20.015 5.7 ;
      RECT 19.83 5.7 19.99 7.1 ;
      RECT 20.34 4.6 20.5 6 ;
      RECT 20.315 6 20.525 6.85 ;
      RECT 20.34 6.85 20.5 7.1 ;
      RECT 20.85 4.6 21.01 4.85 ;
      RECT 20.825 4.85 21.035 5.7 ;
      RECT 20.85 5.7 21.01 7.1 ;
      RECT 21.36 4.6 21.52 6 ;
      RECT 21.335 6 21.545 6.85 ;
      RECT 21.36 6.85 21.52 7.1 ;
      RECT 21.87 4.6 22.03 4.85 ;
      RECT 21.845 4.85 22.055 5.7 ;
      RECT 21.87 5.7 22.03 7.1 ;
      RECT 23.77 4.6 23.93 4.85 ;
      RECT 23.745 4.85 23.955 5.7 ;
      RECT 23.77 5.7 23.93 7.1 ;
      RECT 24.28 4.6 24.44 6 ;
      RECT 24.255 6 24.465 6.85 ;
      RECT 24.28 6.85 24.44 7.1 ;
      RECT 24.79 4.6 24.95 4.85 ;
      RECT 24.765 4.85 24.975 5.7 ;
      RECT 24.79 5.7 24.95 7.1 ;
      RECT 25.3 4.6 25.46 6 ;
      RECT 25.275 6 25.485 6.85 ;
      RECT 25.3 6.85 25.46 7.1 ;
      RECT 25.81 4.6 25.97 4.85 ;
      RECT 25.785 4.85 25.995 5.7 ;
      RECT 25.81 5.7 25.97 7.1 ;
      RECT 26.32 4.6 26.48 6 ;
      RECT 26.295 6 26.505 6.85 ;
      RECT 26.32 6.85 26.48 7.1 ;
      RECT 26.83 4.6 26.99 4.85 ;
      RECT 26.805 4.85 27.015 5.7 ;
      RECT 26.83 5.7 26.99 7.1 ;
      RECT 27.34 4.6 27.5 6 ;
      RECT 27.315 6 27.525 6.85 ;
      RECT 27.34 6.85 27.5 7.1 ;
      RECT 27.85 4.6 28.01 4.85 ;
      RECT 27.825 4.85 28.035 5.7 ;
      RECT 27.85 5.7 28.01 7.1 ;
      RECT 28.36 4.6 28.52 6 ;
      RECT 28.335 6 28.545 6.85 ;
      RECT 28.36 6.85 28.52 7.1 ;
      RECT 28.87 4.6 29.03 4.85 ;
      RECT 28.845 4.85 29.055 5.7 ;
      RECT 28.87 5.7 29.03 7.1 ;
      RECT 29.38 4.6 29.54 6 ;
      RECT 29.355 6 29.565 6.85 ;
      RECT 29.38 6.85 29.54 7.1 ;
      RECT 29.89 4.6 30.05 4.85 ;
      RECT 29.865 4.85 30.075 5.7 ;
      RECT 29.89 5.7 30.05 7.1 ;
      RECT 30.4 4.6 30.56 6 ;
      RECT 30.375 6 30.585 6.85 ;
      RECT 30.4 6.85 30.56 7.1 ;
      RECT 30.91 4.6 31.07 4.85 ;
      RECT 30.885 4.85 31.095 5.7 ;
      RECT 30.91 5.7 31.07 7.1 ;
      RECT 31.42 4.6 31.58 6 ;
      RECT 31.395 6 31.605 6.85 ;
      RECT 31.42 6.85 31.58 7.1 ;
      RECT 31.93 4.6 32.09 4.85 ;
      RECT 31.905 4.85 32.115 5.7 ;
      RECT 31.93 5.7 32.09 7.1 ;
      RECT 44.01 4.6 44.17 6 ;
      RECT 43.985 6 44.195 6.85 ;
      RECT 44.01 6.85 44.17 7.1 ;
      RECT 45.03 4.6 45.19 6 ;
      RECT 45.005 6 45.215 6.85 ;
      RECT 45.03 6.85 45.19 7.1 ;
      RECT 57.11 4.6 57.27 4.85 ;
      RECT 57.085 4.85 57.295 5.7 ;
      RECT 57.11 5.7 57.27 7.1 ;
      RECT 57.62 4.6 57.78 6 ;
      RECT 57.595 6 57.805 6.85 ;
      RECT 57.62 6.85 57.78 7.1 ;
      RECT 58.13 4.6 58.29 4.85 ;
      RECT 58.105 4.85 58.315 5.7 ;
      RECT 58.13 5.7 58.29 7.1 ;
      RECT 58.64 4.6 58.8 6 ;
      RECT 58.615 6 58.825 6.85 ;
      RECT 58.64 6.85 58.8 7.1 ;
      RECT 59.15 4.6 59.31 4.85 ;
      RECT 59.125 4.85 59.335 5.7 ;
      RECT 59.15 5.7 59.31 7.1 ;
      RECT 59.66 4.6 59.82 6 ;
      RECT 59.635 6 59.845 6.85 ;
      RECT 59.66 6.85 59.82 7.1 ;
      RECT 60.17 4.6 60.33 4.85 ;
      RECT 60.145 4.85 60.355 5.7 ;
      RECT 60.17 5.7 60.33 7.1 ;
      RECT 60.68 4.6 60.84 6 ;
      RECT 60.655 6 60.865 6.85 ;
      RECT 60.68 6.85 60.84 7.1 ;
      RECT 61.19 4.6 61.35 4.85 ;
      RECT 61.165 4.85 61.375 5.7 ;
      RECT 61.19 5.7 61.35 7.1 ;
      RECT 61.7 4.6 61.86 6 ;
      RECT 61.675 6 61.885 6.85 ;
      RECT 61.7 6.85 61.86 7.1 ;
      RECT 62.21 4.6 62.37 4.85 ;
      RECT 62.185 4.85 62.395 5.7 ;
      RECT 62.21 5.7 62.37 7.1 ;
      RECT 62.72 4.6 62.88 6 ;
      RECT 62.695 6 62.905 6.85 ;
      RECT 62.72 6.85 62.88 7.1 ;
      RECT 63.23 4.6 63.39 4.85 ;
      RECT 63.205 4.85 63.415 5.7 ;
      RECT 63.23 5.7 63.39 7.1 ;
      RECT 63.74 4.6 63.9 6 ;
      RECT 63.715 6 63.925 6.85 ;
      RECT 63.74 6.85 63.9 7.1 ;
      RECT 64.25 4.6 64.41 4.85 ;
      RECT 64.225 4.85 64.435 5.7 ;
      RECT 64.25 5.7 64.41 7.1 ;
      RECT 64.76 4.6 64.92 6 ;
      RECT 64.735 6 64.945 6.85 ;
      RECT 64.76 6.85 64.92 7.1 ;
      RECT 65.27 4.6 65.43 4.85 ;
      RECT 65.245 4.85 65.455 5.7 ;
      RECT 65.27 5.7 65.43 7.1 ;
      RECT 67.17 4.6 67.33 4.85 ;
      RECT 67.145 4.85 67.355 5.7 ;
      RECT 67.17 5.7 67.33 7.1 ;
      RECT 67.68 4.6 67.84 6 ;
      RECT 67.655 6 67.865 6.85 ;
      RECT 67.68 6.85 67.84 7.1 ;
      RECT 68.19 4.6 68.35 4.85 ;
      RECT 68.165 4.85 68.375 5.7 ;
      RECT 68.19 5.7 68.35 7.1 ;
      RECT 68.7 4.6 68.86 6 ;
      RECT 68.675 6 68.885 6.85 ;
      RECT 68.7 6.85 68.86 7.1 ;
      RECT 69.21 4.6 69.37 4.85 ;
      RECT 69.185 4.85 69.395 5.7 ;
      RECT 69.21 5.7 69.37 7.1 ;
      RECT 69.72 4.6 69.88 6 ;
      RECT 69.695 6 69.905 6.85 ;
      RECT 69.72 6.85 69.88 7.1 ;
      RECT 70.23 4.6 70.39 4.85 ;
      RECT 70.205 4.85 70.415 5.7 ;
      RECT 70.23 5.7 70.39 7.1 ;
      RECT 70.74 4.6 70.9 6 ;
      RECT 70.715 6 70.925 6.85 ;
      RECT 70.74 6.85 70.9 7.1 ;
      RECT 71.25 4.6 71.41 4.85 ;
      RECT 71.225 4.85 71.435 5.7 ;
      RECT 71.25 5.7 71.41 7.1 ;
      RECT 71.76 4.6 71.92 6 ;
      RECT 71.735 6 71.945 6.85 ;
      RECT 71.76 6.85 71.92 7.1 ;
      RECT 72.27 4.6 72.43 4.85 ;
      RECT 72.245 4.85 72.455 5.7 ;
      RECT 72.27 5.7 72.43 7.1 ;
      RECT 72.78 4.6 72.94 6 ;
      RECT 72.755 6 72.965 6.85 ;
      RECT 72.78 6.85 72.94 7.1 ;
      RECT 73.29 4.6 73.45 4.85 ;
      RECT 73.265 4.85 73.475 5.7 ;
      RECT 73.29 5.7 73.45 7.1 ;
      RECT 73.8 4.6 73.96 6 ;
      RECT 73.775 6 73.985 6.85 ;
      RECT 73.8 6.85 73.96 7.1 ;
      RECT 74.31 4.6 74.47 4.85 ;
      RECT 74.285 4.85 74.495 5.7 ;
      RECT 74.31 5.7 74.47 7.1 ;
      RECT 74.82 4.6 74.98 6 ;
      RECT 74.795 6 75.005 6.85 ;
      RECT 74.82 6.85 74.98 7.1 ;
      RECT 75.33 4.6 75.49 4.85 ;
      RECT 75.305 4.85 75.515 5.7 ;
      RECT 75.33 5.7 75.49 7.1 ;
      RECT 43.705 7.31 45.495 7.91 ;
      RECT 13.915 7.31 21.825 7.91 ;
      RECT 17.07 7.91 18.67 8.21 ;
      RECT 16.09 7.91 16.55 8.42 ;
      RECT 23.975 7.31 31.885 7.91 ;
      RECT 27.13 7.91 28.73 8.21 ;
      RECT 29.25 7.91 29.71 8.42 ;
      RECT 57.315 7.31 65.225 7.91 ;
      RECT 60.47 7.91 62.07 8.21 ;
      RECT 59.49 7.91 59.95 8.42 ;
      RECT 67.375 7.31 75.285 7.91 ;
      RECT 70.53 7.91 72.13 8.21 ;
      RECT 72.65 7.91 73.11 8.42 ;
      RECT 16.09 12.025 16.55 12.325 ;
      RECT 29.25 12.025 29.71 12.325 ;
      RECT 59.49 12.025 59.95 12.325 ;
      RECT 72.65 12.025 73.11 12.325 ;
      RECT 0 0 1.2 0.6 ;
      RECT 3.2 0 89.2 0.6 ;
      RECT 44 0.6 45.2 3.6 ;
      RECT 0 0.6 1.8 4.09 ;
      RECT 12.295 3.79 13.065 4.09 ;
      RECT 32.735 3.79 33.505 4.09 ;
      RECT 43.43 3.6 45.77 4.09 ;
      RECT 55.695 3.79 56.465 4.09 ;
      RECT 76.135 3.79 76.905 4.09 ;
      RECT 87.4 0.6 89.2 4.09 ;
      RECT 0 4.09 13.34 4.39 ;
      RECT 32.46 4.09 56.74 4.39 ;
      RECT 75.86 4.09 89.2 4.39 ;
      RECT 43.43 4.39 45.77 4.4 ;
      RECT 12.02 4.39 13.34 4.61 ;
      RECT 32.46 4.39 33.78 4.61 ;
      RECT 55.42 4.39 56.74 4.61 ;
      RECT 75.86 4.39 77.18 4.61 ;
      RECT 12.09 4.61 12.25 7.1 ;
      RECT 12.6 4.61 12.76 7.1 ;
      RECT 13.11 4.61 13.27 7.1 ;
      RECT 32.53 4.61 32.69 7.1 ;
      RECT 33.04 4.61 33.2 7.1 ;
      RECT 33.55 4.61 33.71 7.1 ;
      RECT 43.5 4.4 43.66 7.1 ;
      RECT 44.52 4.4 44.68 7.1 ;
      RECT 45.54 4.4 45.7 7.1 ;
      RECT 55.49 4.61 55.65 7.1 ;
      RECT 56 4.61 56.16 7.1 ;
      RECT 56.51 4.61 56.67 7.1 ;
      RECT 75.93 4.61 76.09 7.1 ;
      RECT 76.44 4.61 76.6 7.1 ;
      RECT 76.95 4.61 77.11 7.1 ;
      RECT 0 4.39 1.8 30.225 ;
      RECT 44 8.3 45.2 30.225 ;
      RECT 87.4 4.39 89.2 30.225 ;
      RECT 0 30.225 2.2 31.625 ;
      RECT 43.6 30.225 45.6 31.625 ;
      RECT 87 30.225 89.2 31.625 ;
      RECT 0 31.625 89.2 32.225 ;
    LAYER Metal2 ;
      RECT 17.37 1 18.37 4.85 ;
      RECT 13.64 4.85 22.1 5.7 ;
      RECT 27.43 1 28.43 4.85 ;
      RECT 23.7 4.85 32.16 5.7 ;
      RECT 60.77 1 61.77 4.85 ;
      RECT 57.04 4.85 65.5 5.7 ;
      RECT 70.83 1 71.83 4.85 ;
      RECT 67.1 4.85 75.56 5.7 ;
      RECT 13.64 6 32.16 6.85 ;
      RECT 57.04 6 75.56 6.85 ;
      RECT 17.07 7.31 18.67 8.21 ;
      RECT 27.13 7.31 28.73 8.21 ;
      RECT 60.47 7.31 62.07 8.21 ;
      RECT 70.53 7.31 72.13 8.21 ;
      RECT 45.8 1 46.6 3 ;
      RECT 44.2 3 46.6 3.5 ;
      RECT 44.2 3.5 45 6 ;
      RECT 43.43 6 45.77 6.85 ;
      RECT 44.2 6.85 45 11.925 ;
      RECT 1.2 11.925 88 12.425 ;
      RECT 0.6 12.925 1.8 30.225 ;
      RECT 0.2 30.225 2.2 32.225 ;
      RECT 44 12.925 45.2 30.225 ;
      RECT 43.6 30.225 45.6 32.225 ;
      RECT 87.4 12.925 88.6 30.225 ;
      RECT 87 30.225 89 32.225 ;
    LAYER Metal3 ;
      RECT 44.1 1 45.1 1.4 ;
      RECT 1.2 1.4 88 2.4 ;
      RECT 22.4 2.4 23.4 6.85 ;
      RECT 65.8 2.4 66.8 6.85 ;
      RECT 17.07 7.31 18.67 8.21 ;
      RECT 27.13 7.31 28.73 8.21 ;
      RECT 60.47 7.31 62.07 8.21 ;
      RECT 70.53 7.31 72.13 8.21 ;
      RECT 0.6 8.3 1.8 30.225 ;
      RECT 0.2 30.225 2.2 32.225 ;
      RECT 44 8.3 45.2 30.225 ;
      RECT 43.6 30.225 45.6 32.225 ;
      RECT 87.4 8.3 88.6 30.225 ;
      RECT 87 30.225 89 32.225 ;
    LAYER Metal4 ;
      RECT 17.07 7.31 18.67 8.21 ;
      RECT 27.13 7.31 28.73 8.21 ;
      RECT 60.47 7.31 62.07 8.21 ;
      RECT 70.53 7.31 72.13 8.21 ;
      RECT 0.6 8.3 1.8 30.225 ;
      RECT 0.2 30.225 2.2 32.225 ;
      RECT 44 8.3 45.2 30.225 ;
      RECT 43.6 30.225 45.6 32.225 ;
      RECT 87.4 8.3 88.6 30.225 ;
      RECT 87 30.225 89 32.225 ;
    LAYER Metal5 ;
      RECT 17.07 7.31 18.67 13.425 ;
      RECT 4.7 13.425 21.9 30.625 ;
      RECT 27.13 7.31 28.73 13.425 ;
      RECT 23.9 13.425 41.1 30.625 ;
      RECT 60.47 7.31 62.07 13.425 ;
      RECT 48.1 13.425 65.3 30.625 ;
      RECT 70.53 7.31 72.13 13.425 ;
      RECT 67.3 13.425 84.5 30.625 ;
      RECT 0.6 8.3 1.8 30.225 ;
      RECT 0.2 30.225 2.2 32.225 ;
      RECT 44 8.3 45.2 30.225 ;
      RECT 43.6 30.225 45.6 32.225 ;
      RECT 87.4 8.3 88.6 30.225 ;
      RECT 87 30.225 89 32.225 ;
    LAYER TopMetal1 ;
      RECT 5.74 14.465 20.86 29.585 ;
      RECT 11.3 29.585 15.3 31.225 ;
      RECT 24.94 14.465 40.06 29.585 ;
      RECT 30.5 29.585 34.5 31.225 ;
      RECT 49.14 14.465 64.26 29.585 ;
      RECT 54.7 29.585 58.7 31.225 ;
      RECT 68.34 14.465 83.46 29.585 ;
      RECT 73.9 29.585 77.9 31.225 ;
      RECT 0.2 13.425 2.2 32.225 ;
      RECT 43.6 13.425 45.6 32.225 ;
      RECT 87 13.425 89 32.225 ;
  END
END qmixer

END LIBRARY
