# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_gm
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 110.335 BY 111.13 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 96.56 64.985 97.16 66.185 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 97.76 57.88 98.36 59.08 ; 
        END 
    END TRACK 
    PIN CMT 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 98.96 46.94 99.56 48.14 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 100.16 46.94 100.76 48.14 ; 
        END 
    END VC 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 102.56 46.94 103.16 48.14 ; 
        END 
    END INN 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 103.76 101.47 104.36 102.67 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 104.96 98.61 105.56 99.81 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 106.16 46.94 106.76 48.14 ; 
        END 
    END INP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.975 108.705 89.86 109.155 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 110.555 110.21 111.005 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 110.555 ; 
            RECT 0.125 110.555 110.21 111.005 ; 
            RECT 0.575 23.145 109.76 23.595 ; 
            RECT 0.575 30.25 109.76 30.7 ; 
            RECT 0.575 35.035 109.76 35.485 ; 
            RECT 0.575 39.82 109.76 40.27 ; 
            RECT 0.575 46.94 109.76 47.39 ; 
            RECT 1.975 48.79 89.86 49.24 ; 
            RECT 1.975 49.24 2.425 108.705 ; 
            RECT 1.975 108.705 89.86 109.155 ; 
            RECT 2.425 54.675 89.41 55.125 ; 
            RECT 2.425 59.78 89.41 60.23 ; 
            RECT 2.425 66.885 89.41 67.335 ; 
            RECT 2.425 74.69 89.41 75.14 ; 
            RECT 2.425 82.495 89.41 82.945 ; 
            RECT 2.425 95.6 89.41 96.05 ; 
            RECT 3.515 68.155 9.19 68.485 ; 
            RECT 3.515 68.155 9.19 73.21 ; 
            RECT 3.515 75.96 9.19 76.29 ; 
            RECT 3.515 75.96 9.19 81.015 ; 
            RECT 9.485 68.8 9.775 73.21 ; 
            RECT 9.485 76.605 9.775 81.015 ; 
            RECT 10.07 73.525 15.16 73.855 ; 
            RECT 10.07 81.33 15.16 81.66 ; 
            RECT 15.455 68.8 15.745 73.21 ; 
            RECT 15.455 76.605 15.745 81.015 ; 
            RECT 16.04 73.525 21.13 73.855 ; 
            RECT 16.04 81.33 21.13 81.66 ; 
            RECT 21.425 68.8 21.715 73.21 ; 
            RECT 21.425 76.605 21.715 81.015 ; 
            RECT 22.01 73.525 27.1 73.855 ; 
            RECT 22.01 81.33 27.1 81.66 ; 
            RECT 22.415 55.945 26.735 56.275 ; 
            RECT 22.415 55.945 26.735 58.29 ; 
            RECT 27.035 56.6 27.325 58.29 ; 
            RECT 27.395 68.8 27.685 73.21 ; 
            RECT 27.395 76.605 27.685 81.015 ; 
            RECT 27.625 58.615 31.355 58.945 ; 
            RECT 27.98 73.525 33.07 73.855 ; 
            RECT 27.98 81.33 33.07 81.66 ; 
            RECT 31.655 56.6 31.945 58.29 ; 
            RECT 32.245 58.615 35.975 58.945 ; 
            RECT 33.365 68.8 33.655 73.21 ; 
            RECT 33.365 76.605 33.655 81.015 ; 
            RECT 33.95 73.525 39.04 73.855 ; 
            RECT 33.95 81.33 39.04 81.66 ; 
            RECT 36.275 56.6 36.565 58.29 ; 
            RECT 36.865 58.615 40.595 58.945 ; 
            RECT 39.335 68.8 39.625 73.21 ; 
            RECT 39.335 76.605 39.625 81.015 ; 
            RECT 39.92 73.525 45.01 73.855 ; 
            RECT 39.92 81.33 45.01 81.66 ; 
            RECT 40.895 56.6 41.185 58.29 ; 
            RECT 41.485 58.615 45.215 58.945 ; 
            RECT 45.305 68.8 45.595 73.21 ; 
            RECT 45.305 76.605 45.595 81.015 ; 
            RECT 45.515 56.6 45.805 58.29 ; 
            RECT 45.89 73.525 50.98 73.855 ; 
            RECT 45.89 81.33 50.98 81.66 ; 
            RECT 46.105 58.615 49.835 58.945 ; 
            RECT 47.375 41.74 53.715 46.105 ; 
            RECT 47.375 45.775 53.715 46.105 ; 
            RECT 50.135 56.6 50.425 58.29 ; 
            RECT 50.725 58.615 54.455 58.945 ; 
            RECT 51.275 68.8 51.565 73.21 ; 
            RECT 51.275 76.605 51.565 81.015 ; 
            RECT 51.86 73.525 56.95 73.855 ; 
            RECT 51.86 81.33 56.95 81.66 ; 
            RECT 53.31 2.35 102.285 2.8 ; 
            RECT 53.31 2.8 53.76 18.72 ; 
            RECT 53.31 18.72 102.285 19.17 ; 
            RECT 53.995 41.74 54.285 45.47 ; 
            RECT 54.565 45.775 60.335 46.105 ; 
            RECT 54.755 56.6 55.045 58.29 ; 
            RECT 55.135 4.175 100.46 4.625 ; 
            RECT 55.135 4.625 55.585 16.895 ; 
            RECT 55.135 16.895 100.46 17.345 ; 
            RECT 55.345 58.615 59.075 58.945 ; 
            RECT 57.245 68.8 57.535 73.21 ; 
            RECT 57.245 76.605 57.535 81.015 ; 
            RECT 57.83 73.525 62.92 73.855 ; 
            RECT 57.83 81.33 62.92 81.66 ; 
            RECT 58.85 5.56 65.19 5.89 ; 
            RECT 58.85 5.56 65.19 9.925 ; 
            RECT 58.85 11.595 65.19 15.96 ; 
            RECT 58.85 15.63 65.19 15.96 ; 
            RECT 59.375 56.6 59.665 58.29 ; 
            RECT 59.965 58.615 63.695 58.945 ; 
            RECT 60.215 83.765 61.085 84.095 ; 
            RECT 60.215 83.765 61.085 94.19 ; 
            RECT 60.215 96.87 61.085 97.2 ; 
            RECT 60.215 96.87 61.085 107.295 ; 
            RECT 60.615 41.74 60.905 45.47 ; 
            RECT 61.185 41.105 66.955 41.435 ; 
            RECT 61.335 84.34 61.625 94.19 ; 
            RECT 61.335 97.445 61.625 107.295 ; 
            RECT 61.875 94.435 62.205 94.765 ; 
            RECT 61.875 107.54 62.205 107.87 ; 
            RECT 62.455 84.34 62.745 94.19 ; 
            RECT 62.455 97.445 62.745 107.295 ; 
            RECT 62.995 94.435 63.325 94.765 ; 
            RECT 62.995 107.54 63.325 107.87 ; 
            RECT 63.215 68.8 63.505 73.21 ; 
            RECT 63.215 76.605 63.505 81.015 ; 
            RECT 63.575 84.34 63.865 94.19 ; 
            RECT 63.575 97.445 63.865 107.295 ; 
            RECT 63.8 73.525 68.89 73.855 ; 
            RECT 63.8 81.33 68.89 81.66 ; 
            RECT 63.995 56.6 64.285 58.29 ; 
            RECT 64.115 83.765 64.985 84.095 ; 
            RECT 64.115 83.765 65.565 84.095 ; 
            RECT 64.115 83.765 65.565 94.19 ; 
            RECT 64.115 96.87 64.985 97.2 ; 
            RECT 64.115 96.87 65.565 97.2 ; 
            RECT 64.115 96.87 65.565 107.295 ; 
            RECT 64.585 58.615 68.315 58.945 ; 
            RECT 65.47 6.195 65.76 9.925 ; 
            RECT 65.47 11.595 65.76 15.325 ; 
            RECT 65.815 84.34 66.105 94.19 ; 
            RECT 65.815 97.445 66.105 107.295 ; 
            RECT 66.04 10.23 71.81 10.56 ; 
            RECT 66.04 15.63 71.81 15.96 ; 
            RECT 66.355 94.435 66.685 94.765 ; 
            RECT 66.355 107.54 66.685 107.87 ; 
            RECT 66.935 84.34 67.225 94.19 ; 
            RECT 66.935 97.445 67.225 107.295 ; 
            RECT 67.235 41.74 67.525 45.47 ; 
            RECT 67.475 94.435 67.805 94.765 ; 
            RECT 67.475 107.54 67.805 107.87 ; 
            RECT 67.805 41.105 73.575 41.435 ; 
            RECT 68.055 84.34 68.345 94.19 ; 
            RECT 68.055 97.445 68.345 107.295 ; 
            RECT 68.595 83.765 69.465 84.095 ; 
            RECT 68.595 83.765 70.045 84.095 ; 
            RECT 68.595 83.765 70.045 94.19 ; 
            RECT 68.595 96.87 69.465 97.2 ; 
            RECT 68.595 96.87 70.045 97.2 ; 
            RECT 68.595 96.87 70.045 107.295 ; 
            RECT 68.615 56.6 68.905 58.29 ; 
            RECT 68.615 61.05 72.935 61.38 ; 
            RECT 68.615 61.05 72.935 65.415 ; 
            RECT 69.185 68.8 69.475 73.21 ; 
            RECT 69.185 76.605 69.475 81.015 ; 
            RECT 69.205 58.615 72.935 58.945 ; 
            RECT 69.77 73.525 74.86 73.855 ; 
            RECT 69.77 81.33 74.86 81.66 ; 
            RECT 70.295 84.34 70.585 94.19 ; 
            RECT 70.295 97.445 70.585 107.295 ; 
            RECT 70.835 94.435 71.165 94.765 ; 
            RECT 70.835 107.54 71.165 107.87 ; 
            RECT 71.375 24.415 73.675 24.745 ; 
            RECT 71.375 24.415 73.675 28.78 ; 
            RECT 71.415 84.34 71.705 94.19 ; 
            RECT 71.415 97.445 71.705 107.295 ; 
            RECT 71.955 94.435 72.285 94.765 ; 
            RECT 71.955 107.54 72.285 107.87 ; 
            RECT 72.09 6.195 72.38 9.925 ; 
            RECT 72.09 11.595 72.38 15.325 ; 
            RECT 72.535 84.34 72.825 94.19 ; 
            RECT 72.535 97.445 72.825 107.295 ; 
            RECT 72.66 5.56 78.43 5.89 ; 
            RECT 72.66 10.96 78.43 11.29 ; 
            RECT 73.075 83.765 73.945 84.095 ; 
            RECT 73.075 83.765 74.525 84.095 ; 
            RECT 73.075 83.765 74.525 94.19 ; 
            RECT 73.075 96.87 73.945 97.2 ; 
            RECT 73.075 96.87 74.525 97.2 ; 
            RECT 73.075 96.87 74.525 107.295 ; 
            RECT 73.235 56.6 73.525 58.29 ; 
            RECT 73.235 61.685 73.525 65.415 ; 
            RECT 73.825 58.615 77.555 58.945 ; 
            RECT 73.825 65.72 77.555 66.05 ; 
            RECT 73.855 41.74 74.145 45.47 ; 
            RECT 73.995 25.05 74.285 28.78 ; 
            RECT 74.425 45.775 80.195 46.105 ; 
            RECT 74.605 29.085 76.295 29.415 ; 
            RECT 74.775 84.34 75.065 94.19 ; 
            RECT 74.775 97.445 75.065 107.295 ; 
            RECT 75.155 68.8 75.445 73.21 ; 
            RECT 75.155 76.605 75.445 81.015 ; 
            RECT 75.315 94.435 75.645 94.765 ; 
            RECT 75.315 107.54 75.645 107.87 ; 
            RECT 75.74 73.525 80.83 73.855 ; 
            RECT 75.74 81.33 80.83 81.66 ; 
            RECT 75.895 84.34 76.185 94.19 ; 
            RECT 75.895 97.445 76.185 107.295 ; 
            RECT 76.435 94.435 76.765 94.765 ; 
            RECT 76.435 107.54 76.765 107.87 ; 
            RECT 76.615 25.05 76.905 28.78 ; 
            RECT 77.015 84.34 77.305 94.19 ; 
            RECT 77.015 97.445 77.305 107.295 ; 
            RECT 77.225 29.085 78.915 29.415 ; 
            RECT 77.555 83.765 78.425 84.095 ; 
            RECT 77.555 83.765 79.005 84.095 ; 
            RECT 77.555 83.765 79.005 94.19 ; 
            RECT 77.555 96.87 78.425 97.2 ; 
            RECT 77.555 96.87 79.005 97.2 ; 
            RECT 77.555 96.87 79.005 107.295 ; 
            RECT 77.855 56.6 78.145 58.29 ; 
            RECT 77.855 61.685 78.145 65.415 ; 
            RECT 78.445 58.615 82.175 58.945 ; 
            RECT 78.445 65.72 82.175 66.05 ; 
            RECT 78.71 6.195 79 9.925 ; 
            RECT 78.71 11.595 79 15.325 ; 
            RECT 79.235 25.05 79.525 28.78 ; 
            RECT 79.255 84.34 79.545 94.19 ; 
            RECT 79.255 97.445 79.545 107.295 ; 
            RECT 79.28 5.56 85.05 5.89 ; 
            RECT 79.28 10.96 85.05 11.29 ; 
            RECT 79.795 94.435 80.125 94.765 ; 
            RECT 79.795 107.54 80.125 107.87 ; 
            RECT 79.845 29.085 81.535 29.415 ; 
            RECT 80.375 84.34 80.665 94.19 ; 
            RECT 80.375 97.445 80.665 107.295 ; 
            RECT 80.475 31.855 80.765 33.545 ; 
            RECT 80.475 36.64 80.765 38.33 ; 
            RECT 80.475 41.74 80.765 45.47 ; 
            RECT 80.915 94.435 81.245 94.765 ; 
            RECT 80.915 107.54 81.245 107.87 ; 
            RECT 81.045 33.87 86.815 34.2 ; 
            RECT 81.045 38.655 86.815 38.985 ; 
            RECT 81.045 41.74 87.385 46.105 ; 
            RECT 81.045 45.775 87.385 46.105 ; 
            RECT 81.125 68.8 81.415 73.21 ; 
            RECT 81.125 76.605 81.415 81.015 ; 
            RECT 81.495 84.34 81.785 94.19 ; 
            RECT 81.495 97.445 81.785 107.295 ; 
            RECT 81.71 68.155 87.385 68.485 ; 
            RECT 81.71 68.155 87.385 73.21 ; 
            RECT 81.71 75.96 87.385 76.29 ; 
            RECT 81.71 75.96 87.385 81.015 ; 
            RECT 81.855 25.05 82.145 28.78 ; 
            RECT 82.035 83.765 82.905 84.095 ; 
            RECT 82.035 83.765 83.485 84.095 ; 
            RECT 82.035 83.765 83.485 94.19 ; 
            RECT 82.035 96.87 82.905 97.2 ; 
            RECT 82.035 96.87 83.485 97.2 ; 
            RECT 82.035 96.87 83.485 107.295 ; 
            RECT 82.465 29.085 84.155 29.415 ; 
            RECT 82.475 56.6 82.765 58.29 ; 
            RECT 82.475 61.685 82.765 65.415 ; 
            RECT 82.975 50.265 83.265 53.315 ; 
            RECT 83.065 55.945 87.385 56.275 ; 
            RECT 83.065 55.945 87.385 58.29 ; 
            RECT 83.065 61.05 87.385 61.38 ; 
            RECT 83.065 61.05 87.385 65.415 ; 
            RECT 83.485 53.51 86.875 53.84 ; 
            RECT 83.735 84.34 84.025 94.19 ; 
            RECT 83.735 97.445 84.025 107.295 ; 
            RECT 84.275 94.435 84.605 94.765 ; 
            RECT 84.275 107.54 84.605 107.87 ; 
            RECT 84.475 25.05 84.765 28.78 ; 
            RECT 84.855 84.34 85.145 94.19 ; 
            RECT 84.855 97.445 85.145 107.295 ; 
            RECT 85.085 24.415 87.385 24.745 ; 
            RECT 85.085 24.415 87.385 28.78 ; 
            RECT 85.33 6.195 85.62 9.925 ; 
            RECT 85.33 11.595 85.62 15.325 ; 
            RECT 85.395 94.435 85.725 94.765 ; 
            RECT 85.395 107.54 85.725 107.87 ; 
            RECT 85.9 10.23 91.67 10.56 ; 
            RECT 85.9 15.63 91.67 15.96 ; 
            RECT 85.975 84.34 86.265 94.19 ; 
            RECT 85.975 97.445 86.265 107.295 ; 
            RECT 86.515 83.765 87.385 84.095 ; 
            RECT 86.515 83.765 87.385 94.19 ; 
            RECT 86.515 96.87 87.385 97.2 ; 
            RECT 86.515 96.87 87.385 107.295 ; 
            RECT 87.095 31.855 87.385 33.545 ; 
            RECT 87.095 36.64 87.385 38.33 ; 
            RECT 87.095 50.265 87.385 53.315 ; 
            RECT 89.41 49.24 89.86 108.705 ; 
            RECT 91.95 6.195 92.24 9.925 ; 
            RECT 91.95 11.595 92.24 15.325 ; 
            RECT 92.52 5.56 98.86 5.89 ; 
            RECT 92.52 5.56 98.86 9.925 ; 
            RECT 92.52 11.595 98.86 15.96 ; 
            RECT 92.52 15.63 98.86 15.96 ; 
            RECT 100.01 4.625 100.46 16.895 ; 
            RECT 101.835 2.8 102.285 18.72 ; 
            RECT 109.76 0.575 110.21 110.555 ; 
        LAYER met1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 110.555 ; 
            RECT 0.19 25.755 0.51 26.075 ; 
            RECT 0.19 32.04 0.51 32.36 ; 
            RECT 0.19 36.825 0.51 37.145 ; 
            RECT 0.19 42.445 0.51 42.765 ; 
            RECT 0.575 23.145 109.76 23.595 ; 
            RECT 0.575 30.25 109.76 30.7 ; 
            RECT 0.575 35.035 109.76 35.485 ; 
            RECT 0.575 39.82 109.76 40.27 ; 
            RECT 0.575 46.94 109.76 47.39 ; 
            RECT 1.975 48.79 89.86 49.24 ; 
            RECT 1.975 49.24 2.425 108.705 ; 
            RECT 2.04 50.855 2.36 51.175 ; 
            RECT 2.04 56.785 2.36 57.105 ; 
            RECT 2.04 62.39 2.36 62.71 ; 
            RECT 2.04 69.08 2.36 69.4 ; 
            RECT 2.04 76.885 2.36 77.205 ; 
            RECT 2.04 84.815 2.36 85.135 ; 
            RECT 2.04 97.92 2.36 98.24 ; 
            RECT 2.425 54.675 89.41 55.125 ; 
            RECT 2.425 59.78 89.41 60.23 ; 
            RECT 2.425 66.885 89.41 67.335 ; 
            RECT 2.425 74.69 89.41 75.14 ; 
            RECT 2.425 82.495 89.41 82.945 ; 
            RECT 2.425 95.6 89.41 96.05 ; 
            RECT 3.5 68.88 3.82 73.13 ; 
            RECT 3.5 76.685 3.82 80.935 ; 
            RECT 9.47 68.88 9.79 73.13 ; 
            RECT 9.47 76.685 9.79 80.935 ; 
            RECT 10.13 73.545 88.45 73.835 ; 
            RECT 10.13 81.35 88.45 81.64 ; 
            RECT 15.44 68.88 15.76 73.13 ; 
            RECT 15.44 76.685 15.76 80.935 ; 
            RECT 21.41 68.88 21.73 73.13 ; 
            RECT 21.41 76.685 21.73 80.935 ; 
            RECT 22.4 56.58 22.72 58.31 ; 
            RECT 27.02 56.58 27.34 58.31 ; 
            RECT 27.38 68.88 27.7 73.13 ; 
            RECT 27.38 76.685 27.7 80.935 ; 
            RECT 27.725 58.635 88.45 58.925 ; 
            RECT 31.64 56.58 31.96 58.31 ; 
            RECT 33.35 68.88 33.67 73.13 ; 
            RECT 33.35 76.685 33.67 80.935 ; 
            RECT 36.26 56.58 36.58 58.31 ; 
            RECT 39.32 68.88 39.64 73.13 ; 
            RECT 39.32 76.685 39.64 80.935 ; 
            RECT 40.88 56.58 41.2 58.31 ; 
            RECT 45.29 68.88 45.61 73.13 ; 
            RECT 45.29 76.685 45.61 80.935 ; 
            RECT 45.5 56.58 45.82 58.31 ; 
            RECT 47.36 41.84 47.68 45.37 ; 
            RECT 50.12 56.58 50.44 58.31 ; 
            RECT 51.26 68.88 51.58 73.13 ; 
            RECT 51.26 76.685 51.58 80.935 ; 
            RECT 53.31 2.35 102.285 2.8 ; 
            RECT 53.31 2.8 53.76 18.72 ; 
            RECT 53.31 18.72 102.285 19.17 ; 
            RECT 53.98 41.84 54.3 45.37 ; 
            RECT 54.605 45.795 88.45 46.085 ; 
            RECT 54.74 56.58 55.06 58.31 ; 
            RECT 55.135 4.175 100.46 4.625 ; 
            RECT 55.135 4.625 55.585 16.895 ; 
            RECT 55.135 16.895 100.46 17.345 ; 
            RECT 56.525 5.565 56.845 5.885 ; 
            RECT 56.525 5.58 85.01 5.87 ; 
            RECT 56.525 15.635 56.845 15.955 ; 
            RECT 56.525 15.65 91.63 15.94 ; 
            RECT 57.23 68.88 57.55 73.13 ; 
            RECT 57.23 76.685 57.55 80.935 ; 
            RECT 57.525 10.25 91.63 11.27 ; 
            RECT 57.525 10.6 57.845 10.92 ; 
            RECT 58.835 6.295 59.155 9.825 ; 
            RECT 58.835 11.695 59.155 15.225 ; 
            RECT 59.36 56.58 59.68 58.31 ; 
            RECT 60.2 84.44 60.52 94.09 ; 
            RECT 60.2 97.545 60.52 107.195 ; 
            RECT 60.6 41.84 60.92 45.37 ; 
            RECT 61.225 41.125 88.45 41.415 ; 
            RECT 61.32 84.44 61.64 94.09 ; 
            RECT 61.32 97.545 61.64 107.195 ; 
            RECT 61.895 94.455 88.45 94.745 ; 
            RECT 61.895 107.56 88.45 107.85 ; 
            RECT 62.44 84.44 62.76 94.09 ; 
            RECT 62.44 97.545 62.76 107.195 ; 
            RECT 63.2 68.88 63.52 73.13 ; 
            RECT 63.2 76.685 63.52 80.935 ; 
            RECT 63.56 84.44 63.88 94.09 ; 
            RECT 63.56 97.545 63.88 107.195 ; 
            RECT 63.98 56.58 64.3 58.31 ; 
            RECT 64.68 84.44 65 94.09 ; 
            RECT 64.68 97.545 65 107.195 ; 
            RECT 65.455 6.295 65.775 9.825 ; 
            RECT 65.455 11.695 65.775 15.225 ; 
            RECT 65.8 84.44 66.12 94.09 ; 
            RECT 65.8 97.545 66.12 107.195 ; 
            RECT 66.92 84.44 67.24 94.09 ; 
            RECT 66.92 97.545 67.24 107.195 ; 
            RECT 67.22 41.84 67.54 45.37 ; 
            RECT 68.04 84.44 68.36 94.09 ; 
            RECT 68.04 97.545 68.36 107.195 ; 
            RECT 68.6 56.58 68.92 58.31 ; 
            RECT 68.6 61.785 68.92 65.315 ; 
            RECT 69.16 84.44 69.48 94.09 ; 
            RECT 69.16 97.545 69.48 107.195 ; 
            RECT 69.17 68.88 69.49 73.13 ; 
            RECT 69.17 76.685 69.49 80.935 ; 
            RECT 70.28 84.44 70.6 94.09 ; 
            RECT 70.28 97.545 70.6 107.195 ; 
            RECT 71.36 25.15 71.68 28.68 ; 
            RECT 71.4 84.44 71.72 94.09 ; 
            RECT 71.4 97.545 71.72 107.195 ; 
            RECT 72.075 6.295 72.395 9.825 ; 
            RECT 72.075 11.695 72.395 15.225 ; 
            RECT 72.52 84.44 72.84 94.09 ; 
            RECT 72.52 97.545 72.84 107.195 ; 
            RECT 73.22 56.58 73.54 58.31 ; 
            RECT 73.22 61.785 73.54 65.315 ; 
            RECT 73.64 84.44 73.96 94.09 ; 
            RECT 73.64 97.545 73.96 107.195 ; 
            RECT 73.84 41.84 74.16 45.37 ; 
            RECT 73.925 65.74 88.45 66.03 ; 
            RECT 73.98 25.15 74.3 28.68 ; 
            RECT 74.585 29.105 88.45 29.395 ; 
            RECT 74.76 84.44 75.08 94.09 ; 
            RECT 74.76 97.545 75.08 107.195 ; 
            RECT 75.14 68.88 75.46 73.13 ; 
            RECT 75.14 76.685 75.46 80.935 ; 
            RECT 75.88 84.44 76.2 94.09 ; 
            RECT 75.88 97.545 76.2 107.195 ; 
            RECT 76.6 25.15 76.92 28.68 ; 
            RECT 77 84.44 77.32 94.09 ; 
            RECT 77 97.545 77.32 107.195 ; 
            RECT 77.635 16.96 77.955 17.28 ; 
            RECT 77.635 23.21 77.955 23.53 ; 
            RECT 77.84 56.58 78.16 58.31 ; 
            RECT 77.84 61.785 78.16 65.315 ; 
            RECT 78.12 84.44 78.44 94.09 ; 
            RECT 78.12 97.545 78.44 107.195 ; 
            RECT 78.695 6.295 79.015 9.825 ; 
            RECT 78.695 11.695 79.015 15.225 ; 
            RECT 79.22 25.15 79.54 28.68 ; 
            RECT 79.24 84.44 79.56 94.09 ; 
            RECT 79.24 97.545 79.56 107.195 ; 
            RECT 80.36 84.44 80.68 94.09 ; 
            RECT 80.36 97.545 80.68 107.195 ; 
            RECT 80.46 31.835 80.78 33.565 ; 
            RECT 80.46 36.62 80.78 38.35 ; 
            RECT 80.46 41.84 80.78 45.37 ; 
            RECT 81.085 33.89 88.45 34.18 ; 
            RECT 81.085 38.675 88.45 38.965 ; 
            RECT 81.11 68.88 81.43 73.13 ; 
            RECT 81.11 76.685 81.43 80.935 ; 
            RECT 81.48 84.44 81.8 94.09 ; 
            RECT 81.48 97.545 81.8 107.195 ; 
            RECT 81.84 25.15 82.16 28.68 ; 
            RECT 82.46 56.58 82.78 58.31 ; 
            RECT 82.46 61.785 82.78 65.315 ; 
            RECT 82.6 84.44 82.92 94.09 ; 
            RECT 82.6 97.545 82.92 107.195 ; 
            RECT 82.96 50.205 83.28 53.375 ; 
            RECT 83.595 53.53 88.45 53.82 ; 
            RECT 83.72 84.44 84.04 94.09 ; 
            RECT 83.72 97.545 84.04 107.195 ; 
            RECT 84.46 25.15 84.78 28.68 ; 
            RECT 84.84 84.44 85.16 94.09 ; 
            RECT 84.84 97.545 85.16 107.195 ; 
            RECT 85.315 6.295 85.635 9.825 ; 
            RECT 85.315 11.695 85.635 15.225 ; 
            RECT 85.96 84.44 86.28 94.09 ; 
            RECT 85.96 97.545 86.28 107.195 ; 
            RECT 87.08 25.15 87.4 28.68 ; 
            RECT 87.08 31.835 87.4 33.565 ; 
            RECT 87.08 36.62 87.4 38.35 ; 
            RECT 87.08 41.84 87.4 45.37 ; 
            RECT 87.08 50.205 87.4 53.375 ; 
            RECT 87.08 56.58 87.4 58.31 ; 
            RECT 87.08 61.785 87.4 65.315 ; 
            RECT 87.08 68.88 87.4 73.13 ; 
            RECT 87.08 76.685 87.4 80.935 ; 
            RECT 87.08 84.44 87.4 94.09 ; 
            RECT 87.08 97.545 87.4 107.195 ; 
            RECT 88.29 29.09 88.61 29.41 ; 
            RECT 88.29 33.875 88.61 34.195 ; 
            RECT 88.29 38.66 88.61 38.98 ; 
            RECT 88.29 41.11 88.61 41.43 ; 
            RECT 88.29 45.78 88.61 46.1 ; 
            RECT 88.29 53.515 88.61 53.835 ; 
            RECT 88.29 58.62 88.61 58.94 ; 
            RECT 88.29 65.725 88.61 66.045 ; 
            RECT 88.29 73.53 88.61 73.85 ; 
            RECT 88.29 81.335 88.61 81.655 ; 
            RECT 88.29 94.44 88.61 94.76 ; 
            RECT 88.29 107.545 88.61 107.865 ; 
            RECT 89.41 49.24 89.86 108.705 ; 
            RECT 89.475 48.855 89.795 49.175 ; 
            RECT 91.935 6.295 92.255 9.825 ; 
            RECT 91.935 11.695 92.255 15.225 ; 
            RECT 98.555 6.295 98.875 9.825 ; 
            RECT 98.555 11.695 98.875 15.225 ; 
            RECT 100.01 4.625 100.46 16.895 ; 
            RECT 100.075 7.9 100.395 8.22 ; 
            RECT 100.075 13.3 100.395 13.62 ; 
            RECT 101.5 18.785 101.82 19.105 ; 
            RECT 101.835 2.8 102.285 18.72 ; 
            RECT 109.76 0.575 110.21 110.555 ; 
        LAYER met2 ;
            RECT 0.16 25.725 0.54 26.105 ; 
            RECT 0.16 32.01 0.54 32.39 ; 
            RECT 0.16 36.795 0.54 37.175 ; 
            RECT 0.16 42.415 0.54 42.795 ; 
            RECT 0.19 25.715 88.77 26.115 ; 
            RECT 0.19 32 88.77 32.4 ; 
            RECT 0.19 36.785 88.77 37.185 ; 
            RECT 0.19 42.405 88.77 42.805 ; 
            RECT 2.01 50.825 2.39 51.205 ; 
            RECT 2.01 56.755 2.39 57.135 ; 
            RECT 2.01 62.36 2.39 62.74 ; 
            RECT 2.01 69.05 2.39 69.43 ; 
            RECT 2.01 76.855 2.39 77.235 ; 
            RECT 2.01 84.785 2.39 85.165 ; 
            RECT 2.01 97.89 2.39 98.27 ; 
            RECT 2.04 50.815 88.77 51.215 ; 
            RECT 2.04 56.745 88.77 57.145 ; 
            RECT 2.04 62.35 88.77 62.75 ; 
            RECT 2.04 69.04 88.77 69.44 ; 
            RECT 2.04 76.845 88.77 77.245 ; 
            RECT 2.04 84.775 88.77 85.175 ; 
            RECT 2.04 97.88 88.77 98.28 ; 
            RECT 3.5 69.04 88.77 69.44 ; 
            RECT 3.5 76.845 88.77 77.245 ; 
            RECT 9.47 70.215 88.77 70.615 ; 
            RECT 9.47 70.215 93.45 70.615 ; 
            RECT 9.47 78.02 88.77 78.42 ; 
            RECT 9.47 78.02 91.05 78.42 ; 
            RECT 21.41 71.39 88.77 71.79 ; 
            RECT 21.41 71.39 91.05 71.79 ; 
            RECT 21.41 79.195 88.77 79.595 ; 
            RECT 21.41 79.195 93.45 79.595 ; 
            RECT 22.4 56.745 88.77 57.145 ; 
            RECT 27.02 57.745 88.77 58.145 ; 
            RECT 27.02 57.745 95.85 58.145 ; 
            RECT 33.35 72.565 88.77 72.965 ; 
            RECT 33.35 72.565 92.25 72.965 ; 
            RECT 33.35 80.37 88.77 80.77 ; 
            RECT 33.35 80.37 92.25 80.77 ; 
            RECT 47.36 42.405 88.77 42.805 ; 
            RECT 51.535 10.56 57.685 10.96 ; 
            RECT 51.645 10.57 52.025 10.95 ; 
            RECT 51.645 21.945 103.05 22.345 ; 
            RECT 51.645 21.955 52.025 22.335 ; 
            RECT 53.98 44.405 88.77 44.805 ; 
            RECT 53.98 44.405 95.85 44.805 ; 
            RECT 56.495 5.535 56.875 5.915 ; 
            RECT 56.495 15.605 56.875 15.985 ; 
            RECT 56.495 20.945 106.65 21.345 ; 
            RECT 56.495 20.955 56.875 21.335 ; 
            RECT 57.495 10.57 57.875 10.95 ; 
            RECT 58.835 7.86 100.535 8.26 ; 
            RECT 58.835 13.26 100.535 13.66 ; 
            RECT 60.2 84.775 88.77 85.175 ; 
            RECT 60.2 97.88 88.77 98.28 ; 
            RECT 61.32 86.205 88.77 86.605 ; 
            RECT 61.32 86.205 105.45 86.605 ; 
            RECT 61.32 99.31 88.77 99.71 ; 
            RECT 61.32 99.31 105.45 99.71 ; 
            RECT 62.44 87.635 88.77 88.035 ; 
            RECT 62.44 87.635 93.45 88.035 ; 
            RECT 62.44 100.74 88.77 101.14 ; 
            RECT 62.44 100.74 91.05 101.14 ; 
            RECT 65.455 9.19 105.56 9.59 ; 
            RECT 65.455 11.925 105.56 12.325 ; 
            RECT 65.8 89.065 88.77 89.465 ; 
            RECT 65.8 89.065 105.45 89.465 ; 
            RECT 65.8 102.17 88.77 102.57 ; 
            RECT 65.8 102.17 105.45 102.57 ; 
            RECT 66.92 90.49 88.77 90.89 ; 
            RECT 66.92 90.49 91.05 90.89 ; 
            RECT 66.92 103.595 88.77 103.995 ; 
            RECT 66.92 103.595 93.45 103.995 ; 
            RECT 68.6 62.35 88.77 62.75 ; 
            RECT 70.28 91.92 88.77 92.32 ; 
            RECT 70.28 91.92 95.85 92.32 ; 
            RECT 70.28 105.025 88.77 105.425 ; 
            RECT 70.28 105.025 95.85 105.425 ; 
            RECT 71.36 25.715 88.77 26.115 ; 
            RECT 71.4 93.35 88.77 93.75 ; 
            RECT 71.4 93.35 92.25 93.75 ; 
            RECT 71.4 106.455 88.77 106.855 ; 
            RECT 71.4 106.455 92.25 106.855 ; 
            RECT 73.22 64.35 88.77 64.75 ; 
            RECT 73.22 64.35 95.85 64.75 ; 
            RECT 73.98 27.715 88.77 28.115 ; 
            RECT 73.98 27.715 95.85 28.115 ; 
            RECT 77.605 16.93 77.985 17.31 ; 
            RECT 77.605 23.18 77.985 23.56 ; 
            RECT 78.695 6.525 105.56 6.925 ; 
            RECT 78.695 14.59 105.56 14.99 ; 
            RECT 80.46 32 88.77 32.4 ; 
            RECT 80.46 36.785 88.77 37.185 ; 
            RECT 82.96 50.815 88.77 51.215 ; 
            RECT 87.08 33 88.77 33.4 ; 
            RECT 87.08 33 94.65 33.4 ; 
            RECT 87.08 37.785 88.77 38.185 ; 
            RECT 87.08 37.785 94.65 38.185 ; 
            RECT 87.08 52.365 88.77 52.765 ; 
            RECT 87.08 52.365 94.65 52.765 ; 
            RECT 88.26 29.06 88.64 29.44 ; 
            RECT 88.26 33.845 88.64 34.225 ; 
            RECT 88.26 38.63 88.64 39.01 ; 
            RECT 88.26 41.08 88.64 41.46 ; 
            RECT 88.26 45.75 88.64 46.13 ; 
            RECT 88.26 53.485 88.64 53.865 ; 
            RECT 88.26 58.59 88.64 58.97 ; 
            RECT 88.26 65.695 88.64 66.075 ; 
            RECT 88.26 73.5 88.64 73.88 ; 
            RECT 88.26 81.305 88.64 81.685 ; 
            RECT 88.26 94.41 88.64 94.79 ; 
            RECT 88.26 107.515 88.64 107.895 ; 
            RECT 88.29 29.05 88.77 29.45 ; 
            RECT 88.29 29.05 99.45 29.45 ; 
            RECT 88.29 33.835 88.77 34.235 ; 
            RECT 88.29 33.835 103.05 34.235 ; 
            RECT 88.29 38.62 88.77 39.02 ; 
            RECT 88.29 38.62 106.65 39.02 ; 
            RECT 88.29 41.07 88.77 41.47 ; 
            RECT 88.29 41.07 103.05 41.47 ; 
            RECT 88.29 45.74 88.77 46.14 ; 
            RECT 88.29 45.74 106.65 46.14 ; 
            RECT 88.29 53.475 88.77 53.875 ; 
            RECT 88.29 53.475 94.65 53.875 ; 
            RECT 88.29 58.58 88.77 58.98 ; 
            RECT 88.29 58.58 98.25 58.98 ; 
            RECT 88.29 65.685 88.77 66.085 ; 
            RECT 88.29 65.685 97.05 66.085 ; 
            RECT 88.29 73.49 88.77 73.89 ; 
            RECT 88.29 73.49 95.85 73.89 ; 
            RECT 88.29 81.295 88.77 81.695 ; 
            RECT 88.29 81.295 95.85 81.695 ; 
            RECT 88.29 94.4 88.77 94.8 ; 
            RECT 88.29 94.4 94.65 94.8 ; 
            RECT 88.29 107.505 88.77 107.905 ; 
            RECT 88.29 107.505 94.65 107.905 ; 
            RECT 89.445 48.825 89.825 49.205 ; 
            RECT 89.475 48.815 101.85 49.215 ; 
            RECT 90.67 71.4 91.05 71.78 ; 
            RECT 90.67 78.03 91.05 78.41 ; 
            RECT 90.67 90.5 91.05 90.88 ; 
            RECT 90.67 100.75 91.05 101.13 ; 
            RECT 91.87 72.575 92.25 72.955 ; 
            RECT 91.87 80.38 92.25 80.76 ; 
            RECT 91.87 93.36 92.25 93.74 ; 
            RECT 91.87 106.465 92.25 106.845 ; 
            RECT 93.07 70.225 93.45 70.605 ; 
            RECT 93.07 79.205 93.45 79.585 ; 
            RECT 93.07 87.645 93.45 88.025 ; 
            RECT 93.07 103.605 93.45 103.985 ; 
            RECT 94.27 33.01 94.65 33.39 ; 
            RECT 94.27 37.795 94.65 38.175 ; 
            RECT 94.27 52.375 94.65 52.755 ; 
            RECT 94.27 53.485 94.65 53.865 ; 
            RECT 94.27 94.41 94.65 94.79 ; 
            RECT 94.27 107.515 94.65 107.895 ; 
            RECT 95.47 27.725 95.85 28.105 ; 
            RECT 95.47 44.415 95.85 44.795 ; 
            RECT 95.47 57.755 95.85 58.135 ; 
            RECT 95.47 64.36 95.85 64.74 ; 
            RECT 95.47 73.5 95.85 73.88 ; 
            RECT 95.47 81.305 95.85 81.685 ; 
            RECT 95.47 91.93 95.85 92.31 ; 
            RECT 95.47 105.035 95.85 105.415 ; 
            RECT 96.67 65.695 97.05 66.075 ; 
            RECT 97.87 58.59 98.25 58.97 ; 
            RECT 99.07 29.06 99.45 29.44 ; 
            RECT 100.045 7.87 100.425 8.25 ; 
            RECT 100.045 13.27 100.425 13.65 ; 
            RECT 101.47 18.755 101.85 19.135 ; 
            RECT 101.47 48.825 101.85 49.205 ; 
            RECT 102.67 21.955 103.05 22.335 ; 
            RECT 102.67 33.845 103.05 34.225 ; 
            RECT 102.67 41.08 103.05 41.46 ; 
            RECT 103.87 86.215 104.25 86.595 ; 
            RECT 103.87 102.18 104.25 102.56 ; 
            RECT 105.07 89.075 105.45 89.455 ; 
            RECT 105.07 99.32 105.45 99.7 ; 
            RECT 106.27 20.955 106.65 21.335 ; 
            RECT 106.27 38.63 106.65 39.01 ; 
            RECT 106.27 45.75 106.65 46.13 ; 
        LAYER met3 ;
            RECT 51.535 10.46 52.135 22.445 ; 
            RECT 51.585 10.51 52.085 11.01 ; 
            RECT 51.585 21.895 52.085 22.395 ; 
            RECT 56.385 5.425 56.985 16.095 ; 
            RECT 56.385 15.195 56.985 21.445 ; 
            RECT 56.435 5.475 56.935 5.975 ; 
            RECT 56.435 15.545 56.935 16.045 ; 
            RECT 56.435 20.895 56.935 21.395 ; 
            RECT 77.495 16.82 78.095 23.67 ; 
            RECT 77.545 16.87 78.045 17.37 ; 
            RECT 77.545 23.12 78.045 23.62 ; 
            RECT 90.56 71.29 91.16 101.24 ; 
            RECT 90.61 71.34 91.11 71.84 ; 
            RECT 90.61 77.97 91.11 78.47 ; 
            RECT 90.61 90.44 91.11 90.94 ; 
            RECT 90.61 100.69 91.11 101.19 ; 
            RECT 91.76 72.465 92.36 106.955 ; 
            RECT 91.81 72.515 92.31 73.015 ; 
            RECT 91.81 80.32 92.31 80.82 ; 
            RECT 91.81 93.3 92.31 93.8 ; 
            RECT 91.81 106.405 92.31 106.905 ; 
            RECT 92.96 70.115 93.56 104.095 ; 
            RECT 93.01 70.165 93.51 70.665 ; 
            RECT 93.01 79.145 93.51 79.645 ; 
            RECT 93.01 87.585 93.51 88.085 ; 
            RECT 93.01 103.545 93.51 104.045 ; 
            RECT 94.16 32.9 94.76 108.005 ; 
            RECT 94.21 32.95 94.71 33.45 ; 
            RECT 94.21 37.735 94.71 38.235 ; 
            RECT 94.21 52.315 94.71 52.815 ; 
            RECT 94.21 53.425 94.71 53.925 ; 
            RECT 94.21 94.35 94.71 94.85 ; 
            RECT 94.21 107.455 94.71 107.955 ; 
            RECT 95.36 27.615 95.96 105.525 ; 
            RECT 95.41 27.665 95.91 28.165 ; 
            RECT 95.41 44.355 95.91 44.855 ; 
            RECT 95.41 57.695 95.91 58.195 ; 
            RECT 95.41 64.3 95.91 64.8 ; 
            RECT 95.41 73.44 95.91 73.94 ; 
            RECT 95.41 81.245 95.91 81.745 ; 
            RECT 95.41 91.87 95.91 92.37 ; 
            RECT 95.41 104.975 95.91 105.475 ; 
            RECT 96.61 65.635 97.11 66.135 ; 
            RECT 97.81 58.53 98.31 59.03 ; 
            RECT 98.96 28.95 99.56 48.14 ; 
            RECT 99.01 29 99.51 29.5 ; 
            RECT 100.16 46.64 100.76 48.14 ; 
            RECT 101.36 18.645 101.96 49.315 ; 
            RECT 101.41 18.695 101.91 19.195 ; 
            RECT 101.41 48.765 101.91 49.265 ; 
            RECT 102.56 21.845 103.16 48.14 ; 
            RECT 102.61 21.895 103.11 22.395 ; 
            RECT 102.61 33.785 103.11 34.285 ; 
            RECT 102.61 41.02 103.11 41.52 ; 
            RECT 103.76 6.425 104.36 12.425 ; 
            RECT 103.76 11.525 104.36 102.67 ; 
            RECT 103.81 86.155 104.31 86.655 ; 
            RECT 103.81 102.12 104.31 102.62 ; 
            RECT 104.96 9.09 105.56 15.09 ; 
            RECT 104.96 14.19 105.56 99.81 ; 
            RECT 105.01 89.015 105.51 89.515 ; 
            RECT 105.01 99.26 105.51 99.76 ; 
            RECT 106.16 20.845 106.76 48.14 ; 
            RECT 106.21 20.895 106.71 21.395 ; 
            RECT 106.21 38.57 106.71 39.07 ; 
            RECT 106.21 45.69 106.71 46.19 ; 
    END 
END nq_gm 
END LIBRARY 

