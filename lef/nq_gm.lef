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
            RECT 3.515 24.415 5.815 24.745 ; 
            RECT 3.515 24.415 5.815 28.78 ; 
            RECT 3.515 31.855 3.805 33.545 ; 
            RECT 3.515 36.64 3.805 38.33 ; 
            RECT 3.515 41.74 9.855 46.105 ; 
            RECT 3.515 45.775 9.855 46.105 ; 
            RECT 3.515 50.265 3.805 53.315 ; 
            RECT 3.515 55.945 7.835 56.275 ; 
            RECT 3.515 55.945 7.835 58.29 ; 
            RECT 3.515 61.05 7.835 61.38 ; 
            RECT 3.515 61.05 7.835 65.415 ; 
            RECT 3.515 68.155 9.19 68.485 ; 
            RECT 3.515 68.155 9.19 73.21 ; 
            RECT 3.515 75.96 9.19 76.29 ; 
            RECT 3.515 75.96 9.19 81.015 ; 
            RECT 3.515 83.765 4.385 84.095 ; 
            RECT 3.515 83.765 4.385 94.19 ; 
            RECT 3.515 96.87 4.385 97.2 ; 
            RECT 3.515 96.87 4.385 107.295 ; 
            RECT 4.025 53.51 7.415 53.84 ; 
            RECT 4.085 33.87 9.855 34.2 ; 
            RECT 4.085 38.655 9.855 38.985 ; 
            RECT 4.635 84.34 4.925 94.19 ; 
            RECT 4.635 97.445 4.925 107.295 ; 
            RECT 5.175 94.435 5.505 94.765 ; 
            RECT 5.175 107.54 5.505 107.87 ; 
            RECT 5.755 84.34 6.045 94.19 ; 
            RECT 5.755 97.445 6.045 107.295 ; 
            RECT 6.135 25.05 6.425 28.78 ; 
            RECT 6.295 94.435 6.625 94.765 ; 
            RECT 6.295 107.54 6.625 107.87 ; 
            RECT 6.745 29.085 8.435 29.415 ; 
            RECT 6.875 84.34 7.165 94.19 ; 
            RECT 6.875 97.445 7.165 107.295 ; 
            RECT 7.415 83.765 8.285 84.095 ; 
            RECT 7.415 83.765 8.865 84.095 ; 
            RECT 7.415 83.765 8.865 94.19 ; 
            RECT 7.415 96.87 8.285 97.2 ; 
            RECT 7.415 96.87 8.865 97.2 ; 
            RECT 7.415 96.87 8.865 107.295 ; 
            RECT 7.635 50.265 7.925 53.315 ; 
            RECT 8.135 56.6 8.425 58.29 ; 
            RECT 8.135 61.685 8.425 65.415 ; 
            RECT 8.725 58.615 12.455 58.945 ; 
            RECT 8.725 65.72 12.455 66.05 ; 
            RECT 8.755 25.05 9.045 28.78 ; 
            RECT 9.115 84.34 9.405 94.19 ; 
            RECT 9.115 97.445 9.405 107.295 ; 
            RECT 9.365 29.085 11.055 29.415 ; 
            RECT 9.485 68.8 9.775 73.21 ; 
            RECT 9.485 76.605 9.775 81.015 ; 
            RECT 9.655 94.435 9.985 94.765 ; 
            RECT 9.655 107.54 9.985 107.87 ; 
            RECT 10.07 73.525 15.16 73.855 ; 
            RECT 10.07 81.33 15.16 81.66 ; 
            RECT 10.135 31.855 10.425 33.545 ; 
            RECT 10.135 36.64 10.425 38.33 ; 
            RECT 10.135 41.74 10.425 45.47 ; 
            RECT 10.235 84.34 10.525 94.19 ; 
            RECT 10.235 97.445 10.525 107.295 ; 
            RECT 10.705 45.775 16.475 46.105 ; 
            RECT 10.775 94.435 11.105 94.765 ; 
            RECT 10.775 107.54 11.105 107.87 ; 
            RECT 11.355 84.34 11.645 94.19 ; 
            RECT 11.355 97.445 11.645 107.295 ; 
            RECT 11.375 25.05 11.665 28.78 ; 
            RECT 11.895 83.765 12.765 84.095 ; 
            RECT 11.895 83.765 13.345 84.095 ; 
            RECT 11.895 83.765 13.345 94.19 ; 
            RECT 11.895 96.87 12.765 97.2 ; 
            RECT 11.895 96.87 13.345 97.2 ; 
            RECT 11.895 96.87 13.345 107.295 ; 
            RECT 11.985 29.085 13.675 29.415 ; 
            RECT 12.755 56.6 13.045 58.29 ; 
            RECT 12.755 61.685 13.045 65.415 ; 
            RECT 13.345 58.615 17.075 58.945 ; 
            RECT 13.345 65.72 17.075 66.05 ; 
            RECT 13.595 84.34 13.885 94.19 ; 
            RECT 13.595 97.445 13.885 107.295 ; 
            RECT 13.995 25.05 14.285 28.78 ; 
            RECT 14.135 94.435 14.465 94.765 ; 
            RECT 14.135 107.54 14.465 107.87 ; 
            RECT 14.605 29.085 16.295 29.415 ; 
            RECT 14.715 84.34 15.005 94.19 ; 
            RECT 14.715 97.445 15.005 107.295 ; 
            RECT 15.255 94.435 15.585 94.765 ; 
            RECT 15.255 107.54 15.585 107.87 ; 
            RECT 15.455 68.8 15.745 73.21 ; 
            RECT 15.455 76.605 15.745 81.015 ; 
            RECT 15.835 84.34 16.125 94.19 ; 
            RECT 15.835 97.445 16.125 107.295 ; 
            RECT 16.04 73.525 21.13 73.855 ; 
            RECT 16.04 81.33 21.13 81.66 ; 
            RECT 16.375 83.765 17.245 84.095 ; 
            RECT 16.375 83.765 17.825 84.095 ; 
            RECT 16.375 83.765 17.825 94.19 ; 
            RECT 16.375 96.87 17.245 97.2 ; 
            RECT 16.375 96.87 17.825 97.2 ; 
            RECT 16.375 96.87 17.825 107.295 ; 
            RECT 16.615 25.05 16.905 28.78 ; 
            RECT 16.755 41.74 17.045 45.47 ; 
            RECT 17.225 24.415 19.525 24.745 ; 
            RECT 17.225 24.415 19.525 28.78 ; 
            RECT 17.325 41.105 23.095 41.435 ; 
            RECT 17.375 56.6 17.665 58.29 ; 
            RECT 17.375 61.685 17.665 65.415 ; 
            RECT 17.965 58.615 21.695 58.945 ; 
            RECT 17.965 61.05 22.285 61.38 ; 
            RECT 17.965 61.05 22.285 65.415 ; 
            RECT 18.075 84.34 18.365 94.19 ; 
            RECT 18.075 97.445 18.365 107.295 ; 
            RECT 18.615 94.435 18.945 94.765 ; 
            RECT 18.615 107.54 18.945 107.87 ; 
            RECT 19.195 84.34 19.485 94.19 ; 
            RECT 19.195 97.445 19.485 107.295 ; 
            RECT 19.735 94.435 20.065 94.765 ; 
            RECT 19.735 107.54 20.065 107.87 ; 
            RECT 20.315 84.34 20.605 94.19 ; 
            RECT 20.315 97.445 20.605 107.295 ; 
            RECT 20.855 83.765 21.725 84.095 ; 
            RECT 20.855 83.765 22.305 84.095 ; 
            RECT 20.855 83.765 22.305 94.19 ; 
            RECT 20.855 96.87 21.725 97.2 ; 
            RECT 20.855 96.87 22.305 97.2 ; 
            RECT 20.855 96.87 22.305 107.295 ; 
            RECT 21.425 68.8 21.715 73.21 ; 
            RECT 21.425 76.605 21.715 81.015 ; 
            RECT 21.995 56.6 22.285 58.29 ; 
            RECT 22.01 73.525 27.1 73.855 ; 
            RECT 22.01 81.33 27.1 81.66 ; 
            RECT 22.555 84.34 22.845 94.19 ; 
            RECT 22.555 97.445 22.845 107.295 ; 
            RECT 22.585 58.615 26.315 58.945 ; 
            RECT 23.095 94.435 23.425 94.765 ; 
            RECT 23.095 107.54 23.425 107.87 ; 
            RECT 23.375 41.74 23.665 45.47 ; 
            RECT 23.675 84.34 23.965 94.19 ; 
            RECT 23.675 97.445 23.965 107.295 ; 
            RECT 23.945 41.105 29.715 41.435 ; 
            RECT 24.215 94.435 24.545 94.765 ; 
            RECT 24.215 107.54 24.545 107.87 ; 
            RECT 24.795 84.34 25.085 94.19 ; 
            RECT 24.795 97.445 25.085 107.295 ; 
            RECT 25.335 83.765 26.205 84.095 ; 
            RECT 25.335 83.765 26.785 84.095 ; 
            RECT 25.335 83.765 26.785 94.19 ; 
            RECT 25.335 96.87 26.205 97.2 ; 
            RECT 25.335 96.87 26.785 97.2 ; 
            RECT 25.335 96.87 26.785 107.295 ; 
            RECT 26.615 56.6 26.905 58.29 ; 
            RECT 27.035 84.34 27.325 94.19 ; 
            RECT 27.035 97.445 27.325 107.295 ; 
            RECT 27.205 58.615 30.935 58.945 ; 
            RECT 27.395 68.8 27.685 73.21 ; 
            RECT 27.395 76.605 27.685 81.015 ; 
            RECT 27.575 94.435 27.905 94.765 ; 
            RECT 27.575 107.54 27.905 107.87 ; 
            RECT 27.98 73.525 33.07 73.855 ; 
            RECT 27.98 81.33 33.07 81.66 ; 
            RECT 28.155 84.34 28.445 94.19 ; 
            RECT 28.155 97.445 28.445 107.295 ; 
            RECT 28.695 94.435 29.025 94.765 ; 
            RECT 28.695 107.54 29.025 107.87 ; 
            RECT 29.275 84.34 29.565 94.19 ; 
            RECT 29.275 97.445 29.565 107.295 ; 
            RECT 29.815 83.765 30.685 84.095 ; 
            RECT 29.815 83.765 30.685 94.19 ; 
            RECT 29.815 96.87 30.685 97.2 ; 
            RECT 29.815 96.87 30.685 107.295 ; 
            RECT 29.995 41.74 30.285 45.47 ; 
            RECT 30.565 45.775 36.335 46.105 ; 
            RECT 31.235 56.6 31.525 58.29 ; 
            RECT 31.825 58.615 35.555 58.945 ; 
            RECT 33.365 68.8 33.655 73.21 ; 
            RECT 33.365 76.605 33.655 81.015 ; 
            RECT 33.95 73.525 39.04 73.855 ; 
            RECT 33.95 81.33 39.04 81.66 ; 
            RECT 35.855 56.6 36.145 58.29 ; 
            RECT 36.445 58.615 40.175 58.945 ; 
            RECT 36.615 41.74 36.905 45.47 ; 
            RECT 37.185 41.74 43.525 46.105 ; 
            RECT 37.185 45.775 43.525 46.105 ; 
            RECT 39.335 68.8 39.625 73.21 ; 
            RECT 39.335 76.605 39.625 81.015 ; 
            RECT 39.92 73.525 45.01 73.855 ; 
            RECT 39.92 81.33 45.01 81.66 ; 
            RECT 40.475 56.6 40.765 58.29 ; 
            RECT 41.065 58.615 44.795 58.945 ; 
            RECT 45.095 56.6 45.385 58.29 ; 
            RECT 45.305 68.8 45.595 73.21 ; 
            RECT 45.305 76.605 45.595 81.015 ; 
            RECT 45.685 58.615 49.415 58.945 ; 
            RECT 45.89 73.525 50.98 73.855 ; 
            RECT 45.89 81.33 50.98 81.66 ; 
            RECT 49.715 56.6 50.005 58.29 ; 
            RECT 50.305 58.615 54.035 58.945 ; 
            RECT 51.275 68.8 51.565 73.21 ; 
            RECT 51.275 76.605 51.565 81.015 ; 
            RECT 51.86 73.525 56.95 73.855 ; 
            RECT 51.86 81.33 56.95 81.66 ; 
            RECT 53.31 2.35 102.285 2.8 ; 
            RECT 53.31 2.8 53.76 18.72 ; 
            RECT 53.31 18.72 102.285 19.17 ; 
            RECT 54.335 56.6 54.625 58.29 ; 
            RECT 54.925 58.615 58.655 58.945 ; 
            RECT 55.135 4.175 100.46 4.625 ; 
            RECT 55.135 4.625 55.585 16.895 ; 
            RECT 55.135 16.895 100.46 17.345 ; 
            RECT 57.245 68.8 57.535 73.21 ; 
            RECT 57.245 76.605 57.535 81.015 ; 
            RECT 57.83 73.525 62.92 73.855 ; 
            RECT 57.83 81.33 62.92 81.66 ; 
            RECT 58.85 5.56 65.19 5.89 ; 
            RECT 58.85 5.56 65.19 9.925 ; 
            RECT 58.85 11.595 65.19 15.96 ; 
            RECT 58.85 15.63 65.19 15.96 ; 
            RECT 58.955 56.6 59.245 58.29 ; 
            RECT 59.545 58.615 63.275 58.945 ; 
            RECT 63.215 68.8 63.505 73.21 ; 
            RECT 63.215 76.605 63.505 81.015 ; 
            RECT 63.575 56.6 63.865 58.29 ; 
            RECT 63.8 73.525 68.89 73.855 ; 
            RECT 63.8 81.33 68.89 81.66 ; 
            RECT 64.165 55.945 68.485 56.275 ; 
            RECT 64.165 55.945 68.485 58.29 ; 
            RECT 65.47 6.195 65.76 9.925 ; 
            RECT 65.47 11.595 65.76 15.325 ; 
            RECT 66.04 10.23 71.81 10.56 ; 
            RECT 66.04 15.63 71.81 15.96 ; 
            RECT 69.185 68.8 69.475 73.21 ; 
            RECT 69.185 76.605 69.475 81.015 ; 
            RECT 69.77 73.525 74.86 73.855 ; 
            RECT 69.77 81.33 74.86 81.66 ; 
            RECT 72.09 6.195 72.38 9.925 ; 
            RECT 72.09 11.595 72.38 15.325 ; 
            RECT 72.66 5.56 78.43 5.89 ; 
            RECT 72.66 10.96 78.43 11.29 ; 
            RECT 75.155 68.8 75.445 73.21 ; 
            RECT 75.155 76.605 75.445 81.015 ; 
            RECT 75.74 73.525 80.83 73.855 ; 
            RECT 75.74 81.33 80.83 81.66 ; 
            RECT 78.71 6.195 79 9.925 ; 
            RECT 78.71 11.595 79 15.325 ; 
            RECT 79.28 5.56 85.05 5.89 ; 
            RECT 79.28 10.96 85.05 11.29 ; 
            RECT 81.125 68.8 81.415 73.21 ; 
            RECT 81.125 76.605 81.415 81.015 ; 
            RECT 81.71 68.155 87.385 68.485 ; 
            RECT 81.71 68.155 87.385 73.21 ; 
            RECT 81.71 75.96 87.385 76.29 ; 
            RECT 81.71 75.96 87.385 81.015 ; 
            RECT 85.33 6.195 85.62 9.925 ; 
            RECT 85.33 11.595 85.62 15.325 ; 
            RECT 85.9 10.23 91.67 10.56 ; 
            RECT 85.9 15.63 91.67 15.96 ; 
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
            RECT 3.5 25.15 3.82 28.68 ; 
            RECT 3.5 31.835 3.82 33.565 ; 
            RECT 3.5 36.62 3.82 38.35 ; 
            RECT 3.5 41.84 3.82 45.37 ; 
            RECT 3.5 50.205 3.82 53.375 ; 
            RECT 3.5 56.58 3.82 58.31 ; 
            RECT 3.5 61.785 3.82 65.315 ; 
            RECT 3.5 68.88 3.82 73.13 ; 
            RECT 3.5 76.685 3.82 80.935 ; 
            RECT 3.5 84.44 3.82 94.09 ; 
            RECT 3.5 97.545 3.82 107.195 ; 
            RECT 4.125 33.89 11.49 34.18 ; 
            RECT 4.125 38.675 11.49 38.965 ; 
            RECT 4.135 53.53 8.99 53.82 ; 
            RECT 4.62 84.44 4.94 94.09 ; 
            RECT 4.62 97.545 4.94 107.195 ; 
            RECT 5.195 94.455 31.75 94.745 ; 
            RECT 5.195 107.56 31.75 107.85 ; 
            RECT 5.74 84.44 6.06 94.09 ; 
            RECT 5.74 97.545 6.06 107.195 ; 
            RECT 6.12 25.15 6.44 28.68 ; 
            RECT 6.725 29.105 20.59 29.395 ; 
            RECT 6.86 84.44 7.18 94.09 ; 
            RECT 6.86 97.545 7.18 107.195 ; 
            RECT 7.62 50.205 7.94 53.375 ; 
            RECT 7.98 84.44 8.3 94.09 ; 
            RECT 7.98 97.545 8.3 107.195 ; 
            RECT 8.12 56.58 8.44 58.31 ; 
            RECT 8.12 61.785 8.44 65.315 ; 
            RECT 8.74 25.15 9.06 28.68 ; 
            RECT 8.825 58.635 69.55 58.925 ; 
            RECT 8.825 65.74 23.35 66.03 ; 
            RECT 8.83 53.515 9.15 53.835 ; 
            RECT 9.1 84.44 9.42 94.09 ; 
            RECT 9.1 97.545 9.42 107.195 ; 
            RECT 9.47 68.88 9.79 73.13 ; 
            RECT 9.47 76.685 9.79 80.935 ; 
            RECT 10.12 31.835 10.44 33.565 ; 
            RECT 10.12 36.62 10.44 38.35 ; 
            RECT 10.12 41.84 10.44 45.37 ; 
            RECT 10.13 73.545 88.45 73.835 ; 
            RECT 10.13 81.35 88.45 81.64 ; 
            RECT 10.22 84.44 10.54 94.09 ; 
            RECT 10.22 97.545 10.54 107.195 ; 
            RECT 10.745 45.795 44.59 46.085 ; 
            RECT 11.33 33.875 11.65 34.195 ; 
            RECT 11.33 38.66 11.65 38.98 ; 
            RECT 11.34 84.44 11.66 94.09 ; 
            RECT 11.34 97.545 11.66 107.195 ; 
            RECT 11.36 25.15 11.68 28.68 ; 
            RECT 12.46 84.44 12.78 94.09 ; 
            RECT 12.46 97.545 12.78 107.195 ; 
            RECT 12.74 56.58 13.06 58.31 ; 
            RECT 12.74 61.785 13.06 65.315 ; 
            RECT 13.58 84.44 13.9 94.09 ; 
            RECT 13.58 97.545 13.9 107.195 ; 
            RECT 13.98 25.15 14.3 28.68 ; 
            RECT 14.7 84.44 15.02 94.09 ; 
            RECT 14.7 97.545 15.02 107.195 ; 
            RECT 15.44 68.88 15.76 73.13 ; 
            RECT 15.44 76.685 15.76 80.935 ; 
            RECT 15.82 84.44 16.14 94.09 ; 
            RECT 15.82 97.545 16.14 107.195 ; 
            RECT 16.6 25.15 16.92 28.68 ; 
            RECT 16.74 41.84 17.06 45.37 ; 
            RECT 16.94 84.44 17.26 94.09 ; 
            RECT 16.94 97.545 17.26 107.195 ; 
            RECT 17.36 56.58 17.68 58.31 ; 
            RECT 17.36 61.785 17.68 65.315 ; 
            RECT 17.365 41.125 44.59 41.415 ; 
            RECT 18.06 84.44 18.38 94.09 ; 
            RECT 18.06 97.545 18.38 107.195 ; 
            RECT 19.18 84.44 19.5 94.09 ; 
            RECT 19.18 97.545 19.5 107.195 ; 
            RECT 19.22 25.15 19.54 28.68 ; 
            RECT 20.3 84.44 20.62 94.09 ; 
            RECT 20.3 97.545 20.62 107.195 ; 
            RECT 20.43 29.09 20.75 29.41 ; 
            RECT 21.41 68.88 21.73 73.13 ; 
            RECT 21.41 76.685 21.73 80.935 ; 
            RECT 21.42 84.44 21.74 94.09 ; 
            RECT 21.42 97.545 21.74 107.195 ; 
            RECT 21.98 56.58 22.3 58.31 ; 
            RECT 21.98 61.785 22.3 65.315 ; 
            RECT 22.54 84.44 22.86 94.09 ; 
            RECT 22.54 97.545 22.86 107.195 ; 
            RECT 23.19 65.725 23.51 66.045 ; 
            RECT 23.36 41.84 23.68 45.37 ; 
            RECT 23.66 84.44 23.98 94.09 ; 
            RECT 23.66 97.545 23.98 107.195 ; 
            RECT 24.78 84.44 25.1 94.09 ; 
            RECT 24.78 97.545 25.1 107.195 ; 
            RECT 25.9 84.44 26.22 94.09 ; 
            RECT 25.9 97.545 26.22 107.195 ; 
            RECT 26.6 56.58 26.92 58.31 ; 
            RECT 27.02 84.44 27.34 94.09 ; 
            RECT 27.02 97.545 27.34 107.195 ; 
            RECT 27.38 68.88 27.7 73.13 ; 
            RECT 27.38 76.685 27.7 80.935 ; 
            RECT 28.14 84.44 28.46 94.09 ; 
            RECT 28.14 97.545 28.46 107.195 ; 
            RECT 29.26 84.44 29.58 94.09 ; 
            RECT 29.26 97.545 29.58 107.195 ; 
            RECT 29.98 41.84 30.3 45.37 ; 
            RECT 30.38 84.44 30.7 94.09 ; 
            RECT 30.38 97.545 30.7 107.195 ; 
            RECT 31.22 56.58 31.54 58.31 ; 
            RECT 31.59 94.44 31.91 94.76 ; 
            RECT 31.59 107.545 31.91 107.865 ; 
            RECT 33.35 68.88 33.67 73.13 ; 
            RECT 33.35 76.685 33.67 80.935 ; 
            RECT 35.84 56.58 36.16 58.31 ; 
            RECT 36.6 41.84 36.92 45.37 ; 
            RECT 39.32 68.88 39.64 73.13 ; 
            RECT 39.32 76.685 39.64 80.935 ; 
            RECT 40.46 56.58 40.78 58.31 ; 
            RECT 43.22 41.84 43.54 45.37 ; 
            RECT 44.43 41.11 44.75 41.43 ; 
            RECT 44.43 45.78 44.75 46.1 ; 
            RECT 45.08 56.58 45.4 58.31 ; 
            RECT 45.29 68.88 45.61 73.13 ; 
            RECT 45.29 76.685 45.61 80.935 ; 
            RECT 49.7 56.58 50.02 58.31 ; 
            RECT 51.26 68.88 51.58 73.13 ; 
            RECT 51.26 76.685 51.58 80.935 ; 
            RECT 53.31 2.35 102.285 2.8 ; 
            RECT 53.31 2.8 53.76 18.72 ; 
            RECT 53.31 18.72 102.285 19.17 ; 
            RECT 54.32 56.58 54.64 58.31 ; 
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
            RECT 58.94 56.58 59.26 58.31 ; 
            RECT 63.2 68.88 63.52 73.13 ; 
            RECT 63.2 76.685 63.52 80.935 ; 
            RECT 63.56 56.58 63.88 58.31 ; 
            RECT 65.455 6.295 65.775 9.825 ; 
            RECT 65.455 11.695 65.775 15.225 ; 
            RECT 68.18 56.58 68.5 58.31 ; 
            RECT 69.17 68.88 69.49 73.13 ; 
            RECT 69.17 76.685 69.49 80.935 ; 
            RECT 69.39 58.62 69.71 58.94 ; 
            RECT 72.075 6.295 72.395 9.825 ; 
            RECT 72.075 11.695 72.395 15.225 ; 
            RECT 75.14 68.88 75.46 73.13 ; 
            RECT 75.14 76.685 75.46 80.935 ; 
            RECT 77.635 16.96 77.955 17.28 ; 
            RECT 77.635 23.21 77.955 23.53 ; 
            RECT 78.695 6.295 79.015 9.825 ; 
            RECT 78.695 11.695 79.015 15.225 ; 
            RECT 81.11 68.88 81.43 73.13 ; 
            RECT 81.11 76.685 81.43 80.935 ; 
            RECT 85.315 6.295 85.635 9.825 ; 
            RECT 85.315 11.695 85.635 15.225 ; 
            RECT 87.08 68.88 87.4 73.13 ; 
            RECT 87.08 76.685 87.4 80.935 ; 
            RECT 88.29 73.53 88.61 73.85 ; 
            RECT 88.29 81.335 88.61 81.655 ; 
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
            RECT 0.19 25.715 20.91 26.115 ; 
            RECT 0.19 32 11.81 32.4 ; 
            RECT 0.19 36.785 11.81 37.185 ; 
            RECT 0.19 42.405 44.91 42.805 ; 
            RECT 2.01 50.825 2.39 51.205 ; 
            RECT 2.01 56.755 2.39 57.135 ; 
            RECT 2.01 62.36 2.39 62.74 ; 
            RECT 2.01 69.05 2.39 69.43 ; 
            RECT 2.01 76.855 2.39 77.235 ; 
            RECT 2.01 84.785 2.39 85.165 ; 
            RECT 2.01 97.89 2.39 98.27 ; 
            RECT 2.04 50.815 9.31 51.215 ; 
            RECT 2.04 56.745 69.87 57.145 ; 
            RECT 2.04 62.35 23.67 62.75 ; 
            RECT 2.04 69.04 88.77 69.44 ; 
            RECT 2.04 76.845 88.77 77.245 ; 
            RECT 2.04 84.775 32.07 85.175 ; 
            RECT 2.04 97.88 32.07 98.28 ; 
            RECT 3.5 25.715 20.91 26.115 ; 
            RECT 3.5 32 11.81 32.4 ; 
            RECT 3.5 36.785 11.81 37.185 ; 
            RECT 3.5 42.405 44.91 42.805 ; 
            RECT 3.5 50.815 9.31 51.215 ; 
            RECT 3.5 56.745 69.87 57.145 ; 
            RECT 3.5 62.35 23.67 62.75 ; 
            RECT 3.5 69.04 88.77 69.44 ; 
            RECT 3.5 76.845 88.77 77.245 ; 
            RECT 3.5 84.775 32.07 85.175 ; 
            RECT 3.5 97.88 32.07 98.28 ; 
            RECT 4.62 86.205 32.07 86.605 ; 
            RECT 4.62 86.205 105.45 86.605 ; 
            RECT 4.62 99.31 32.07 99.71 ; 
            RECT 4.62 99.31 105.45 99.71 ; 
            RECT 5.74 87.635 32.07 88.035 ; 
            RECT 5.74 87.635 93.45 88.035 ; 
            RECT 5.74 100.74 32.07 101.14 ; 
            RECT 5.74 100.74 91.05 101.14 ; 
            RECT 6.12 27.715 20.91 28.115 ; 
            RECT 6.12 27.715 95.85 28.115 ; 
            RECT 7.62 52.365 9.31 52.765 ; 
            RECT 7.62 52.365 94.65 52.765 ; 
            RECT 8.12 57.745 69.87 58.145 ; 
            RECT 8.12 57.745 95.85 58.145 ; 
            RECT 8.12 64.35 23.67 64.75 ; 
            RECT 8.12 64.35 95.85 64.75 ; 
            RECT 8.8 53.485 9.18 53.865 ; 
            RECT 8.83 53.475 9.31 53.875 ; 
            RECT 8.83 53.475 94.65 53.875 ; 
            RECT 9.1 89.065 32.07 89.465 ; 
            RECT 9.1 89.065 105.45 89.465 ; 
            RECT 9.1 102.17 32.07 102.57 ; 
            RECT 9.1 102.17 105.45 102.57 ; 
            RECT 9.47 70.215 88.77 70.615 ; 
            RECT 9.47 70.215 93.45 70.615 ; 
            RECT 9.47 78.02 88.77 78.42 ; 
            RECT 9.47 78.02 91.05 78.42 ; 
            RECT 10.12 33 11.81 33.4 ; 
            RECT 10.12 33 94.65 33.4 ; 
            RECT 10.12 37.785 11.81 38.185 ; 
            RECT 10.12 37.785 94.65 38.185 ; 
            RECT 10.12 44.405 44.91 44.805 ; 
            RECT 10.12 44.405 95.85 44.805 ; 
            RECT 10.22 90.49 32.07 90.89 ; 
            RECT 10.22 90.49 91.05 90.89 ; 
            RECT 10.22 103.595 32.07 103.995 ; 
            RECT 10.22 103.595 93.45 103.995 ; 
            RECT 11.3 33.845 11.68 34.225 ; 
            RECT 11.3 38.63 11.68 39.01 ; 
            RECT 11.33 33.835 11.81 34.235 ; 
            RECT 11.33 33.835 103.05 34.235 ; 
            RECT 11.33 38.62 11.81 39.02 ; 
            RECT 11.33 38.62 106.65 39.02 ; 
            RECT 13.58 91.92 32.07 92.32 ; 
            RECT 13.58 91.92 95.85 92.32 ; 
            RECT 13.58 105.025 32.07 105.425 ; 
            RECT 13.58 105.025 95.85 105.425 ; 
            RECT 14.7 93.35 32.07 93.75 ; 
            RECT 14.7 93.35 92.25 93.75 ; 
            RECT 14.7 106.455 32.07 106.855 ; 
            RECT 14.7 106.455 92.25 106.855 ; 
            RECT 20.4 29.06 20.78 29.44 ; 
            RECT 20.43 29.05 20.91 29.45 ; 
            RECT 20.43 29.05 99.45 29.45 ; 
            RECT 21.41 71.39 88.77 71.79 ; 
            RECT 21.41 71.39 91.05 71.79 ; 
            RECT 21.41 79.195 88.77 79.595 ; 
            RECT 21.41 79.195 93.45 79.595 ; 
            RECT 23.16 65.695 23.54 66.075 ; 
            RECT 23.19 65.685 23.67 66.085 ; 
            RECT 23.19 65.685 97.05 66.085 ; 
            RECT 31.56 94.41 31.94 94.79 ; 
            RECT 31.56 107.515 31.94 107.895 ; 
            RECT 31.59 94.4 32.07 94.8 ; 
            RECT 31.59 94.4 94.65 94.8 ; 
            RECT 31.59 107.505 32.07 107.905 ; 
            RECT 31.59 107.505 94.65 107.905 ; 
            RECT 33.35 72.565 88.77 72.965 ; 
            RECT 33.35 72.565 92.25 72.965 ; 
            RECT 33.35 80.37 88.77 80.77 ; 
            RECT 33.35 80.37 92.25 80.77 ; 
            RECT 44.4 41.08 44.78 41.46 ; 
            RECT 44.4 45.75 44.78 46.13 ; 
            RECT 44.43 41.07 44.91 41.47 ; 
            RECT 44.43 41.07 103.05 41.47 ; 
            RECT 44.43 45.74 44.91 46.14 ; 
            RECT 44.43 45.74 106.65 46.14 ; 
            RECT 51.535 10.56 57.685 10.96 ; 
            RECT 51.645 10.57 52.025 10.95 ; 
            RECT 51.645 21.945 103.05 22.345 ; 
            RECT 51.645 21.955 52.025 22.335 ; 
            RECT 56.495 5.535 56.875 5.915 ; 
            RECT 56.495 15.605 56.875 15.985 ; 
            RECT 56.495 20.945 106.65 21.345 ; 
            RECT 56.495 20.955 56.875 21.335 ; 
            RECT 57.495 10.57 57.875 10.95 ; 
            RECT 58.835 7.86 100.535 8.26 ; 
            RECT 58.835 13.26 100.535 13.66 ; 
            RECT 65.455 9.19 105.56 9.59 ; 
            RECT 65.455 11.925 105.56 12.325 ; 
            RECT 69.36 58.59 69.74 58.97 ; 
            RECT 69.39 58.58 69.87 58.98 ; 
            RECT 69.39 58.58 98.25 58.98 ; 
            RECT 77.605 16.93 77.985 17.31 ; 
            RECT 77.605 23.18 77.985 23.56 ; 
            RECT 78.695 6.525 105.56 6.925 ; 
            RECT 78.695 14.59 105.56 14.99 ; 
            RECT 88.26 73.5 88.64 73.88 ; 
            RECT 88.26 81.305 88.64 81.685 ; 
            RECT 88.29 73.49 88.77 73.89 ; 
            RECT 88.29 73.49 95.85 73.89 ; 
            RECT 88.29 81.295 88.77 81.695 ; 
            RECT 88.29 81.295 95.85 81.695 ; 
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

