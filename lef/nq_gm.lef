# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_gm
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 91.945 BY 81.315 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 78.465 66.265 79.065 67.465 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 79.665 44.435 80.265 45.635 ; 
        END 
    END TRACK 
    PIN CMT 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 80.865 42.035 81.465 43.235 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 82.065 42.035 82.665 43.235 ; 
        END 
    END VC 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 84.465 42.035 85.065 43.235 ; 
        END 
    END INN 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 85.665 73.025 86.265 74.225 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 86.865 71.6 87.465 72.8 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 88.065 42.035 88.665 43.235 ; 
        END 
    END INP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 2.03 78.835 89.915 79.285 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 80.685 91.765 81.135 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 91.765 0.63 ; 
            RECT 0.18 0.63 0.63 80.685 ; 
            RECT 0.18 80.685 91.765 81.135 ; 
            RECT 0.63 36.93 91.315 37.38 ; 
            RECT 0.63 42.035 91.315 42.485 ; 
            RECT 2.03 43.885 89.915 44.335 ; 
            RECT 2.03 44.335 2.48 78.835 ; 
            RECT 2.03 78.835 89.915 79.285 ; 
            RECT 2.48 50.105 89.465 50.555 ; 
            RECT 2.48 57.91 89.465 58.36 ; 
            RECT 2.48 65.715 89.465 66.165 ; 
            RECT 3.57 51.375 9.245 51.705 ; 
            RECT 3.57 51.375 9.245 56.43 ; 
            RECT 3.57 59.18 9.245 59.51 ; 
            RECT 3.57 59.18 9.245 64.235 ; 
            RECT 9.54 52.02 9.83 56.43 ; 
            RECT 9.54 59.825 9.83 64.235 ; 
            RECT 10.125 56.745 15.215 57.075 ; 
            RECT 10.125 64.55 15.215 64.88 ; 
            RECT 15.51 52.02 15.8 56.43 ; 
            RECT 15.51 59.825 15.8 64.235 ; 
            RECT 15.63 67.575 16.5 78 ; 
            RECT 15.63 77.67 16.5 78 ; 
            RECT 16.095 56.745 21.185 57.075 ; 
            RECT 16.095 64.55 21.185 64.88 ; 
            RECT 16.23 45.695 16.52 48.745 ; 
            RECT 16.74 48.94 20.13 49.27 ; 
            RECT 16.75 67.575 17.04 77.425 ; 
            RECT 17.29 77.67 17.62 78 ; 
            RECT 17.87 67.575 18.16 77.425 ; 
            RECT 18.41 77.67 18.74 78 ; 
            RECT 18.99 67.575 19.28 77.425 ; 
            RECT 19.53 77.67 19.86 78 ; 
            RECT 20.11 67.575 20.4 77.425 ; 
            RECT 20.35 45.695 20.64 48.745 ; 
            RECT 20.65 77.67 20.98 78 ; 
            RECT 21.23 67.575 21.52 77.425 ; 
            RECT 21.48 52.02 21.77 56.43 ; 
            RECT 21.48 59.825 21.77 64.235 ; 
            RECT 21.77 67.575 22.64 78 ; 
            RECT 21.77 77.67 22.64 78 ; 
            RECT 22.065 56.745 27.155 57.075 ; 
            RECT 22.065 64.55 27.155 64.88 ; 
            RECT 22.47 45.825 26.79 48.17 ; 
            RECT 22.47 47.84 26.79 48.17 ; 
            RECT 24.47 67.575 25.34 78 ; 
            RECT 24.47 77.67 25.34 78 ; 
            RECT 25.59 67.575 25.88 77.425 ; 
            RECT 26.13 77.67 26.46 78 ; 
            RECT 26.71 67.575 27 77.425 ; 
            RECT 27.09 45.825 27.38 47.515 ; 
            RECT 27.25 77.67 27.58 78 ; 
            RECT 27.45 52.02 27.74 56.43 ; 
            RECT 27.45 59.825 27.74 64.235 ; 
            RECT 27.68 45.17 31.41 45.5 ; 
            RECT 27.83 67.575 28.12 77.425 ; 
            RECT 28.035 56.745 33.125 57.075 ; 
            RECT 28.035 64.55 33.125 64.88 ; 
            RECT 28.37 77.67 28.7 78 ; 
            RECT 28.95 67.575 29.24 77.425 ; 
            RECT 29.49 77.67 29.82 78 ; 
            RECT 30.07 67.575 30.36 77.425 ; 
            RECT 30.61 67.575 31.48 78 ; 
            RECT 30.61 77.67 31.48 78 ; 
            RECT 31.71 45.825 32 47.515 ; 
            RECT 32.3 45.17 36.03 45.5 ; 
            RECT 32.815 2.405 84.19 2.855 ; 
            RECT 32.815 2.855 33.265 30.505 ; 
            RECT 32.815 30.505 84.19 30.955 ; 
            RECT 33.31 67.575 34.18 78 ; 
            RECT 33.31 77.67 34.18 78 ; 
            RECT 33.42 52.02 33.71 56.43 ; 
            RECT 33.42 59.825 33.71 64.235 ; 
            RECT 34.005 56.745 39.095 57.075 ; 
            RECT 34.005 64.55 39.095 64.88 ; 
            RECT 34.43 67.575 34.72 77.425 ; 
            RECT 34.64 4.23 82.365 4.68 ; 
            RECT 34.64 4.68 35.09 28.68 ; 
            RECT 34.64 28.68 82.365 29.13 ; 
            RECT 34.97 77.67 35.3 78 ; 
            RECT 35.55 67.575 35.84 77.425 ; 
            RECT 36.09 77.67 36.42 78 ; 
            RECT 36.33 45.825 36.62 47.515 ; 
            RECT 36.67 67.575 36.96 77.425 ; 
            RECT 36.92 45.17 40.65 45.5 ; 
            RECT 37.21 77.67 37.54 78 ; 
            RECT 37.79 67.575 38.08 77.425 ; 
            RECT 38.33 77.67 38.66 78 ; 
            RECT 38.91 67.575 39.2 77.425 ; 
            RECT 39.39 52.02 39.68 56.43 ; 
            RECT 39.39 59.825 39.68 64.235 ; 
            RECT 39.45 67.575 40.32 78 ; 
            RECT 39.45 77.67 40.32 78 ; 
            RECT 39.975 56.745 45.065 57.075 ; 
            RECT 39.975 64.55 45.065 64.88 ; 
            RECT 40.755 8.68 47.095 9.01 ; 
            RECT 40.755 8.68 47.095 13.045 ; 
            RECT 40.755 14.815 47.095 19.18 ; 
            RECT 40.755 18.85 47.095 19.18 ; 
            RECT 40.755 20.315 47.095 24.68 ; 
            RECT 40.755 24.35 47.095 24.68 ; 
            RECT 40.95 45.825 41.24 47.515 ; 
            RECT 41.54 45.17 45.27 45.5 ; 
            RECT 42.15 67.575 43.02 78 ; 
            RECT 42.15 77.67 43.02 78 ; 
            RECT 43.27 67.575 43.56 77.425 ; 
            RECT 43.81 77.67 44.14 78 ; 
            RECT 44.39 67.575 44.68 77.425 ; 
            RECT 44.93 77.67 45.26 78 ; 
            RECT 45.36 52.02 45.65 56.43 ; 
            RECT 45.36 59.825 45.65 64.235 ; 
            RECT 45.51 67.575 45.8 77.425 ; 
            RECT 45.57 45.825 45.86 47.515 ; 
            RECT 45.945 56.745 51.035 57.075 ; 
            RECT 45.945 64.55 51.035 64.88 ; 
            RECT 46.05 77.67 46.38 78 ; 
            RECT 46.16 45.17 49.89 45.5 ; 
            RECT 46.63 67.575 46.92 77.425 ; 
            RECT 47.17 77.67 47.5 78 ; 
            RECT 47.375 9.315 47.665 13.045 ; 
            RECT 47.375 14.815 47.665 18.545 ; 
            RECT 47.375 20.315 47.665 24.045 ; 
            RECT 47.75 67.575 48.04 77.425 ; 
            RECT 47.945 8.68 53.715 9.01 ; 
            RECT 47.945 18.85 53.715 19.18 ; 
            RECT 47.945 24.35 53.715 24.68 ; 
            RECT 48.29 67.575 49.16 78 ; 
            RECT 48.29 77.67 49.16 78 ; 
            RECT 50.19 45.825 50.48 47.515 ; 
            RECT 50.78 45.17 54.51 45.5 ; 
            RECT 50.99 67.575 51.86 78 ; 
            RECT 50.99 77.67 51.86 78 ; 
            RECT 51.33 52.02 51.62 56.43 ; 
            RECT 51.33 59.825 51.62 64.235 ; 
            RECT 51.915 56.745 57.005 57.075 ; 
            RECT 51.915 64.55 57.005 64.88 ; 
            RECT 52.11 67.575 52.4 77.425 ; 
            RECT 52.65 77.67 52.98 78 ; 
            RECT 53.23 67.575 53.52 77.425 ; 
            RECT 53.77 77.67 54.1 78 ; 
            RECT 53.995 9.315 54.285 13.045 ; 
            RECT 53.995 14.815 54.285 18.545 ; 
            RECT 53.995 20.315 54.285 24.045 ; 
            RECT 54.35 67.575 54.64 77.425 ; 
            RECT 54.565 13.35 60.335 13.68 ; 
            RECT 54.565 14.18 60.335 14.51 ; 
            RECT 54.565 19.68 60.335 20.01 ; 
            RECT 54.81 45.825 55.1 47.515 ; 
            RECT 54.89 77.67 55.22 78 ; 
            RECT 55.4 45.17 59.13 45.5 ; 
            RECT 55.47 67.575 55.76 77.425 ; 
            RECT 56.01 77.67 56.34 78 ; 
            RECT 56.59 67.575 56.88 77.425 ; 
            RECT 57.13 67.575 58 78 ; 
            RECT 57.13 77.67 58 78 ; 
            RECT 57.3 52.02 57.59 56.43 ; 
            RECT 57.3 59.825 57.59 64.235 ; 
            RECT 57.305 5.835 57.595 7.525 ; 
            RECT 57.305 25.835 57.595 27.525 ; 
            RECT 57.875 7.85 63.645 8.18 ; 
            RECT 57.875 25.18 63.645 25.51 ; 
            RECT 57.885 56.745 62.975 57.075 ; 
            RECT 57.885 64.55 62.975 64.88 ; 
            RECT 59.43 45.825 59.72 47.515 ; 
            RECT 59.83 67.575 60.7 78 ; 
            RECT 59.83 77.67 60.7 78 ; 
            RECT 60.02 45.17 63.75 45.5 ; 
            RECT 60.615 9.315 60.905 13.045 ; 
            RECT 60.615 14.815 60.905 18.545 ; 
            RECT 60.615 20.315 60.905 24.045 ; 
            RECT 60.95 38.2 63.25 38.53 ; 
            RECT 60.95 38.2 63.25 40.545 ; 
            RECT 60.95 67.575 61.24 77.425 ; 
            RECT 61.185 13.35 66.955 13.68 ; 
            RECT 61.185 14.18 66.955 14.51 ; 
            RECT 61.185 19.68 66.955 20.01 ; 
            RECT 61.49 77.67 61.82 78 ; 
            RECT 62.07 67.575 62.36 77.425 ; 
            RECT 62.61 77.67 62.94 78 ; 
            RECT 63.19 67.575 63.48 77.425 ; 
            RECT 63.27 52.02 63.56 56.43 ; 
            RECT 63.27 59.825 63.56 64.235 ; 
            RECT 63.57 38.855 63.86 40.545 ; 
            RECT 63.73 77.67 64.06 78 ; 
            RECT 63.855 56.745 68.945 57.075 ; 
            RECT 63.855 64.55 68.945 64.88 ; 
            RECT 63.925 5.835 64.215 7.525 ; 
            RECT 63.925 25.835 64.215 27.525 ; 
            RECT 64.05 45.825 64.34 47.515 ; 
            RECT 64.18 40.87 65.87 41.2 ; 
            RECT 64.31 67.575 64.6 77.425 ; 
            RECT 64.64 45.17 68.37 45.5 ; 
            RECT 64.85 77.67 65.18 78 ; 
            RECT 65.43 67.575 65.72 77.425 ; 
            RECT 65.97 67.575 66.84 78 ; 
            RECT 65.97 77.67 66.84 78 ; 
            RECT 66.19 38.855 66.48 40.545 ; 
            RECT 66.8 40.87 68.49 41.2 ; 
            RECT 67.235 9.315 67.525 13.045 ; 
            RECT 67.235 14.815 67.525 18.545 ; 
            RECT 67.235 20.315 67.525 24.045 ; 
            RECT 67.805 8.68 73.575 9.01 ; 
            RECT 67.805 18.85 73.575 19.18 ; 
            RECT 67.805 24.35 73.575 24.68 ; 
            RECT 68.67 45.825 68.96 47.515 ; 
            RECT 68.67 67.635 72.99 72 ; 
            RECT 68.67 71.67 72.99 72 ; 
            RECT 68.81 38.855 69.1 40.545 ; 
            RECT 69.24 52.02 69.53 56.43 ; 
            RECT 69.24 59.825 69.53 64.235 ; 
            RECT 69.26 45.17 72.99 45.5 ; 
            RECT 69.42 40.87 71.11 41.2 ; 
            RECT 69.825 56.745 74.915 57.075 ; 
            RECT 69.825 64.55 74.915 64.88 ; 
            RECT 71.43 38.855 71.72 40.545 ; 
            RECT 72.04 40.87 73.73 41.2 ; 
            RECT 73.29 45.825 73.58 47.515 ; 
            RECT 73.29 67.635 73.58 71.365 ; 
            RECT 73.855 9.315 74.145 13.045 ; 
            RECT 73.855 14.815 74.145 18.545 ; 
            RECT 73.855 20.315 74.145 24.045 ; 
            RECT 73.88 45.17 77.61 45.5 ; 
            RECT 73.88 67 77.61 67.33 ; 
            RECT 74.05 38.855 74.34 40.545 ; 
            RECT 74.425 8.68 80.765 9.01 ; 
            RECT 74.425 8.68 80.765 13.045 ; 
            RECT 74.425 14.18 80.765 14.51 ; 
            RECT 74.425 14.18 80.765 18.545 ; 
            RECT 74.425 20.315 80.765 24.68 ; 
            RECT 74.425 24.35 80.765 24.68 ; 
            RECT 74.66 40.87 76.35 41.2 ; 
            RECT 75.21 52.02 75.5 56.43 ; 
            RECT 75.21 59.825 75.5 64.235 ; 
            RECT 75.795 56.745 80.885 57.075 ; 
            RECT 75.795 64.55 80.885 64.88 ; 
            RECT 76.67 38.855 76.96 40.545 ; 
            RECT 77.28 40.87 78.97 41.2 ; 
            RECT 77.91 45.825 78.2 47.515 ; 
            RECT 77.91 67.635 78.2 71.365 ; 
            RECT 78.5 45.17 82.23 45.5 ; 
            RECT 78.5 67 82.23 67.33 ; 
            RECT 79.29 38.855 79.58 40.545 ; 
            RECT 79.9 40.87 81.59 41.2 ; 
            RECT 81.18 52.02 81.47 56.43 ; 
            RECT 81.18 59.825 81.47 64.235 ; 
            RECT 81.765 51.375 87.44 51.705 ; 
            RECT 81.765 51.375 87.44 56.43 ; 
            RECT 81.765 59.18 87.44 59.51 ; 
            RECT 81.765 59.18 87.44 64.235 ; 
            RECT 81.91 38.855 82.2 40.545 ; 
            RECT 81.915 4.68 82.365 28.68 ; 
            RECT 82.52 40.87 84.21 41.2 ; 
            RECT 82.53 45.825 82.82 47.515 ; 
            RECT 82.53 67.635 82.82 71.365 ; 
            RECT 83.12 45.825 87.44 48.17 ; 
            RECT 83.12 47.84 87.44 48.17 ; 
            RECT 83.12 67.635 87.44 72 ; 
            RECT 83.12 71.67 87.44 72 ; 
            RECT 83.74 2.855 84.19 30.505 ; 
            RECT 84.53 38.855 84.82 40.545 ; 
            RECT 85.14 38.2 87.44 38.53 ; 
            RECT 85.14 38.2 87.44 40.545 ; 
            RECT 89.465 44.335 89.915 78.835 ; 
            RECT 91.315 0.63 91.765 80.685 ; 
        LAYER met1 ;
            RECT 0.18 0.18 91.765 0.63 ; 
            RECT 0.18 0.63 0.63 80.685 ; 
            RECT 0.63 36.93 91.315 37.38 ; 
            RECT 0.63 42.035 91.315 42.485 ; 
            RECT 2.03 43.885 89.915 44.335 ; 
            RECT 2.03 44.335 2.48 78.835 ; 
            RECT 2.48 50.105 89.465 50.555 ; 
            RECT 2.48 57.91 89.465 58.36 ; 
            RECT 2.48 65.715 89.465 66.165 ; 
            RECT 3.555 52.1 3.875 56.35 ; 
            RECT 3.555 59.905 3.875 64.155 ; 
            RECT 9.525 52.1 9.845 56.35 ; 
            RECT 9.525 59.905 9.845 64.155 ; 
            RECT 10.185 56.765 88.505 57.055 ; 
            RECT 10.185 64.57 88.505 64.86 ; 
            RECT 15.495 52.1 15.815 56.35 ; 
            RECT 15.495 59.905 15.815 64.155 ; 
            RECT 15.615 67.675 15.935 77.325 ; 
            RECT 16.215 45.635 16.535 48.805 ; 
            RECT 16.735 67.675 17.055 77.325 ; 
            RECT 16.85 48.96 88.505 49.25 ; 
            RECT 17.31 77.69 88.505 77.98 ; 
            RECT 17.855 67.675 18.175 77.325 ; 
            RECT 18.975 67.675 19.295 77.325 ; 
            RECT 20.095 67.675 20.415 77.325 ; 
            RECT 20.335 45.635 20.655 48.805 ; 
            RECT 21.215 67.675 21.535 77.325 ; 
            RECT 21.465 52.1 21.785 56.35 ; 
            RECT 21.465 59.905 21.785 64.155 ; 
            RECT 22.335 67.675 22.655 77.325 ; 
            RECT 22.455 45.805 22.775 47.535 ; 
            RECT 24.455 67.675 24.775 77.325 ; 
            RECT 25.575 67.675 25.895 77.325 ; 
            RECT 26.695 67.675 27.015 77.325 ; 
            RECT 27.075 45.805 27.395 47.535 ; 
            RECT 27.435 52.1 27.755 56.35 ; 
            RECT 27.435 59.905 27.755 64.155 ; 
            RECT 27.78 45.19 88.505 45.48 ; 
            RECT 27.815 67.675 28.135 77.325 ; 
            RECT 28.935 67.675 29.255 77.325 ; 
            RECT 30.055 67.675 30.375 77.325 ; 
            RECT 31.175 67.675 31.495 77.325 ; 
            RECT 31.695 45.805 32.015 47.535 ; 
            RECT 32.815 2.405 84.19 2.855 ; 
            RECT 32.815 2.855 33.265 30.505 ; 
            RECT 32.815 30.505 84.19 30.955 ; 
            RECT 33.295 67.675 33.615 77.325 ; 
            RECT 33.405 52.1 33.725 56.35 ; 
            RECT 33.405 59.905 33.725 64.155 ; 
            RECT 34.415 67.675 34.735 77.325 ; 
            RECT 34.64 4.23 82.365 4.68 ; 
            RECT 34.64 4.68 35.09 28.68 ; 
            RECT 34.64 13.86 73.535 14 ; 
            RECT 34.64 19.36 73.535 19.5 ; 
            RECT 34.64 28.68 82.365 29.13 ; 
            RECT 35.535 67.675 35.855 77.325 ; 
            RECT 36.315 45.805 36.635 47.535 ; 
            RECT 36.655 67.675 36.975 77.325 ; 
            RECT 37.775 67.675 38.095 77.325 ; 
            RECT 38.43 7.87 73.535 8.99 ; 
            RECT 38.43 13.355 38.75 13.675 ; 
            RECT 38.43 13.37 73.535 13.66 ; 
            RECT 38.43 14.2 73.535 14.49 ; 
            RECT 38.43 18.855 38.75 19.175 ; 
            RECT 38.43 18.87 73.535 19.16 ; 
            RECT 38.43 19.7 73.535 19.99 ; 
            RECT 38.43 24.37 73.535 25.49 ; 
            RECT 38.43 24.77 38.75 25.09 ; 
            RECT 38.895 67.675 39.215 77.325 ; 
            RECT 39.375 52.1 39.695 56.35 ; 
            RECT 39.375 59.905 39.695 64.155 ; 
            RECT 39.43 8.27 39.75 8.59 ; 
            RECT 39.43 14.185 39.75 14.505 ; 
            RECT 39.43 19.685 39.75 20.005 ; 
            RECT 40.015 67.675 40.335 77.325 ; 
            RECT 40.74 9.415 41.06 12.945 ; 
            RECT 40.74 14.915 41.06 18.445 ; 
            RECT 40.74 20.415 41.06 23.945 ; 
            RECT 40.935 45.805 41.255 47.535 ; 
            RECT 42.135 67.675 42.455 77.325 ; 
            RECT 43.255 67.675 43.575 77.325 ; 
            RECT 44.375 67.675 44.695 77.325 ; 
            RECT 45.345 52.1 45.665 56.35 ; 
            RECT 45.345 59.905 45.665 64.155 ; 
            RECT 45.495 67.675 45.815 77.325 ; 
            RECT 45.555 45.805 45.875 47.535 ; 
            RECT 46.615 67.675 46.935 77.325 ; 
            RECT 47.36 9.415 47.68 12.945 ; 
            RECT 47.36 14.915 47.68 18.445 ; 
            RECT 47.36 20.415 47.68 23.945 ; 
            RECT 47.735 67.675 48.055 77.325 ; 
            RECT 48.855 67.675 49.175 77.325 ; 
            RECT 50.175 45.805 50.495 47.535 ; 
            RECT 50.975 67.675 51.295 77.325 ; 
            RECT 51.315 52.1 51.635 56.35 ; 
            RECT 51.315 59.905 51.635 64.155 ; 
            RECT 52.095 67.675 52.415 77.325 ; 
            RECT 53.215 67.675 53.535 77.325 ; 
            RECT 53.98 9.415 54.3 12.945 ; 
            RECT 53.98 14.915 54.3 18.445 ; 
            RECT 53.98 20.415 54.3 23.945 ; 
            RECT 54.335 67.675 54.655 77.325 ; 
            RECT 54.795 45.805 55.115 47.535 ; 
            RECT 55.455 67.675 55.775 77.325 ; 
            RECT 56.575 67.675 56.895 77.325 ; 
            RECT 57.285 52.1 57.605 56.35 ; 
            RECT 57.285 59.905 57.605 64.155 ; 
            RECT 57.29 5.815 57.61 7.545 ; 
            RECT 57.29 25.815 57.61 27.545 ; 
            RECT 57.695 67.675 58.015 77.325 ; 
            RECT 57.86 28.745 59.14 29.065 ; 
            RECT 57.86 36.995 59.14 37.315 ; 
            RECT 59.415 45.805 59.735 47.535 ; 
            RECT 59.815 67.675 60.135 77.325 ; 
            RECT 60.6 9.415 60.92 12.945 ; 
            RECT 60.6 14.915 60.92 18.445 ; 
            RECT 60.6 20.415 60.92 23.945 ; 
            RECT 60.935 38.835 61.255 40.565 ; 
            RECT 60.935 67.675 61.255 77.325 ; 
            RECT 62.055 67.675 62.375 77.325 ; 
            RECT 63.175 67.675 63.495 77.325 ; 
            RECT 63.255 52.1 63.575 56.35 ; 
            RECT 63.255 59.905 63.575 64.155 ; 
            RECT 63.555 38.835 63.875 40.565 ; 
            RECT 63.91 5.815 64.23 7.545 ; 
            RECT 63.91 25.815 64.23 27.545 ; 
            RECT 64.035 45.805 64.355 47.535 ; 
            RECT 64.16 40.89 88.505 41.18 ; 
            RECT 64.295 67.675 64.615 77.325 ; 
            RECT 65.415 67.675 65.735 77.325 ; 
            RECT 66.175 38.835 66.495 40.565 ; 
            RECT 66.535 67.675 66.855 77.325 ; 
            RECT 67.22 9.415 67.54 12.945 ; 
            RECT 67.22 14.915 67.54 18.445 ; 
            RECT 67.22 20.415 67.54 23.945 ; 
            RECT 68.655 45.805 68.975 47.535 ; 
            RECT 68.655 67.735 68.975 71.265 ; 
            RECT 68.795 38.835 69.115 40.565 ; 
            RECT 69.225 52.1 69.545 56.35 ; 
            RECT 69.225 59.905 69.545 64.155 ; 
            RECT 71.415 38.835 71.735 40.565 ; 
            RECT 73.275 45.805 73.595 47.535 ; 
            RECT 73.275 67.735 73.595 71.265 ; 
            RECT 73.84 9.415 74.16 12.945 ; 
            RECT 73.84 14.915 74.16 18.445 ; 
            RECT 73.84 20.415 74.16 23.945 ; 
            RECT 73.98 67.02 88.505 67.31 ; 
            RECT 74.035 38.835 74.355 40.565 ; 
            RECT 75.195 52.1 75.515 56.35 ; 
            RECT 75.195 59.905 75.515 64.155 ; 
            RECT 76.655 38.835 76.975 40.565 ; 
            RECT 77.895 45.805 78.215 47.535 ; 
            RECT 77.895 67.735 78.215 71.265 ; 
            RECT 79.275 38.835 79.595 40.565 ; 
            RECT 80.46 9.415 80.78 12.945 ; 
            RECT 80.46 14.915 80.78 18.445 ; 
            RECT 80.46 20.415 80.78 23.945 ; 
            RECT 81.165 52.1 81.485 56.35 ; 
            RECT 81.165 59.905 81.485 64.155 ; 
            RECT 81.895 38.835 82.215 40.565 ; 
            RECT 81.915 4.68 82.365 28.68 ; 
            RECT 81.98 6.04 82.3 7.32 ; 
            RECT 81.98 10.54 82.3 11.82 ; 
            RECT 81.98 16.04 82.3 17.32 ; 
            RECT 81.98 21.54 82.3 22.82 ; 
            RECT 81.98 26.04 82.3 27.32 ; 
            RECT 82.515 45.805 82.835 47.535 ; 
            RECT 82.515 67.735 82.835 71.265 ; 
            RECT 83.405 30.57 83.725 30.89 ; 
            RECT 83.405 43.95 83.725 44.27 ; 
            RECT 83.74 2.855 84.19 30.505 ; 
            RECT 84.515 38.835 84.835 40.565 ; 
            RECT 87.135 38.835 87.455 40.565 ; 
            RECT 87.135 45.805 87.455 47.535 ; 
            RECT 87.135 52.1 87.455 56.35 ; 
            RECT 87.135 59.905 87.455 64.155 ; 
            RECT 87.135 67.735 87.455 71.265 ; 
            RECT 88.345 40.875 88.665 41.195 ; 
            RECT 88.345 45.175 88.665 45.495 ; 
            RECT 88.345 48.945 88.665 49.265 ; 
            RECT 88.345 56.75 88.665 57.07 ; 
            RECT 88.345 64.555 88.665 64.875 ; 
            RECT 88.345 67.005 88.665 67.325 ; 
            RECT 88.345 77.675 88.665 77.995 ; 
            RECT 89.465 44.335 89.915 78.835 ; 
            RECT 91.315 0.63 91.765 80.685 ; 
        LAYER met2 ;
            RECT 0.18 39.56 0.63 40.84 ; 
            RECT 0.405 39.705 91.54 40.695 ; 
            RECT 2.03 45.545 2.48 46.825 ; 
            RECT 2.03 51.82 2.48 53.1 ; 
            RECT 2.03 59.625 2.48 60.905 ; 
            RECT 2.03 67.57 2.48 68.85 ; 
            RECT 2.255 45.685 89.69 46.685 ; 
            RECT 2.255 51.96 89.69 52.96 ; 
            RECT 2.255 59.765 89.69 60.765 ; 
            RECT 2.255 67.71 89.69 68.71 ; 
            RECT 3.555 52.26 88.825 52.66 ; 
            RECT 3.555 53.435 88.825 53.835 ; 
            RECT 3.555 54.61 88.825 55.01 ; 
            RECT 3.555 60.065 88.825 60.465 ; 
            RECT 3.555 61.24 88.825 61.64 ; 
            RECT 3.555 62.415 88.825 62.815 ; 
            RECT 15.615 68.01 88.825 68.41 ; 
            RECT 15.615 69.44 88.825 69.84 ; 
            RECT 15.615 70.87 88.825 71.27 ; 
            RECT 15.615 72.3 88.825 72.7 ; 
            RECT 15.615 73.725 88.825 74.125 ; 
            RECT 15.615 75.155 88.825 75.555 ; 
            RECT 16.215 45.985 88.825 46.385 ; 
            RECT 16.215 47.02 88.825 47.42 ; 
            RECT 20.335 48.05 88.825 48.45 ; 
            RECT 33.405 55.785 88.825 56.185 ; 
            RECT 33.405 63.59 88.825 63.99 ; 
            RECT 35.535 76.585 88.825 76.985 ; 
            RECT 35.89 5.81 64.23 6.21 ; 
            RECT 35.89 7.145 64.23 7.545 ; 
            RECT 35.89 25.81 64.23 26.21 ; 
            RECT 35.89 27.145 64.23 27.545 ; 
            RECT 36 32.73 76.555 33.13 ; 
            RECT 36 32.74 36.38 33.12 ; 
            RECT 37.09 15.145 74.16 15.545 ; 
            RECT 37.09 17.81 74.16 18.21 ; 
            RECT 37.2 35.73 77.755 36.13 ; 
            RECT 37.2 35.74 37.58 36.12 ; 
            RECT 38.4 13.325 38.78 13.705 ; 
            RECT 38.4 18.825 38.78 19.205 ; 
            RECT 38.4 24.74 38.78 25.12 ; 
            RECT 38.4 33.73 88.555 34.13 ; 
            RECT 38.4 33.74 38.78 34.12 ; 
            RECT 38.4 34.73 88.555 35.13 ; 
            RECT 39.4 8.24 39.78 8.62 ; 
            RECT 39.4 14.155 39.78 14.535 ; 
            RECT 39.4 19.655 39.78 20.035 ; 
            RECT 39.4 34.74 39.78 35.12 ; 
            RECT 40.74 10.98 82.44 11.38 ; 
            RECT 40.74 16.48 82.44 16.88 ; 
            RECT 40.74 21.98 82.44 22.38 ; 
            RECT 47.36 12.31 87.465 12.71 ; 
            RECT 47.36 20.645 87.465 21.045 ; 
            RECT 57.29 6.48 82.44 6.88 ; 
            RECT 57.29 26.48 82.44 26.88 ; 
            RECT 57.715 28.72 59.285 29.09 ; 
            RECT 57.715 36.97 59.285 37.34 ; 
            RECT 57.86 28.745 59.14 29.065 ; 
            RECT 57.86 36.995 59.14 37.315 ; 
            RECT 60.6 9.645 87.465 10.045 ; 
            RECT 60.6 23.31 87.465 23.71 ; 
            RECT 60.935 39 88.825 39.4 ; 
            RECT 60.935 40 88.825 40.4 ; 
            RECT 72.575 53.445 72.955 53.825 ; 
            RECT 72.575 61.25 72.955 61.63 ; 
            RECT 72.575 70.88 72.955 71.26 ; 
            RECT 73.775 55.795 74.155 56.175 ; 
            RECT 73.775 63.6 74.155 63.98 ; 
            RECT 73.775 76.595 74.155 76.975 ; 
            RECT 74.975 54.62 75.355 55 ; 
            RECT 74.975 62.425 75.355 62.805 ; 
            RECT 74.975 75.165 75.355 75.545 ; 
            RECT 76.175 32.74 76.555 33.12 ; 
            RECT 76.175 48.06 76.555 48.44 ; 
            RECT 76.175 48.905 88.825 49.305 ; 
            RECT 76.175 48.915 76.555 49.295 ; 
            RECT 76.175 77.635 88.825 78.035 ; 
            RECT 76.175 77.645 76.555 78.025 ; 
            RECT 77.375 35.74 77.755 36.12 ; 
            RECT 77.375 39.01 77.755 39.39 ; 
            RECT 77.375 47.03 77.755 47.41 ; 
            RECT 77.375 56.71 88.825 57.11 ; 
            RECT 77.375 56.72 77.755 57.1 ; 
            RECT 77.375 64.515 88.825 64.915 ; 
            RECT 77.375 64.525 77.755 64.905 ; 
            RECT 77.375 69.45 77.755 69.83 ; 
            RECT 78.575 66.965 88.825 67.365 ; 
            RECT 78.575 66.975 78.955 67.355 ; 
            RECT 79.775 45.135 88.825 45.535 ; 
            RECT 79.775 45.145 80.155 45.525 ; 
            RECT 80.975 40.835 88.825 41.235 ; 
            RECT 80.975 40.845 81.355 41.225 ; 
            RECT 81.98 6.04 82.3 7.32 ; 
            RECT 81.98 10.54 82.3 11.82 ; 
            RECT 81.98 16.04 82.3 17.32 ; 
            RECT 81.98 21.54 82.3 22.82 ; 
            RECT 81.98 26.04 82.3 27.32 ; 
            RECT 83.375 30.54 83.755 30.92 ; 
            RECT 83.375 43.92 83.755 44.3 ; 
            RECT 84.575 34.74 84.955 35.12 ; 
            RECT 85.765 23.85 86.165 26.25 ; 
            RECT 85.765 23.85 87.365 24.25 ; 
            RECT 85.775 25.86 86.155 26.24 ; 
            RECT 85.775 73.735 86.155 74.115 ; 
            RECT 86.975 23.86 87.355 24.24 ; 
            RECT 86.975 72.31 87.355 72.69 ; 
            RECT 88.175 33.74 88.555 34.12 ; 
            RECT 88.315 40.845 88.695 41.225 ; 
            RECT 88.315 45.145 88.695 45.525 ; 
            RECT 88.315 48.915 88.695 49.295 ; 
            RECT 88.315 56.72 88.695 57.1 ; 
            RECT 88.315 64.525 88.695 64.905 ; 
            RECT 88.315 66.975 88.695 67.355 ; 
            RECT 88.315 77.645 88.695 78.025 ; 
            RECT 88.345 40.835 88.825 41.235 ; 
            RECT 88.345 45.135 88.825 45.535 ; 
            RECT 88.345 48.905 88.825 49.305 ; 
            RECT 88.345 56.71 88.825 57.11 ; 
            RECT 88.345 64.515 88.825 64.915 ; 
            RECT 88.345 66.965 88.825 67.365 ; 
            RECT 88.345 77.635 88.825 78.035 ; 
            RECT 89.465 45.545 89.915 46.825 ; 
            RECT 89.465 51.82 89.915 53.1 ; 
            RECT 89.465 59.625 89.915 60.905 ; 
            RECT 89.465 67.57 89.915 68.85 ; 
            RECT 91.315 39.56 91.765 40.84 ; 
        LAYER met3 ;
            RECT 35.89 5.71 36.49 27.645 ; 
            RECT 35.89 27.045 36.49 33.23 ; 
            RECT 35.94 32.68 36.44 33.18 ; 
            RECT 37.09 15.045 37.69 18.31 ; 
            RECT 37.09 17.71 37.69 36.23 ; 
            RECT 37.14 35.68 37.64 36.18 ; 
            RECT 38.29 8.13 38.89 25.23 ; 
            RECT 38.29 24.63 38.89 34.23 ; 
            RECT 38.34 13.265 38.84 13.765 ; 
            RECT 38.34 18.765 38.84 19.265 ; 
            RECT 38.34 24.68 38.84 25.18 ; 
            RECT 38.34 33.68 38.84 34.18 ; 
            RECT 39.29 8.13 39.89 25.23 ; 
            RECT 39.29 24.63 39.89 35.23 ; 
            RECT 39.34 8.18 39.84 8.68 ; 
            RECT 39.34 14.095 39.84 14.595 ; 
            RECT 39.34 19.595 39.84 20.095 ; 
            RECT 39.34 34.68 39.84 35.18 ; 
            RECT 57.715 28.72 59.285 29.09 ; 
            RECT 57.715 36.97 59.285 37.34 ; 
            RECT 58.2 28.605 58.8 37.455 ; 
            RECT 72.465 53.335 73.065 71.37 ; 
            RECT 72.515 53.385 73.015 53.885 ; 
            RECT 72.515 61.19 73.015 61.69 ; 
            RECT 72.515 70.82 73.015 71.32 ; 
            RECT 73.665 55.685 74.265 77.085 ; 
            RECT 73.715 55.735 74.215 56.235 ; 
            RECT 73.715 63.54 74.215 64.04 ; 
            RECT 73.715 76.535 74.215 77.035 ; 
            RECT 74.865 54.51 75.465 75.655 ; 
            RECT 74.915 54.56 75.415 55.06 ; 
            RECT 74.915 62.365 75.415 62.865 ; 
            RECT 74.915 75.105 75.415 75.605 ; 
            RECT 76.065 32.63 76.665 78.135 ; 
            RECT 76.115 32.68 76.615 33.18 ; 
            RECT 76.115 48 76.615 48.5 ; 
            RECT 76.115 48.855 76.615 49.355 ; 
            RECT 76.115 77.585 76.615 78.085 ; 
            RECT 77.265 35.63 77.865 69.94 ; 
            RECT 77.315 35.68 77.815 36.18 ; 
            RECT 77.315 38.95 77.815 39.45 ; 
            RECT 77.315 46.97 77.815 47.47 ; 
            RECT 77.315 56.66 77.815 57.16 ; 
            RECT 77.315 64.465 77.815 64.965 ; 
            RECT 77.315 69.39 77.815 69.89 ; 
            RECT 78.515 66.915 79.015 67.415 ; 
            RECT 79.715 45.085 80.215 45.585 ; 
            RECT 80.865 40.735 81.465 43.235 ; 
            RECT 80.915 40.785 81.415 41.285 ; 
            RECT 82.065 41.735 82.665 43.235 ; 
            RECT 83.265 30.43 83.865 44.41 ; 
            RECT 83.315 30.48 83.815 30.98 ; 
            RECT 83.315 43.86 83.815 44.36 ; 
            RECT 84.465 34.63 85.065 43.235 ; 
            RECT 84.515 34.68 85.015 35.18 ; 
            RECT 85.665 12.21 86.265 25.35 ; 
            RECT 85.665 24.75 87.465 25.35 ; 
            RECT 85.665 25.75 86.265 26.95 ; 
            RECT 85.665 26.05 86.265 74.225 ; 
            RECT 85.715 25.8 86.215 26.3 ; 
            RECT 85.715 73.675 86.215 74.175 ; 
            RECT 86.865 9.545 87.465 24.35 ; 
            RECT 86.865 24.75 87.465 26.95 ; 
            RECT 86.865 26.05 87.465 72.8 ; 
            RECT 86.915 23.8 87.415 24.3 ; 
            RECT 86.915 72.25 87.415 72.75 ; 
            RECT 88.065 33.63 88.665 43.235 ; 
            RECT 88.115 33.68 88.615 34.18 ; 
    END 
END nq_gm 
END LIBRARY 

