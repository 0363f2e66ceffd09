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
  SIZE 86.8 BY 31.84 ;
  SYMMETRY X Y ;
  PIN RF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.9 0 43.9 1 ;
    END
  END RF
  PIN IFIP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.515 0 17.515 1 ;
    END
  END IFIP
  PIN IFIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.085 0 28.085 1 ;
    END
  END IFIN
  PIN IFQP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 69.285 0 70.285 1 ;
    END
  END IFQP
  PIN IFQN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.715 0 59.715 1 ;
    END
  END IFQN
  PIN LOIP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 11 30.84 15 31.84 ;
    END
  END LOIP
  PIN LOIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 29.6 30.84 33.6 31.84 ;
    END
  END LOIN
  PIN LOQP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 71.8 30.84 75.8 31.84 ;
    END
  END LOQP
  PIN LOQN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 53.2 30.84 57.2 31.84 ;
    END
  END LOQN
  PIN ILO
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.6 0 45.4 1 ;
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
      RECT 12.6 4.6 12.76 4.85 ;
      RECT 12.575 4.85 12.785 5.7 ;
      RECT 12.6 5.7 12.76 7.1 ;
      RECT 13.11 4.6 13.27 6 ;
      RECT 13.085 6 13.295 6.85 ;
      RECT 13.11 6.85 13.27 7.1 ;
      RECT 13.62 4.6 13.78 4.85 ;
      RECT 13.595 4.85 13.805 5.7 ;
      RECT 13.62 5.7 13.78 7.1 ;
      RECT 14.13 4.6 14.29 6 ;
      RECT 14.105 6 14.315 6.85 ;
      RECT 14.13 6.85 14.29 7.1 ;
      RECT 14.64 4.6 14.8 4.85 ;
      RECT 14.615 4.85 14.825 5.7 ;
      RECT 14.64 5.7 14.8 7.1 ;
      RECT 15.15 4.6 15.31 6 ;
      RECT 15.125 6 15.335 6.85 ;
      RECT 15.15 6.85 15.31 7.1 ;
      RECT 15.66 4.6 15.82 4.85 ;
      RECT 15.635 4.85 15.845 5.7 ;
      RECT 15.66 5.7 15.82 7.1 ;
      RECT 16.17 4.6 16.33 6 ;
      RECT 16.145 6 16.355 6.85 ;
      RECT 16.17 6.85 16.33 7.1 ;
      RECT 16.68 4.6 16.84 4.85 ;
      RECT 16.655 4.85 16.865 5.7 ;
      RECT 16.68 5.7 16.84 7.1 ;
      RECT 17.19 4.6 17.35 6 ;
      RECT 17.165 6 17.375 6.85 ;
      RECT 17.19 6.85 17.35 7.1 ;
      RECT 17.7 4.6 17.86 4.85 ;
      RECT 17.675 4.85 17.885 5.7 ;
      RECT 17.7 5.7 17.86 7.1 ;
      RECT 18.21 4.6 18.37 6 ;
      RECT 18.185 6 18.395 6.85 ;
      RECT 18.21 6.85 18.37 7.1 ;
      RECT 18.72 4.6 18.88 4.85 ;
      RECT 18.695 4.85 18.905 5.7 ;
      RECT 18.72 5.7 18.88 7.1 ;
      RECT 19.23 4.6 19.39 6 ;
      RECT 19.205 6 19.415 6.85 ;
      RECT 19.23 6.85 19.39 7.1 ;
      RECT 19.74 4.6 19.9 4.85 ;
      RECT 19.715 4.85 19.925 5.7 ;
      RECT 19.74 5.7 19.9 7.1 ;
      RECT 20.25 4.6 20.41 6 ;
      RECT 20.225 6 20.435 6.85 ;
      RECT 20.25 6.85 20.41 7.1 ;
      RECT 20.76 4.6 20.92 4.85 ;
      RECT 20.735 4.85 20.945 5.7 ;
      RECT 20.76 5.7 20.92 7.1 ;
      RECT 21.27 4.6 21.43 6 ;
      RECT 21.245 6 21.455 6.85 ;
      RECT 21.27 6.85 21.43 7.1 ;
      RECT 23.17 4.6 23.33 4.85 ;
      RECT 23.145 4.85 23.355 5.7 ;
      RECT 23.17 5.7 23.33 7.1 ;
      RECT 23.68 4.6 23.84 6 ;
      RECT 23.655 6 23.865 6.85 ;
      RECT 23.68 6.85 23.84 7.1 ;
      RECT 24.19 4.6 24.35 4.85 ;
      RECT 24.165 4.85 24.375 5.7 ;
      RECT 24.19 5.7 24.35 7.1 ;
      RECT 24.7 4.6 24.86 6 ;
      RECT 24.675 6 24.885 6.85 ;
      RECT 24.7 6.85 24.86 7.1 ;
      RECT 25.21 4.6 25.37 4.85 ;
      RECT 25.185 4.85 25.395 5.7 ;
      RECT 25.21 5.7 25.37 7.1 ;
      RECT 25.72 4.6 25.88 6 ;
      RECT 25.695 6 25.905 6.85 ;
      RECT 25.72 6.85 25.88 7.1 ;
      RECT 26.23 4.6 26.39 4.85 ;
      RECT 26.205 4.85 26.415 5.7 ;
      RECT 26.23 5.7 26.39 7.1 ;
      RECT 26.74 4.6 26.9 6 ;
      RECT 26.715 6 26.925 6.85 ;
      RECT 26.74 6.85 26.9 7.1 ;
      RECT 27.25 4.6 27.41 4.85 ;
      RECT 27.225 4.85 27.435 5.7 ;
      RECT 27.25 5.7 27.41 7.1 ;
      RECT 27.76 4.6 27.92 6 ;
      RECT 27.735 6 27.945 6.85 ;
      RECT 27.76 6.85 27.92 7.1 ;
      RECT 28.27 4.6 28.43 4.85 ;
      RECT 28.245 4.85 28.455 5.7 ;
      RECT 28.27 5.7 28.43 7.1 ;
      RECT 28.78 4.6 28.94 6 ;
      RECT 28.755 6 28.965 6.85 ;
      RECT 28.78 6.85 28.94 7.1 ;
      RECT 29.29 4.6 29.45 4.85 ;
      RECT 29.265 4.85 29.475 5.7 ;
      RECT 29.29 5.7 29.45 7.1 ;
      RECT 29.8 4.6 29.96 6 ;
      RECT 29.775 6 29.985 6.85 ;
      RECT 29.8 6.85 29.96 7.1 ;
      RECT 30.31 4.6 30.47 4.85 ;
      RECT 30.285 4.85 30.495 5.7 ;
      RECT 30.31 5.7 30.47 7.1 ;
      RECT 30.82 4.6 30.98 6 ;
      RECT 30.795 6 31.005 6.85 ;
      RECT 30.82 6.85 30.98 7.1 ;
      RECT 31.33 4.6 31.49 4.85 ;
      RECT 31.305 4.85 31.515 5.7 ;
      RECT 31.33 5.7 31.49 7.1 ;
      RECT 31.84 4.6 32 6 ;
      RECT 31.815 6 32.025 6.85 ;
      RECT 31.84 6.85 32 7.1 ;
      RECT 42.81 4.6 42.97 6 ;
      RECT 42.785 6 42.995 6.85 ;
      RECT 42.81 6.85 42.97 7.1 ;
      RECT 43.83 4.6 43.99 6 ;
      RECT 43.805 6 44.015 6.85 ;
      RECT 43.83 6.85 43.99 7.1 ;
      RECT 54.8 4.6 54.96 4.85 ;
      RECT 54.775 4.85 54.985 5.7 ;
      RECT 54.8 5.7 54.96 7.1 ;
      RECT 55.31 4.6 55.47 6 ;
      RECT 55.285 6 55.495 6.85 ;
      RECT 55.31 6.85 55.47 7.1 ;
      RECT 55.82 4.6 55.98 4.85 ;
      RECT 55.795 4.85 56.005 5.7 ;
      RECT 55.82 5.7 55.98 7.1 ;
      RECT 56.33 4.6 56.49 6 ;
      RECT 56.305 6 56.515 6.85 ;
      RECT 56.33 6.85 56.49 7.1 ;
      RECT 56.84 4.6 57 4.85 ;
      RECT 56.815 4.85 57.025 5.7 ;
      RECT 56.84 5.7 57 7.1 ;
      RECT 57.35 4.6 57.51 6 ;
      RECT 57.325 6 57.535 6.85 ;
      RECT 57.35 6.85 57.51 7.1 ;
      RECT 57.86 4.6 58.02 4.85 ;
      RECT 57.835 4.85 58.045 5.7 ;
      RECT 57.86 5.7 58.02 7.1 ;
      RECT 58.37 4.6 58.53 6 ;
      RECT 58.345 6 58.555 6.85 ;
      RECT 58.37 6.85 58.53 7.1 ;
      RECT 58.88 4.6 59.04 4.85 ;
      RECT 58.855 4.85 59.065 5.7 ;
      RECT 58.88 5.7 59.04 7.1 ;
      RECT 59.39 4.6 59.55 6 ;
      RECT 59.365 6 59.575 6.85 ;
      RECT 59.39 6.85 59.55 7.1 ;
      RECT 59.9 4.6 60.06 4.85 ;
      RECT 59.875 4.85 60.085 5.7 ;
      RECT 59.9 5.7 60.06 7.1 ;
      RECT 60.41 4.6 60.57 6 ;
      RECT 60.385 6 60.595 6.85 ;
      RECT 60.41 6.85 60.57 7.1 ;
      RECT 60.92 4.6 61.08 4.85 ;
      RECT 60.895 4.85 61.105 5.7 ;
      RECT 60.92 5.7 61.08 7.1 ;
      RECT 61.43 4.6 61.59 6 ;
      RECT 61.405 6 61.615 6.85 ;
      RECT 61.43 6.85 61.59 7.1 ;
      RECT 61.94 4.6 62.1 4.85 ;
      RECT 61.915 4.85 62.125 5.7 ;
      RECT 61.94 5.7 62.1 7.1 ;
      RECT 62.45 4.6 62.61 6 ;
      RECT 62.425 6 62.635 6.85 ;
      RECT 62.45 6.85 62.61 7.1 ;
      RECT 62.96 4.6 63.12 4.85 ;
      RECT 62.935 4.85 63.145 5.7 ;
      RECT 62.96 5.7 63.12 7.1 ;
      RECT 63.47 4.6 63.63 6 ;
      RECT 63.445 6 63.655 6.85 ;
      RECT 63.47 6.85 63.63 7.1 ;
      RECT 65.37 4.6 65.53 4.85 ;
      RECT 65.345 4.85 65.555 5.7 ;
      RECT 65.37 5.7 65.53 7.1 ;
      RECT 65.88 4.6 66.04 6 ;
      RECT 65.855 6 66.065 6.85 ;
      RECT 65.88 6.85 66.04 7.1 ;
      RECT 66.39 4.6 66.55 4.85 ;
      RECT 66.365 4.85 66.575 5.7 ;
      RECT 66.39 5.7 66.55 7.1 ;
      RECT 66.9 4.6 67.06 6 ;
      RECT 66.875 6 67.085 6.85 ;
      RECT 66.9 6.85 67.06 7.1 ;
      RECT 67.41 4.6 67.57 4.85 ;
      RECT 67.385 4.85 67.595 5.7 ;
      RECT 67.41 5.7 67.57 7.1 ;
      RECT 67.92 4.6 68.08 6 ;
      RECT 67.895 6 68.105 6.85 ;
      RECT 67.92 6.85 68.08 7.1 ;
      RECT 68.43 4.6 68.59 4.85 ;
      RECT 68.405 4.85 68.615 5.7 ;
      RECT 68.43 5.7 68.59 7.1 ;
      RECT 68.94 4.6 69.1 6 ;
      RECT 68.915 6 69.125 6.85 ;
      RECT 68.94 6.85 69.1 7.1 ;
      RECT 69.45 4.6 69.61 4.85 ;
      RECT 69.425 4.85 69.635 5.7 ;
      RECT 69.45 5.7 69.61 7.1 ;
      RECT 69.96 4.6 70.12 6 ;
      RECT 69.935 6 70.145 6.85 ;
      RECT 69.96 6.85 70.12 7.1 ;
      RECT 70.47 4.6 70.63 4.85 ;
      RECT 70.445 4.85 70.655 5.7 ;
      RECT 70.47 5.7 70.63 7.1 ;
      RECT 70.98 4.6 71.14 6 ;
      RECT 70.955 6 71.165 6.85 ;
      RECT 70.98 6.85 71.14 7.1 ;
      RECT 71.49 4.6 71.65 4.85 ;
      RECT 71.465 4.85 71.675 5.7 ;
      RECT 71.49 5.7 71.65 7.1 ;
      RECT 72 4.6 72.16 6 ;
      RECT 71.975 6 72.185 6.85 ;
      RECT 72 6.85 72.16 7.1 ;
      RECT 72.51 4.6 72.67 4.85 ;
      RECT 72.485 4.85 72.695 5.7 ;
      RECT 72.51 5.7 72.67 7.1 ;
      RECT 73.02 4.6 73.18 6 ;
      RECT 72.995 6 73.205 6.85 ;
      RECT 73.02 6.85 73.18 7.1 ;
      RECT 73.53 4.6 73.69 4.85 ;
      RECT 73.505 4.85 73.715 5.7 ;
      RECT 73.53 5.7 73.69 7.1 ;
      RECT 74.04 4.6 74.2 6 ;
      RECT 74.015 6 74.225 6.85 ;
      RECT 74.04 6.85 74.2 7.1 ;
      RECT 42.505 7.31 44.295 7.91 ;
      RECT 12.805 7.31 21.225 7.91 ;
      RECT 16.215 7.91 17.815 8.21 ;
      RECT 15.235 7.91 15.695 8.42 ;
      RECT 23.375 7.31 31.795 7.91 ;
      RECT 26.785 7.91 28.385 8.21 ;
      RECT 28.905 7.91 29.365 8.42 ;
      RECT 55.005 7.31 63.425 7.91 ;
      RECT 58.415 7.91 60.015 8.21 ;
      RECT 57.435 7.91 57.895 8.42 ;
      RECT 65.575 7.31 73.995 7.91 ;
      RECT 68.985 7.91 70.585 8.21 ;
      RECT 71.105 7.91 71.565 8.42 ;
      RECT 15.235 12.24 15.695 12.54 ;
      RECT 28.905 12.24 29.365 12.54 ;
      RECT 57.435 12.24 57.895 12.54 ;
      RECT 71.105 12.24 71.565 12.54 ;
      RECT 0 0 1.2 0.6 ;
      RECT 3.2 0 86.8 0.6 ;
      RECT 42.8 0.6 44 3.6 ;
      RECT 0 0.6 1.8 4.09 ;
      RECT 11.185 3.79 11.955 4.09 ;
      RECT 32.645 3.79 33.415 4.09 ;
      RECT 42.23 3.6 44.57 4.09 ;
      RECT 53.385 3.79 54.155 4.09 ;
      RECT 74.845 3.79 75.615 4.09 ;
      RECT 85 0.6 86.8 4.09 ;
      RECT 0 4.09 12.23 4.39 ;
      RECT 32.37 4.09 54.43 4.39 ;
      RECT 74.57 4.09 86.8 4.39 ;
      RECT 42.23 4.39 44.57 4.4 ;
      RECT 10.91 4.39 12.23 4.61 ;
      RECT 32.37 4.39 33.69 4.61 ;
      RECT 53.11 4.39 54.43 4.61 ;
      RECT 74.57 4.39 75.89 4.61 ;
      RECT 10.98 4.61 11.14 7.1 ;
      RECT 11.49 4.61 11.65 7.1 ;
      RECT 12 4.61 12.16 7.1 ;
      RECT 32.44 4.61 32.6 7.1 ;
      RECT 32.95 4.61 33.11 7.1 ;
      RECT 33.46 4.61 33.62 7.1 ;
      RECT 42.3 4.4 42.46 7.1 ;
      RECT 43.32 4.4 43.48 7.1 ;
      RECT 44.34 4.4 44.5 7.1 ;
      RECT 53.18 4.61 53.34 7.1 ;
      RECT 53.69 4.61 53.85 7.1 ;
      RECT 54.2 4.61 54.36 7.1 ;
      RECT 74.64 4.61 74.8 7.1 ;
      RECT 75.15 4.61 75.31 7.1 ;
      RECT 75.66 4.61 75.82 7.1 ;
      RECT 0 4.39 1.8 29.84 ;
      RECT 42.8 8.3 44 29.84 ;
      RECT 85 4.39 86.8 29.84 ;
      RECT 0 29.84 2.2 31.24 ;
      RECT 42.4 29.84 44.4 31.24 ;
      RECT 84.6 29.84 86.8 31.24 ;
      RECT 0 31.24 86.8 31.84 ;
    LAYER Metal2 ;
      RECT 16.515 1 17.515 4.85 ;
      RECT 12.53 4.85 21.5 5.7 ;
      RECT 27.085 1 28.085 4.85 ;
      RECT 23.1 4.85 32.07 5.7 ;
      RECT 58.715 1 59.715 4.85 ;
      RECT 54.73 4.85 63.7 5.7 ;
      RECT 69.285 1 70.285 4.85 ;
      RECT 65.3 4.85 74.27 5.7 ;
      RECT 12.53 6 32.07 6.85 ;
      RECT 54.73 6 74.27 6.85 ;
      RECT 16.215 7.31 17.815 8.21 ;
      RECT 26.785 7.31 28.385 8.21 ;
      RECT 58.415 7.31 60.015 8.21 ;
      RECT 68.985 7.31 70.585 8.21 ;
      RECT 44.6 1 45.4 3 ;
      RECT 43 3 45.4 3.5 ;
      RECT 43 3.5 43.8 6 ;
      RECT 42.23 6 44.57 6.85 ;
      RECT 43 6.85 43.8 12.14 ;
      RECT 1.2 12.14 85.6 12.64 ;
      RECT 0.6 13.14 1.8 29.84 ;
      RECT 0.2 29.84 2.2 31.84 ;
      RECT 42.8 13.14 44 29.84 ;
      RECT 42.4 29.84 44.4 31.84 ;
      RECT 85 13.14 86.2 29.84 ;
      RECT 84.6 29.84 86.6 31.84 ;
    LAYER Metal3 ;
      RECT 42.9 1 43.9 1.4 ;
      RECT 1.2 1.4 85.6 2.4 ;
      RECT 21.8 2.4 22.8 6.85 ;
      RECT 64 2.4 65 6.85 ;
      RECT 16.215 7.31 17.815 8.21 ;
      RECT 26.785 7.31 28.385 8.21 ;
      RECT 58.415 7.31 60.015 8.21 ;
      RECT 68.985 7.31 70.585 8.21 ;
      RECT 0.6 8.3 1.8 29.84 ;
      RECT 0.2 29.84 2.2 31.84 ;
      RECT 42.8 8.3 44 29.84 ;
      RECT 42.4 29.84 44.4 31.84 ;
      RECT 85 8.3 86.2 29.84 ;
      RECT 84.6 29.84 86.6 31.84 ;
    LAYER Metal4 ;
      RECT 16.215 7.31 17.815 8.21 ;
      RECT 26.785 7.31 28.385 8.21 ;
      RECT 58.415 7.31 60.015 8.21 ;
      RECT 68.985 7.31 70.585 8.21 ;
      RECT 0.6 8.3 1.8 29.84 ;
      RECT 0.2 29.84 2.2 31.84 ;
      RECT 42.8 8.3 44 29.84 ;
      RECT 42.4 29.84 44.4 31.84 ;
      RECT 85 8.3 86.2 29.84 ;
      RECT 84.6 29.84 86.6 31.84 ;
    LAYER Metal5 ;
      RECT 16.215 7.31 17.815 13.64 ;
      RECT 4.7 13.64 21.3 30.24 ;
      RECT 26.785 7.31 28.385 13.64 ;
      RECT 23.3 13.64 39.9 30.24 ;
      RECT 58.415 7.31 60.015 13.64 ;
      RECT 46.9 13.64 63.5 30.24 ;
      RECT 68.985 7.31 70.585 13.64 ;
      RECT 65.5 13.64 82.1 30.24 ;
      RECT 0.6 8.3 1.8 29.84 ;
      RECT 0.2 29.84 2.2 31.84 ;
      RECT 42.8 8.3 44 29.84 ;
      RECT 42.4 29.84 44.4 31.84 ;
      RECT 85 8.3 86.2 29.84 ;
      RECT 84.6 29.84 86.6 31.84 ;
    LAYER TopMetal1 ;
      RECT 5.44 14.38 20.56 29.5 ;
      RECT 11 29.5 15 30.84 ;
      RECT 24.04 14.38 39.16 29.5 ;
      RECT 29.6 29.5 33.6 30.84 ;
      RECT 47.64 14.38 62.76 29.5 ;
      RECT 53.2 29.5 57.2 30.84 ;
      RECT 66.24 14.38 81.36 29.5 ;
      RECT 71.8 29.5 75.8 30.84 ;
      RECT 0.2 13.64 2.2 31.84 ;
      RECT 42.4 13.64 44.4 31.84 ;
      RECT 84.6 13.64 86.6 31.84 ;
  END
END qmixer

END LIBRARY
