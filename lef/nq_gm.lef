# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_gm
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 110.335 BY 109.13 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 96.56 62.985 97.16 64.185 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 97.76 55.88 98.36 57.08 ; 
        END 
    END TRACK 
    PIN CMT 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 98.96 44.94 99.56 46.14 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 100.16 44.94 100.76 46.14 ; 
        END 
    END VC 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 102.56 44.94 103.16 46.14 ; 
        END 
    END INN 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 103.76 99.47 104.36 100.67 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 104.96 96.61 105.56 97.81 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 106.16 44.94 106.76 46.14 ; 
        END 
    END INP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.975 106.705 89.86 107.155 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 108.555 110.21 109.005 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 108.555 ; 
            RECT 0.125 108.555 110.21 109.005 ; 
            RECT 0.575 23.145 109.76 23.595 ; 
            RECT 0.575 28.25 109.76 28.7 ; 
            RECT 0.575 33.035 109.76 33.485 ; 
            RECT 0.575 37.82 109.76 38.27 ; 
            RECT 0.575 44.94 109.76 45.39 ; 
            RECT 1.975 46.79 89.86 47.24 ; 
            RECT 1.975 47.24 2.425 106.705 ; 
            RECT 1.975 106.705 89.86 107.155 ; 
            RECT 2.425 52.675 89.41 53.125 ; 
            RECT 2.425 57.78 89.41 58.23 ; 
            RECT 2.425 64.885 89.41 65.335 ; 
            RECT 2.425 72.69 89.41 73.14 ; 
            RECT 2.425 80.495 89.41 80.945 ; 
            RECT 2.425 93.6 89.41 94.05 ; 
            RECT 3.515 66.155 9.19 66.485 ; 
            RECT 3.515 66.155 9.19 71.21 ; 
            RECT 3.515 73.96 9.19 74.29 ; 
            RECT 3.515 73.96 9.19 79.015 ; 
            RECT 9.485 66.8 9.775 71.21 ; 
            RECT 9.485 74.605 9.775 79.015 ; 
            RECT 10.07 71.525 15.16 71.855 ; 
            RECT 10.07 79.33 15.16 79.66 ; 
            RECT 15.455 66.8 15.745 71.21 ; 
            RECT 15.455 74.605 15.745 79.015 ; 
            RECT 16.04 71.525 21.13 71.855 ; 
            RECT 16.04 79.33 21.13 79.66 ; 
            RECT 21.425 66.8 21.715 71.21 ; 
            RECT 21.425 74.605 21.715 79.015 ; 
            RECT 22.01 71.525 27.1 71.855 ; 
            RECT 22.01 79.33 27.1 79.66 ; 
            RECT 22.415 53.945 26.735 54.275 ; 
            RECT 22.415 53.945 26.735 56.29 ; 
            RECT 27.035 54.6 27.325 56.29 ; 
            RECT 27.395 66.8 27.685 71.21 ; 
            RECT 27.395 74.605 27.685 79.015 ; 
            RECT 27.625 56.615 31.355 56.945 ; 
            RECT 27.98 71.525 33.07 71.855 ; 
            RECT 27.98 79.33 33.07 79.66 ; 
            RECT 31.655 54.6 31.945 56.29 ; 
            RECT 32.245 56.615 35.975 56.945 ; 
            RECT 33.365 66.8 33.655 71.21 ; 
            RECT 33.365 74.605 33.655 79.015 ; 
            RECT 33.95 71.525 39.04 71.855 ; 
            RECT 33.95 79.33 39.04 79.66 ; 
            RECT 36.275 54.6 36.565 56.29 ; 
            RECT 36.865 56.615 40.595 56.945 ; 
            RECT 39.335 66.8 39.625 71.21 ; 
            RECT 39.335 74.605 39.625 79.015 ; 
            RECT 39.92 71.525 45.01 71.855 ; 
            RECT 39.92 79.33 45.01 79.66 ; 
            RECT 40.895 54.6 41.185 56.29 ; 
            RECT 41.485 56.615 45.215 56.945 ; 
            RECT 45.305 66.8 45.595 71.21 ; 
            RECT 45.305 74.605 45.595 79.015 ; 
            RECT 45.515 54.6 45.805 56.29 ; 
            RECT 45.89 71.525 50.98 71.855 ; 
            RECT 45.89 79.33 50.98 79.66 ; 
            RECT 46.105 56.615 49.835 56.945 ; 
            RECT 47.375 39.74 53.715 44.105 ; 
            RECT 47.375 43.775 53.715 44.105 ; 
            RECT 50.135 54.6 50.425 56.29 ; 
            RECT 50.725 56.615 54.455 56.945 ; 
            RECT 51.275 66.8 51.565 71.21 ; 
            RECT 51.275 74.605 51.565 79.015 ; 
            RECT 51.86 71.525 56.95 71.855 ; 
            RECT 51.86 79.33 56.95 79.66 ; 
            RECT 53.31 2.35 102.285 2.8 ; 
            RECT 53.31 2.8 53.76 18.72 ; 
            RECT 53.31 18.72 102.285 19.17 ; 
            RECT 53.995 39.74 54.285 43.47 ; 
            RECT 54.565 43.775 60.335 44.105 ; 
            RECT 54.755 54.6 55.045 56.29 ; 
            RECT 55.135 4.175 100.46 4.625 ; 
            RECT 55.135 4.625 55.585 16.895 ; 
            RECT 55.135 16.895 100.46 17.345 ; 
            RECT 55.345 56.615 59.075 56.945 ; 
            RECT 57.245 66.8 57.535 71.21 ; 
            RECT 57.245 74.605 57.535 79.015 ; 
            RECT 57.83 71.525 62.92 71.855 ; 
            RECT 57.83 79.33 62.92 79.66 ; 
            RECT 58.85 5.56 65.19 5.89 ; 
            RECT 58.85 5.56 65.19 9.925 ; 
            RECT 58.85 11.595 65.19 15.96 ; 
            RECT 58.85 15.63 65.19 15.96 ; 
            RECT 59.375 54.6 59.665 56.29 ; 
            RECT 59.965 56.615 63.695 56.945 ; 
            RECT 60.215 81.765 61.085 82.095 ; 
            RECT 60.215 81.765 61.085 92.19 ; 
            RECT 60.215 94.87 61.085 95.2 ; 
            RECT 60.215 94.87 61.085 105.295 ; 
            RECT 60.615 39.74 60.905 43.47 ; 
            RECT 60.895 24.415 63.195 24.745 ; 
            RECT 60.895 24.415 63.195 26.76 ; 
            RECT 61.185 39.105 66.955 39.435 ; 
            RECT 61.335 82.34 61.625 92.19 ; 
            RECT 61.335 95.445 61.625 105.295 ; 
            RECT 61.875 92.435 62.205 92.765 ; 
            RECT 61.875 105.54 62.205 105.87 ; 
            RECT 62.455 82.34 62.745 92.19 ; 
            RECT 62.455 95.445 62.745 105.295 ; 
            RECT 62.995 92.435 63.325 92.765 ; 
            RECT 62.995 105.54 63.325 105.87 ; 
            RECT 63.215 66.8 63.505 71.21 ; 
            RECT 63.215 74.605 63.505 79.015 ; 
            RECT 63.515 25.07 63.805 26.76 ; 
            RECT 63.575 82.34 63.865 92.19 ; 
            RECT 63.575 95.445 63.865 105.295 ; 
            RECT 63.8 71.525 68.89 71.855 ; 
            RECT 63.8 79.33 68.89 79.66 ; 
            RECT 63.995 54.6 64.285 56.29 ; 
            RECT 64.115 81.765 64.985 82.095 ; 
            RECT 64.115 81.765 65.565 82.095 ; 
            RECT 64.115 81.765 65.565 92.19 ; 
            RECT 64.115 94.87 64.985 95.2 ; 
            RECT 64.115 94.87 65.565 95.2 ; 
            RECT 64.115 94.87 65.565 105.295 ; 
            RECT 64.125 27.085 65.815 27.415 ; 
            RECT 64.585 56.615 68.315 56.945 ; 
            RECT 65.47 6.195 65.76 9.925 ; 
            RECT 65.47 11.595 65.76 15.325 ; 
            RECT 65.815 82.34 66.105 92.19 ; 
            RECT 65.815 95.445 66.105 105.295 ; 
            RECT 66.04 5.56 71.81 5.89 ; 
            RECT 66.04 15.63 71.81 15.96 ; 
            RECT 66.135 25.07 66.425 26.76 ; 
            RECT 66.355 92.435 66.685 92.765 ; 
            RECT 66.355 105.54 66.685 105.87 ; 
            RECT 66.745 27.085 68.435 27.415 ; 
            RECT 66.935 82.34 67.225 92.19 ; 
            RECT 66.935 95.445 67.225 105.295 ; 
            RECT 67.235 39.74 67.525 43.47 ; 
            RECT 67.475 92.435 67.805 92.765 ; 
            RECT 67.475 105.54 67.805 105.87 ; 
            RECT 67.805 39.105 73.575 39.435 ; 
            RECT 68.055 82.34 68.345 92.19 ; 
            RECT 68.055 95.445 68.345 105.295 ; 
            RECT 68.595 81.765 69.465 82.095 ; 
            RECT 68.595 81.765 70.045 82.095 ; 
            RECT 68.595 81.765 70.045 92.19 ; 
            RECT 68.595 94.87 69.465 95.2 ; 
            RECT 68.595 94.87 70.045 95.2 ; 
            RECT 68.595 94.87 70.045 105.295 ; 
            RECT 68.615 54.6 68.905 56.29 ; 
            RECT 68.615 59.05 72.935 59.38 ; 
            RECT 68.615 59.05 72.935 63.415 ; 
            RECT 68.755 25.07 69.045 26.76 ; 
            RECT 69.185 66.8 69.475 71.21 ; 
            RECT 69.185 74.605 69.475 79.015 ; 
            RECT 69.205 56.615 72.935 56.945 ; 
            RECT 69.365 27.085 71.055 27.415 ; 
            RECT 69.77 71.525 74.86 71.855 ; 
            RECT 69.77 79.33 74.86 79.66 ; 
            RECT 70.295 82.34 70.585 92.19 ; 
            RECT 70.295 95.445 70.585 105.295 ; 
            RECT 70.835 92.435 71.165 92.765 ; 
            RECT 70.835 105.54 71.165 105.87 ; 
            RECT 71.375 25.07 71.665 26.76 ; 
            RECT 71.415 82.34 71.705 92.19 ; 
            RECT 71.415 95.445 71.705 105.295 ; 
            RECT 71.955 92.435 72.285 92.765 ; 
            RECT 71.955 105.54 72.285 105.87 ; 
            RECT 71.985 27.085 73.675 27.415 ; 
            RECT 72.09 6.195 72.38 9.925 ; 
            RECT 72.09 11.595 72.38 15.325 ; 
            RECT 72.535 82.34 72.825 92.19 ; 
            RECT 72.535 95.445 72.825 105.295 ; 
            RECT 72.66 10.23 78.43 10.56 ; 
            RECT 72.66 10.96 78.43 11.29 ; 
            RECT 73.075 81.765 73.945 82.095 ; 
            RECT 73.075 81.765 74.525 82.095 ; 
            RECT 73.075 81.765 74.525 92.19 ; 
            RECT 73.075 94.87 73.945 95.2 ; 
            RECT 73.075 94.87 74.525 95.2 ; 
            RECT 73.075 94.87 74.525 105.295 ; 
            RECT 73.235 54.6 73.525 56.29 ; 
            RECT 73.235 59.685 73.525 63.415 ; 
            RECT 73.825 56.615 77.555 56.945 ; 
            RECT 73.825 63.72 77.555 64.05 ; 
            RECT 73.855 39.74 74.145 43.47 ; 
            RECT 73.995 25.07 74.285 26.76 ; 
            RECT 74.425 43.775 80.195 44.105 ; 
            RECT 74.605 27.085 76.295 27.415 ; 
            RECT 74.775 82.34 75.065 92.19 ; 
            RECT 74.775 95.445 75.065 105.295 ; 
            RECT 75.155 66.8 75.445 71.21 ; 
            RECT 75.155 74.605 75.445 79.015 ; 
            RECT 75.315 92.435 75.645 92.765 ; 
            RECT 75.315 105.54 75.645 105.87 ; 
            RECT 75.74 71.525 80.83 71.855 ; 
            RECT 75.74 79.33 80.83 79.66 ; 
            RECT 75.895 82.34 76.185 92.19 ; 
            RECT 75.895 95.445 76.185 105.295 ; 
            RECT 76.435 92.435 76.765 92.765 ; 
            RECT 76.435 105.54 76.765 105.87 ; 
            RECT 76.615 25.07 76.905 26.76 ; 
            RECT 77.015 82.34 77.305 92.19 ; 
            RECT 77.015 95.445 77.305 105.295 ; 
            RECT 77.225 27.085 78.915 27.415 ; 
            RECT 77.555 81.765 78.425 82.095 ; 
            RECT 77.555 81.765 79.005 82.095 ; 
            RECT 77.555 81.765 79.005 92.19 ; 
            RECT 77.555 94.87 78.425 95.2 ; 
            RECT 77.555 94.87 79.005 95.2 ; 
            RECT 77.555 94.87 79.005 105.295 ; 
            RECT 77.855 54.6 78.145 56.29 ; 
            RECT 77.855 59.685 78.145 63.415 ; 
            RECT 78.445 56.615 82.175 56.945 ; 
            RECT 78.445 63.72 82.175 64.05 ; 
            RECT 78.71 6.195 79 9.925 ; 
            RECT 78.71 11.595 79 15.325 ; 
            RECT 79.235 25.07 79.525 26.76 ; 
            RECT 79.255 82.34 79.545 92.19 ; 
            RECT 79.255 95.445 79.545 105.295 ; 
            RECT 79.28 10.23 85.05 10.56 ; 
            RECT 79.28 10.96 85.05 11.29 ; 
            RECT 79.795 92.435 80.125 92.765 ; 
            RECT 79.795 105.54 80.125 105.87 ; 
            RECT 79.845 27.085 81.535 27.415 ; 
            RECT 80.375 82.34 80.665 92.19 ; 
            RECT 80.375 95.445 80.665 105.295 ; 
            RECT 80.475 29.855 80.765 31.545 ; 
            RECT 80.475 34.64 80.765 36.33 ; 
            RECT 80.475 39.74 80.765 43.47 ; 
            RECT 80.915 92.435 81.245 92.765 ; 
            RECT 80.915 105.54 81.245 105.87 ; 
            RECT 81.045 31.87 86.815 32.2 ; 
            RECT 81.045 36.655 86.815 36.985 ; 
            RECT 81.045 39.74 87.385 44.105 ; 
            RECT 81.045 43.775 87.385 44.105 ; 
            RECT 81.125 66.8 81.415 71.21 ; 
            RECT 81.125 74.605 81.415 79.015 ; 
            RECT 81.495 82.34 81.785 92.19 ; 
            RECT 81.495 95.445 81.785 105.295 ; 
            RECT 81.71 66.155 87.385 66.485 ; 
            RECT 81.71 66.155 87.385 71.21 ; 
            RECT 81.71 73.96 87.385 74.29 ; 
            RECT 81.71 73.96 87.385 79.015 ; 
            RECT 81.855 25.07 82.145 26.76 ; 
            RECT 82.035 81.765 82.905 82.095 ; 
            RECT 82.035 81.765 83.485 82.095 ; 
            RECT 82.035 81.765 83.485 92.19 ; 
            RECT 82.035 94.87 82.905 95.2 ; 
            RECT 82.035 94.87 83.485 95.2 ; 
            RECT 82.035 94.87 83.485 105.295 ; 
            RECT 82.465 27.085 84.155 27.415 ; 
            RECT 82.475 54.6 82.765 56.29 ; 
            RECT 82.475 59.685 82.765 63.415 ; 
            RECT 82.975 48.265 83.265 51.315 ; 
            RECT 83.065 53.945 87.385 54.275 ; 
            RECT 83.065 53.945 87.385 56.29 ; 
            RECT 83.065 59.05 87.385 59.38 ; 
            RECT 83.065 59.05 87.385 63.415 ; 
            RECT 83.485 51.51 86.875 51.84 ; 
            RECT 83.735 82.34 84.025 92.19 ; 
            RECT 83.735 95.445 84.025 105.295 ; 
            RECT 84.275 92.435 84.605 92.765 ; 
            RECT 84.275 105.54 84.605 105.87 ; 
            RECT 84.475 25.07 84.765 26.76 ; 
            RECT 84.855 82.34 85.145 92.19 ; 
            RECT 84.855 95.445 85.145 105.295 ; 
            RECT 85.085 24.415 87.385 24.745 ; 
            RECT 85.085 24.415 87.385 26.76 ; 
            RECT 85.33 6.195 85.62 9.925 ; 
            RECT 85.33 11.595 85.62 15.325 ; 
            RECT 85.395 92.435 85.725 92.765 ; 
            RECT 85.395 105.54 85.725 105.87 ; 
            RECT 85.9 5.56 91.67 5.89 ; 
            RECT 85.9 15.63 91.67 15.96 ; 
            RECT 85.975 82.34 86.265 92.19 ; 
            RECT 85.975 95.445 86.265 105.295 ; 
            RECT 86.515 81.765 87.385 82.095 ; 
            RECT 86.515 81.765 87.385 92.19 ; 
            RECT 86.515 94.87 87.385 95.2 ; 
            RECT 86.515 94.87 87.385 105.295 ; 
            RECT 87.095 29.855 87.385 31.545 ; 
            RECT 87.095 34.64 87.385 36.33 ; 
            RECT 87.095 48.265 87.385 51.315 ; 
            RECT 89.41 47.24 89.86 106.705 ; 
            RECT 91.95 6.195 92.24 9.925 ; 
            RECT 91.95 11.595 92.24 15.325 ; 
            RECT 92.52 5.56 98.86 5.89 ; 
            RECT 92.52 5.56 98.86 9.925 ; 
            RECT 92.52 11.595 98.86 15.96 ; 
            RECT 92.52 15.63 98.86 15.96 ; 
            RECT 100.01 4.625 100.46 16.895 ; 
            RECT 101.835 2.8 102.285 18.72 ; 
            RECT 109.76 0.575 110.21 108.555 ; 
        LAYER met1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 108.555 ; 
            RECT 0.19 25.255 0.51 25.575 ; 
            RECT 0.19 30.04 0.51 30.36 ; 
            RECT 0.19 34.825 0.51 35.145 ; 
            RECT 0.19 40.445 0.51 40.765 ; 
            RECT 0.575 23.145 109.76 23.595 ; 
            RECT 0.575 28.25 109.76 28.7 ; 
            RECT 0.575 33.035 109.76 33.485 ; 
            RECT 0.575 37.82 109.76 38.27 ; 
            RECT 0.575 44.94 109.76 45.39 ; 
            RECT 1.975 46.79 89.86 47.24 ; 
            RECT 1.975 47.24 2.425 106.705 ; 
            RECT 2.04 48.855 2.36 49.175 ; 
            RECT 2.04 54.785 2.36 55.105 ; 
            RECT 2.04 60.39 2.36 60.71 ; 
            RECT 2.04 67.08 2.36 67.4 ; 
            RECT 2.04 74.885 2.36 75.205 ; 
            RECT 2.04 82.815 2.36 83.135 ; 
            RECT 2.04 95.92 2.36 96.24 ; 
            RECT 2.425 52.675 89.41 53.125 ; 
            RECT 2.425 57.78 89.41 58.23 ; 
            RECT 2.425 64.885 89.41 65.335 ; 
            RECT 2.425 72.69 89.41 73.14 ; 
            RECT 2.425 80.495 89.41 80.945 ; 
            RECT 2.425 93.6 89.41 94.05 ; 
            RECT 3.5 66.88 3.82 71.13 ; 
            RECT 3.5 74.685 3.82 78.935 ; 
            RECT 9.47 66.88 9.79 71.13 ; 
            RECT 9.47 74.685 9.79 78.935 ; 
            RECT 10.13 71.545 88.45 71.835 ; 
            RECT 10.13 79.35 88.45 79.64 ; 
            RECT 15.44 66.88 15.76 71.13 ; 
            RECT 15.44 74.685 15.76 78.935 ; 
            RECT 21.41 66.88 21.73 71.13 ; 
            RECT 21.41 74.685 21.73 78.935 ; 
            RECT 22.4 54.58 22.72 56.31 ; 
            RECT 27.02 54.58 27.34 56.31 ; 
            RECT 27.38 66.88 27.7 71.13 ; 
            RECT 27.38 74.685 27.7 78.935 ; 
            RECT 27.725 56.635 88.45 56.925 ; 
            RECT 31.64 54.58 31.96 56.31 ; 
            RECT 33.35 66.88 33.67 71.13 ; 
            RECT 33.35 74.685 33.67 78.935 ; 
            RECT 36.26 54.58 36.58 56.31 ; 
            RECT 39.32 66.88 39.64 71.13 ; 
            RECT 39.32 74.685 39.64 78.935 ; 
            RECT 40.88 54.58 41.2 56.31 ; 
            RECT 45.29 66.88 45.61 71.13 ; 
            RECT 45.29 74.685 45.61 78.935 ; 
            RECT 45.5 54.58 45.82 56.31 ; 
            RECT 47.36 39.84 47.68 43.37 ; 
            RECT 50.12 54.58 50.44 56.31 ; 
            RECT 51.26 66.88 51.58 71.13 ; 
            RECT 51.26 74.685 51.58 78.935 ; 
            RECT 53.31 2.35 102.285 2.8 ; 
            RECT 53.31 2.8 53.76 18.72 ; 
            RECT 53.31 18.72 102.285 19.17 ; 
            RECT 53.98 39.84 54.3 43.37 ; 
            RECT 54.605 43.795 88.45 44.085 ; 
            RECT 54.74 54.58 55.06 56.31 ; 
            RECT 55.135 4.175 100.46 4.625 ; 
            RECT 55.135 4.625 55.585 16.895 ; 
            RECT 55.135 16.895 100.46 17.345 ; 
            RECT 56.525 5.58 91.63 5.87 ; 
            RECT 56.525 10.235 56.845 10.555 ; 
            RECT 56.525 10.25 91.63 10.54 ; 
            RECT 56.525 10.98 91.63 11.27 ; 
            RECT 56.525 15.635 56.845 15.955 ; 
            RECT 56.525 15.65 91.63 15.94 ; 
            RECT 57.23 66.88 57.55 71.13 ; 
            RECT 57.23 74.685 57.55 78.935 ; 
            RECT 57.525 5.565 57.845 5.885 ; 
            RECT 57.525 10.965 57.845 11.285 ; 
            RECT 58.835 6.295 59.155 9.825 ; 
            RECT 58.835 11.695 59.155 15.225 ; 
            RECT 59.36 54.58 59.68 56.31 ; 
            RECT 60.2 82.44 60.52 92.09 ; 
            RECT 60.2 95.545 60.52 105.195 ; 
            RECT 60.6 39.84 60.92 43.37 ; 
            RECT 60.88 25.05 61.2 26.78 ; 
            RECT 61.225 39.125 88.45 39.415 ; 
            RECT 61.32 82.44 61.64 92.09 ; 
            RECT 61.32 95.545 61.64 105.195 ; 
            RECT 61.895 92.455 88.45 92.745 ; 
            RECT 61.895 105.56 88.45 105.85 ; 
            RECT 62.44 82.44 62.76 92.09 ; 
            RECT 62.44 95.545 62.76 105.195 ; 
            RECT 63.2 66.88 63.52 71.13 ; 
            RECT 63.2 74.685 63.52 78.935 ; 
            RECT 63.5 25.05 63.82 26.78 ; 
            RECT 63.56 82.44 63.88 92.09 ; 
            RECT 63.56 95.545 63.88 105.195 ; 
            RECT 63.98 54.58 64.3 56.31 ; 
            RECT 64.105 27.105 88.45 27.395 ; 
            RECT 64.68 82.44 65 92.09 ; 
            RECT 64.68 95.545 65 105.195 ; 
            RECT 65.455 6.295 65.775 9.825 ; 
            RECT 65.455 11.695 65.775 15.225 ; 
            RECT 65.8 82.44 66.12 92.09 ; 
            RECT 65.8 95.545 66.12 105.195 ; 
            RECT 66.12 25.05 66.44 26.78 ; 
            RECT 66.92 82.44 67.24 92.09 ; 
            RECT 66.92 95.545 67.24 105.195 ; 
            RECT 67.22 39.84 67.54 43.37 ; 
            RECT 68.04 82.44 68.36 92.09 ; 
            RECT 68.04 95.545 68.36 105.195 ; 
            RECT 68.6 54.58 68.92 56.31 ; 
            RECT 68.6 59.785 68.92 63.315 ; 
            RECT 68.74 25.05 69.06 26.78 ; 
            RECT 69.16 82.44 69.48 92.09 ; 
            RECT 69.16 95.545 69.48 105.195 ; 
            RECT 69.17 66.88 69.49 71.13 ; 
            RECT 69.17 74.685 69.49 78.935 ; 
            RECT 70.28 82.44 70.6 92.09 ; 
            RECT 70.28 95.545 70.6 105.195 ; 
            RECT 71.36 25.05 71.68 26.78 ; 
            RECT 71.4 82.44 71.72 92.09 ; 
            RECT 71.4 95.545 71.72 105.195 ; 
            RECT 72.075 6.295 72.395 9.825 ; 
            RECT 72.075 11.695 72.395 15.225 ; 
            RECT 72.52 82.44 72.84 92.09 ; 
            RECT 72.52 95.545 72.84 105.195 ; 
            RECT 73.22 54.58 73.54 56.31 ; 
            RECT 73.22 59.785 73.54 63.315 ; 
            RECT 73.64 82.44 73.96 92.09 ; 
            RECT 73.64 95.545 73.96 105.195 ; 
            RECT 73.84 39.84 74.16 43.37 ; 
            RECT 73.925 63.74 88.45 64.03 ; 
            RECT 73.98 25.05 74.3 26.78 ; 
            RECT 74.76 82.44 75.08 92.09 ; 
            RECT 74.76 95.545 75.08 105.195 ; 
            RECT 75.14 66.88 75.46 71.13 ; 
            RECT 75.14 74.685 75.46 78.935 ; 
            RECT 75.88 82.44 76.2 92.09 ; 
            RECT 75.88 95.545 76.2 105.195 ; 
            RECT 76.6 25.05 76.92 26.78 ; 
            RECT 77 82.44 77.32 92.09 ; 
            RECT 77 95.545 77.32 105.195 ; 
            RECT 77.635 16.96 77.955 17.28 ; 
            RECT 77.635 23.21 77.955 23.53 ; 
            RECT 77.84 54.58 78.16 56.31 ; 
            RECT 77.84 59.785 78.16 63.315 ; 
            RECT 78.12 82.44 78.44 92.09 ; 
            RECT 78.12 95.545 78.44 105.195 ; 
            RECT 78.695 6.295 79.015 9.825 ; 
            RECT 78.695 11.695 79.015 15.225 ; 
            RECT 79.22 25.05 79.54 26.78 ; 
            RECT 79.24 82.44 79.56 92.09 ; 
            RECT 79.24 95.545 79.56 105.195 ; 
            RECT 80.36 82.44 80.68 92.09 ; 
            RECT 80.36 95.545 80.68 105.195 ; 
            RECT 80.46 29.835 80.78 31.565 ; 
            RECT 80.46 34.62 80.78 36.35 ; 
            RECT 80.46 39.84 80.78 43.37 ; 
            RECT 81.085 31.89 88.45 32.18 ; 
            RECT 81.085 36.675 88.45 36.965 ; 
            RECT 81.11 66.88 81.43 71.13 ; 
            RECT 81.11 74.685 81.43 78.935 ; 
            RECT 81.48 82.44 81.8 92.09 ; 
            RECT 81.48 95.545 81.8 105.195 ; 
            RECT 81.84 25.05 82.16 26.78 ; 
            RECT 82.46 54.58 82.78 56.31 ; 
            RECT 82.46 59.785 82.78 63.315 ; 
            RECT 82.6 82.44 82.92 92.09 ; 
            RECT 82.6 95.545 82.92 105.195 ; 
            RECT 82.96 48.205 83.28 51.375 ; 
            RECT 83.595 51.53 88.45 51.82 ; 
            RECT 83.72 82.44 84.04 92.09 ; 
            RECT 83.72 95.545 84.04 105.195 ; 
            RECT 84.46 25.05 84.78 26.78 ; 
            RECT 84.84 82.44 85.16 92.09 ; 
            RECT 84.84 95.545 85.16 105.195 ; 
            RECT 85.315 6.295 85.635 9.825 ; 
            RECT 85.315 11.695 85.635 15.225 ; 
            RECT 85.96 82.44 86.28 92.09 ; 
            RECT 85.96 95.545 86.28 105.195 ; 
            RECT 87.08 25.05 87.4 26.78 ; 
            RECT 87.08 29.835 87.4 31.565 ; 
            RECT 87.08 34.62 87.4 36.35 ; 
            RECT 87.08 39.84 87.4 43.37 ; 
            RECT 87.08 48.205 87.4 51.375 ; 
            RECT 87.08 54.58 87.4 56.31 ; 
            RECT 87.08 59.785 87.4 63.315 ; 
            RECT 87.08 66.88 87.4 71.13 ; 
            RECT 87.08 74.685 87.4 78.935 ; 
            RECT 87.08 82.44 87.4 92.09 ; 
            RECT 87.08 95.545 87.4 105.195 ; 
            RECT 88.29 27.09 88.61 27.41 ; 
            RECT 88.29 31.875 88.61 32.195 ; 
            RECT 88.29 36.66 88.61 36.98 ; 
            RECT 88.29 39.11 88.61 39.43 ; 
            RECT 88.29 43.78 88.61 44.1 ; 
            RECT 88.29 51.515 88.61 51.835 ; 
            RECT 88.29 56.62 88.61 56.94 ; 
            RECT 88.29 63.725 88.61 64.045 ; 
            RECT 88.29 71.53 88.61 71.85 ; 
            RECT 88.29 79.335 88.61 79.655 ; 
            RECT 88.29 92.44 88.61 92.76 ; 
            RECT 88.29 105.545 88.61 105.865 ; 
            RECT 89.41 47.24 89.86 106.705 ; 
            RECT 89.475 46.855 89.795 47.175 ; 
            RECT 91.935 6.295 92.255 9.825 ; 
            RECT 91.935 11.695 92.255 15.225 ; 
            RECT 98.555 6.295 98.875 9.825 ; 
            RECT 98.555 11.695 98.875 15.225 ; 
            RECT 100.01 4.625 100.46 16.895 ; 
            RECT 100.075 7.42 100.395 8.7 ; 
            RECT 100.075 12.82 100.395 14.1 ; 
            RECT 101.5 18.785 101.82 19.105 ; 
            RECT 101.835 2.8 102.285 18.72 ; 
            RECT 109.76 0.575 110.21 108.555 ; 
        LAYER met2 ;
            RECT 0.16 25.225 0.54 25.605 ; 
            RECT 0.16 30.01 0.54 30.39 ; 
            RECT 0.16 34.795 0.54 35.175 ; 
            RECT 0.16 40.415 0.54 40.795 ; 
            RECT 0.19 25.215 88.77 25.615 ; 
            RECT 0.19 30 88.77 30.4 ; 
            RECT 0.19 34.785 88.77 35.185 ; 
            RECT 0.19 40.405 88.77 40.805 ; 
            RECT 2.01 48.825 2.39 49.205 ; 
            RECT 2.01 54.755 2.39 55.135 ; 
            RECT 2.01 60.36 2.39 60.74 ; 
            RECT 2.01 67.05 2.39 67.43 ; 
            RECT 2.01 74.855 2.39 75.235 ; 
            RECT 2.01 82.785 2.39 83.165 ; 
            RECT 2.01 95.89 2.39 96.27 ; 
            RECT 2.04 48.815 88.77 49.215 ; 
            RECT 2.04 54.745 88.77 55.145 ; 
            RECT 2.04 60.35 88.77 60.75 ; 
            RECT 2.04 67.04 88.77 67.44 ; 
            RECT 2.04 74.845 88.77 75.245 ; 
            RECT 2.04 82.775 88.77 83.175 ; 
            RECT 2.04 95.88 88.77 96.28 ; 
            RECT 3.5 67.04 88.77 67.44 ; 
            RECT 3.5 74.845 88.77 75.245 ; 
            RECT 9.47 68.215 88.77 68.615 ; 
            RECT 9.47 68.215 93.45 68.615 ; 
            RECT 9.47 76.02 88.77 76.42 ; 
            RECT 9.47 76.02 91.05 76.42 ; 
            RECT 21.41 69.39 88.77 69.79 ; 
            RECT 21.41 69.39 91.05 69.79 ; 
            RECT 21.41 77.195 88.77 77.595 ; 
            RECT 21.41 77.195 93.45 77.595 ; 
            RECT 22.4 54.745 88.77 55.145 ; 
            RECT 27.02 55.745 88.77 56.145 ; 
            RECT 27.02 55.745 95.85 56.145 ; 
            RECT 33.35 70.565 88.77 70.965 ; 
            RECT 33.35 70.565 92.25 70.965 ; 
            RECT 33.35 78.37 88.77 78.77 ; 
            RECT 33.35 78.37 92.25 78.77 ; 
            RECT 47.36 40.405 88.77 40.805 ; 
            RECT 53.98 42.405 88.77 42.805 ; 
            RECT 53.98 42.405 95.85 42.805 ; 
            RECT 56.495 10.205 56.875 10.585 ; 
            RECT 56.495 15.605 56.875 15.985 ; 
            RECT 56.495 20.945 106.65 21.345 ; 
            RECT 56.495 20.955 56.875 21.335 ; 
            RECT 56.495 21.945 106.65 22.345 ; 
            RECT 57.495 5.535 57.875 5.915 ; 
            RECT 57.495 10.935 57.875 11.315 ; 
            RECT 57.495 21.955 57.875 22.335 ; 
            RECT 58.835 7.86 100.535 8.26 ; 
            RECT 58.835 13.26 100.535 13.66 ; 
            RECT 60.2 82.775 88.77 83.175 ; 
            RECT 60.2 95.88 88.77 96.28 ; 
            RECT 60.88 25.215 88.77 25.615 ; 
            RECT 61.32 84.205 88.77 84.605 ; 
            RECT 61.32 84.205 105.45 84.605 ; 
            RECT 61.32 97.31 88.77 97.71 ; 
            RECT 61.32 97.31 105.45 97.71 ; 
            RECT 62.44 85.635 88.77 86.035 ; 
            RECT 62.44 85.635 93.45 86.035 ; 
            RECT 62.44 98.74 88.77 99.14 ; 
            RECT 62.44 98.74 91.05 99.14 ; 
            RECT 63.5 26.215 88.77 26.615 ; 
            RECT 63.5 26.215 95.85 26.615 ; 
            RECT 65.455 9.19 105.56 9.59 ; 
            RECT 65.455 11.925 105.56 12.325 ; 
            RECT 65.8 87.065 88.77 87.465 ; 
            RECT 65.8 87.065 105.45 87.465 ; 
            RECT 65.8 100.17 88.77 100.57 ; 
            RECT 65.8 100.17 105.45 100.57 ; 
            RECT 66.92 88.49 88.77 88.89 ; 
            RECT 66.92 88.49 91.05 88.89 ; 
            RECT 66.92 101.595 88.77 101.995 ; 
            RECT 66.92 101.595 93.45 101.995 ; 
            RECT 68.6 60.35 88.77 60.75 ; 
            RECT 70.28 89.92 88.77 90.32 ; 
            RECT 70.28 89.92 95.85 90.32 ; 
            RECT 70.28 103.025 88.77 103.425 ; 
            RECT 70.28 103.025 95.85 103.425 ; 
            RECT 71.4 91.35 88.77 91.75 ; 
            RECT 71.4 91.35 92.25 91.75 ; 
            RECT 71.4 104.455 88.77 104.855 ; 
            RECT 71.4 104.455 92.25 104.855 ; 
            RECT 73.22 62.35 88.77 62.75 ; 
            RECT 73.22 62.35 95.85 62.75 ; 
            RECT 77.605 16.93 77.985 17.31 ; 
            RECT 77.605 23.18 77.985 23.56 ; 
            RECT 78.695 6.525 105.56 6.925 ; 
            RECT 78.695 14.59 105.56 14.99 ; 
            RECT 80.46 30 88.77 30.4 ; 
            RECT 80.46 34.785 88.77 35.185 ; 
            RECT 82.96 48.815 88.77 49.215 ; 
            RECT 87.08 31 88.77 31.4 ; 
            RECT 87.08 31 94.65 31.4 ; 
            RECT 87.08 35.785 88.77 36.185 ; 
            RECT 87.08 35.785 94.65 36.185 ; 
            RECT 87.08 50.365 88.77 50.765 ; 
            RECT 87.08 50.365 94.65 50.765 ; 
            RECT 88.26 27.06 88.64 27.44 ; 
            RECT 88.26 31.845 88.64 32.225 ; 
            RECT 88.26 36.63 88.64 37.01 ; 
            RECT 88.26 39.08 88.64 39.46 ; 
            RECT 88.26 43.75 88.64 44.13 ; 
            RECT 88.26 51.485 88.64 51.865 ; 
            RECT 88.26 56.59 88.64 56.97 ; 
            RECT 88.26 63.695 88.64 64.075 ; 
            RECT 88.26 71.5 88.64 71.88 ; 
            RECT 88.26 79.305 88.64 79.685 ; 
            RECT 88.26 92.41 88.64 92.79 ; 
            RECT 88.26 105.515 88.64 105.895 ; 
            RECT 88.29 27.05 88.77 27.45 ; 
            RECT 88.29 27.05 99.45 27.45 ; 
            RECT 88.29 31.835 88.77 32.235 ; 
            RECT 88.29 31.835 103.05 32.235 ; 
            RECT 88.29 36.62 88.77 37.02 ; 
            RECT 88.29 36.62 106.65 37.02 ; 
            RECT 88.29 39.07 88.77 39.47 ; 
            RECT 88.29 39.07 103.05 39.47 ; 
            RECT 88.29 43.74 88.77 44.14 ; 
            RECT 88.29 43.74 106.65 44.14 ; 
            RECT 88.29 51.475 88.77 51.875 ; 
            RECT 88.29 51.475 94.65 51.875 ; 
            RECT 88.29 56.58 88.77 56.98 ; 
            RECT 88.29 56.58 98.25 56.98 ; 
            RECT 88.29 63.685 88.77 64.085 ; 
            RECT 88.29 63.685 97.05 64.085 ; 
            RECT 88.29 71.49 88.77 71.89 ; 
            RECT 88.29 71.49 95.85 71.89 ; 
            RECT 88.29 79.295 88.77 79.695 ; 
            RECT 88.29 79.295 95.85 79.695 ; 
            RECT 88.29 92.4 88.77 92.8 ; 
            RECT 88.29 92.4 94.65 92.8 ; 
            RECT 88.29 105.505 88.77 105.905 ; 
            RECT 88.29 105.505 94.65 105.905 ; 
            RECT 89.445 46.825 89.825 47.205 ; 
            RECT 89.475 46.815 101.85 47.215 ; 
            RECT 90.67 69.4 91.05 69.78 ; 
            RECT 90.67 76.03 91.05 76.41 ; 
            RECT 90.67 88.5 91.05 88.88 ; 
            RECT 90.67 98.75 91.05 99.13 ; 
            RECT 91.87 70.575 92.25 70.955 ; 
            RECT 91.87 78.38 92.25 78.76 ; 
            RECT 91.87 91.36 92.25 91.74 ; 
            RECT 91.87 104.465 92.25 104.845 ; 
            RECT 93.07 68.225 93.45 68.605 ; 
            RECT 93.07 77.205 93.45 77.585 ; 
            RECT 93.07 85.645 93.45 86.025 ; 
            RECT 93.07 101.605 93.45 101.985 ; 
            RECT 94.27 31.01 94.65 31.39 ; 
            RECT 94.27 35.795 94.65 36.175 ; 
            RECT 94.27 50.375 94.65 50.755 ; 
            RECT 94.27 51.485 94.65 51.865 ; 
            RECT 94.27 92.41 94.65 92.79 ; 
            RECT 94.27 105.515 94.65 105.895 ; 
            RECT 95.47 26.225 95.85 26.605 ; 
            RECT 95.47 42.415 95.85 42.795 ; 
            RECT 95.47 55.755 95.85 56.135 ; 
            RECT 95.47 62.36 95.85 62.74 ; 
            RECT 95.47 71.5 95.85 71.88 ; 
            RECT 95.47 79.305 95.85 79.685 ; 
            RECT 95.47 89.93 95.85 90.31 ; 
            RECT 95.47 103.035 95.85 103.415 ; 
            RECT 96.67 63.695 97.05 64.075 ; 
            RECT 97.87 56.59 98.25 56.97 ; 
            RECT 99.07 27.06 99.45 27.44 ; 
            RECT 100.075 7.42 100.395 8.7 ; 
            RECT 100.075 12.82 100.395 14.1 ; 
            RECT 101.47 18.755 101.85 19.135 ; 
            RECT 101.47 46.825 101.85 47.205 ; 
            RECT 102.67 21.955 103.05 22.335 ; 
            RECT 102.67 31.845 103.05 32.225 ; 
            RECT 102.67 39.08 103.05 39.46 ; 
            RECT 103.87 84.215 104.25 84.595 ; 
            RECT 103.87 100.18 104.25 100.56 ; 
            RECT 105.07 87.075 105.45 87.455 ; 
            RECT 105.07 97.32 105.45 97.7 ; 
            RECT 106.27 20.955 106.65 21.335 ; 
            RECT 106.27 36.63 106.65 37.01 ; 
            RECT 106.27 43.75 106.65 44.13 ; 
        LAYER met3 ;
            RECT 56.385 5.425 56.985 16.095 ; 
            RECT 56.385 15.495 56.985 21.445 ; 
            RECT 56.435 10.145 56.935 10.645 ; 
            RECT 56.435 15.545 56.935 16.045 ; 
            RECT 56.435 20.895 56.935 21.395 ; 
            RECT 57.385 5.425 57.985 16.095 ; 
            RECT 57.385 15.495 57.985 22.445 ; 
            RECT 57.435 5.475 57.935 5.975 ; 
            RECT 57.435 10.875 57.935 11.375 ; 
            RECT 57.435 21.895 57.935 22.395 ; 
            RECT 77.495 16.82 78.095 23.67 ; 
            RECT 77.545 16.87 78.045 17.37 ; 
            RECT 77.545 23.12 78.045 23.62 ; 
            RECT 90.56 69.29 91.16 99.24 ; 
            RECT 90.61 69.34 91.11 69.84 ; 
            RECT 90.61 75.97 91.11 76.47 ; 
            RECT 90.61 88.44 91.11 88.94 ; 
            RECT 90.61 98.69 91.11 99.19 ; 
            RECT 91.76 70.465 92.36 104.955 ; 
            RECT 91.81 70.515 92.31 71.015 ; 
            RECT 91.81 78.32 92.31 78.82 ; 
            RECT 91.81 91.3 92.31 91.8 ; 
            RECT 91.81 104.405 92.31 104.905 ; 
            RECT 92.96 68.115 93.56 102.095 ; 
            RECT 93.01 68.165 93.51 68.665 ; 
            RECT 93.01 77.145 93.51 77.645 ; 
            RECT 93.01 85.585 93.51 86.085 ; 
            RECT 93.01 101.545 93.51 102.045 ; 
            RECT 94.16 30.9 94.76 106.005 ; 
            RECT 94.21 30.95 94.71 31.45 ; 
            RECT 94.21 35.735 94.71 36.235 ; 
            RECT 94.21 50.315 94.71 50.815 ; 
            RECT 94.21 51.425 94.71 51.925 ; 
            RECT 94.21 92.35 94.71 92.85 ; 
            RECT 94.21 105.455 94.71 105.955 ; 
            RECT 95.36 26.115 95.96 103.525 ; 
            RECT 95.41 26.165 95.91 26.665 ; 
            RECT 95.41 42.355 95.91 42.855 ; 
            RECT 95.41 55.695 95.91 56.195 ; 
            RECT 95.41 62.3 95.91 62.8 ; 
            RECT 95.41 71.44 95.91 71.94 ; 
            RECT 95.41 79.245 95.91 79.745 ; 
            RECT 95.41 89.87 95.91 90.37 ; 
            RECT 95.41 102.975 95.91 103.475 ; 
            RECT 96.61 63.635 97.11 64.135 ; 
            RECT 97.81 56.53 98.31 57.03 ; 
            RECT 98.96 26.95 99.56 46.14 ; 
            RECT 99.01 27 99.51 27.5 ; 
            RECT 100.16 44.64 100.76 46.14 ; 
            RECT 101.36 18.645 101.96 47.315 ; 
            RECT 101.41 18.695 101.91 19.195 ; 
            RECT 101.41 46.765 101.91 47.265 ; 
            RECT 102.56 21.845 103.16 46.14 ; 
            RECT 102.61 21.895 103.11 22.395 ; 
            RECT 102.61 31.785 103.11 32.285 ; 
            RECT 102.61 39.02 103.11 39.52 ; 
            RECT 103.76 6.425 104.36 12.425 ; 
            RECT 103.76 11.525 104.36 100.67 ; 
            RECT 103.81 84.155 104.31 84.655 ; 
            RECT 103.81 100.12 104.31 100.62 ; 
            RECT 104.96 9.09 105.56 15.09 ; 
            RECT 104.96 14.19 105.56 97.81 ; 
            RECT 105.01 87.015 105.51 87.515 ; 
            RECT 105.01 97.26 105.51 97.76 ; 
            RECT 106.16 20.845 106.76 46.14 ; 
            RECT 106.21 20.895 106.71 21.395 ; 
            RECT 106.21 36.57 106.71 37.07 ; 
            RECT 106.21 43.69 106.71 44.19 ; 
    END 
END nq_gm 
END LIBRARY 

