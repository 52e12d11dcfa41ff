# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_gm
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 110.335 BY 105.77 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 96.56 59.625 97.16 60.825 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 97.76 52.52 98.36 53.72 ; 
        END 
    END TRACK 
    PIN CMT 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 98.96 41.58 99.56 42.78 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 100.16 41.58 100.76 42.78 ; 
        END 
    END VC 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 102.56 41.58 103.16 42.78 ; 
        END 
    END INN 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 103.76 96.11 104.36 97.31 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 104.96 93.25 105.56 94.45 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 106.16 41.58 106.76 42.78 ; 
        END 
    END INP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.975 103.345 89.86 103.795 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 105.195 110.21 105.645 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 105.195 ; 
            RECT 0.125 105.195 110.21 105.645 ; 
            RECT 0.575 36.475 109.76 36.925 ; 
            RECT 0.575 41.58 109.76 42.03 ; 
            RECT 1.975 43.43 89.86 43.88 ; 
            RECT 1.975 43.88 2.425 103.345 ; 
            RECT 1.975 103.345 89.86 103.795 ; 
            RECT 2.425 49.315 89.41 49.765 ; 
            RECT 2.425 54.42 89.41 54.87 ; 
            RECT 2.425 61.525 89.41 61.975 ; 
            RECT 2.425 69.33 89.41 69.78 ; 
            RECT 2.425 77.135 89.41 77.585 ; 
            RECT 2.425 90.24 89.41 90.69 ; 
            RECT 3.515 62.795 9.19 63.125 ; 
            RECT 3.515 62.795 9.19 67.85 ; 
            RECT 3.515 70.6 9.19 70.93 ; 
            RECT 3.515 70.6 9.19 75.655 ; 
            RECT 9.485 63.44 9.775 67.85 ; 
            RECT 9.485 71.245 9.775 75.655 ; 
            RECT 10.07 68.165 15.16 68.495 ; 
            RECT 10.07 75.97 15.16 76.3 ; 
            RECT 15.455 63.44 15.745 67.85 ; 
            RECT 15.455 71.245 15.745 75.655 ; 
            RECT 16.04 68.165 21.13 68.495 ; 
            RECT 16.04 75.97 21.13 76.3 ; 
            RECT 21.425 63.44 21.715 67.85 ; 
            RECT 21.425 71.245 21.715 75.655 ; 
            RECT 22.01 68.165 27.1 68.495 ; 
            RECT 22.01 75.97 27.1 76.3 ; 
            RECT 22.415 50.585 26.735 50.915 ; 
            RECT 22.415 50.585 26.735 52.93 ; 
            RECT 27.035 51.24 27.325 52.93 ; 
            RECT 27.395 63.44 27.685 67.85 ; 
            RECT 27.395 71.245 27.685 75.655 ; 
            RECT 27.625 53.255 31.355 53.585 ; 
            RECT 27.98 68.165 33.07 68.495 ; 
            RECT 27.98 75.97 33.07 76.3 ; 
            RECT 31.655 51.24 31.945 52.93 ; 
            RECT 32.245 53.255 35.975 53.585 ; 
            RECT 33.365 63.44 33.655 67.85 ; 
            RECT 33.365 71.245 33.655 75.655 ; 
            RECT 33.95 68.165 39.04 68.495 ; 
            RECT 33.95 75.97 39.04 76.3 ; 
            RECT 36.275 51.24 36.565 52.93 ; 
            RECT 36.865 53.255 40.595 53.585 ; 
            RECT 39.335 63.44 39.625 67.85 ; 
            RECT 39.335 71.245 39.625 75.655 ; 
            RECT 39.92 68.165 45.01 68.495 ; 
            RECT 39.92 75.97 45.01 76.3 ; 
            RECT 40.895 51.24 41.185 52.93 ; 
            RECT 41.485 53.255 45.215 53.585 ; 
            RECT 45.305 63.44 45.595 67.85 ; 
            RECT 45.305 71.245 45.595 75.655 ; 
            RECT 45.515 51.24 45.805 52.93 ; 
            RECT 45.89 68.165 50.98 68.495 ; 
            RECT 45.89 75.97 50.98 76.3 ; 
            RECT 46.105 53.255 49.835 53.585 ; 
            RECT 50.135 51.24 50.425 52.93 ; 
            RECT 50.725 53.255 54.455 53.585 ; 
            RECT 50.91 2.35 102.285 2.8 ; 
            RECT 50.91 2.8 51.36 30.05 ; 
            RECT 50.91 30.05 102.285 30.5 ; 
            RECT 51.275 63.44 51.565 67.85 ; 
            RECT 51.275 71.245 51.565 75.655 ; 
            RECT 51.86 68.165 56.95 68.495 ; 
            RECT 51.86 75.97 56.95 76.3 ; 
            RECT 52.735 4.175 100.46 4.625 ; 
            RECT 52.735 4.625 53.185 28.225 ; 
            RECT 52.735 28.225 100.46 28.675 ; 
            RECT 54.755 51.24 55.045 52.93 ; 
            RECT 55.345 53.255 59.075 53.585 ; 
            RECT 57.245 63.44 57.535 67.85 ; 
            RECT 57.245 71.245 57.535 75.655 ; 
            RECT 57.83 68.165 62.92 68.495 ; 
            RECT 57.83 75.97 62.92 76.3 ; 
            RECT 58.85 8.525 65.19 8.855 ; 
            RECT 58.85 8.525 65.19 12.89 ; 
            RECT 58.85 14.56 65.19 18.925 ; 
            RECT 58.85 18.595 65.19 18.925 ; 
            RECT 58.85 19.96 65.19 24.325 ; 
            RECT 58.85 23.995 65.19 24.325 ; 
            RECT 59.375 51.24 59.665 52.93 ; 
            RECT 59.965 53.255 63.695 53.585 ; 
            RECT 60.215 78.405 61.085 78.735 ; 
            RECT 60.215 78.405 61.085 88.83 ; 
            RECT 60.215 91.51 61.085 91.84 ; 
            RECT 60.215 91.51 61.085 101.935 ; 
            RECT 60.895 37.745 63.195 38.075 ; 
            RECT 60.895 37.745 63.195 40.09 ; 
            RECT 61.335 78.98 61.625 88.83 ; 
            RECT 61.335 92.085 61.625 101.935 ; 
            RECT 61.875 89.075 62.205 89.405 ; 
            RECT 61.875 102.18 62.205 102.51 ; 
            RECT 62.455 78.98 62.745 88.83 ; 
            RECT 62.455 92.085 62.745 101.935 ; 
            RECT 62.995 89.075 63.325 89.405 ; 
            RECT 62.995 102.18 63.325 102.51 ; 
            RECT 63.215 63.44 63.505 67.85 ; 
            RECT 63.215 71.245 63.505 75.655 ; 
            RECT 63.515 38.4 63.805 40.09 ; 
            RECT 63.575 78.98 63.865 88.83 ; 
            RECT 63.575 92.085 63.865 101.935 ; 
            RECT 63.8 68.165 68.89 68.495 ; 
            RECT 63.8 75.97 68.89 76.3 ; 
            RECT 63.995 51.24 64.285 52.93 ; 
            RECT 64.115 78.405 64.985 78.735 ; 
            RECT 64.115 78.405 65.565 78.735 ; 
            RECT 64.115 78.405 65.565 88.83 ; 
            RECT 64.115 91.51 64.985 91.84 ; 
            RECT 64.115 91.51 65.565 91.84 ; 
            RECT 64.115 91.51 65.565 101.935 ; 
            RECT 64.125 40.415 65.815 40.745 ; 
            RECT 64.585 53.255 68.315 53.585 ; 
            RECT 65.47 9.16 65.76 12.89 ; 
            RECT 65.47 14.56 65.76 18.29 ; 
            RECT 65.47 19.96 65.76 23.69 ; 
            RECT 65.815 78.98 66.105 88.83 ; 
            RECT 65.815 92.085 66.105 101.935 ; 
            RECT 66.04 8.525 71.81 8.855 ; 
            RECT 66.04 18.595 71.81 18.925 ; 
            RECT 66.04 23.995 71.81 24.325 ; 
            RECT 66.135 38.4 66.425 40.09 ; 
            RECT 66.355 89.075 66.685 89.405 ; 
            RECT 66.355 102.18 66.685 102.51 ; 
            RECT 66.745 40.415 68.435 40.745 ; 
            RECT 66.935 78.98 67.225 88.83 ; 
            RECT 66.935 92.085 67.225 101.935 ; 
            RECT 67.475 89.075 67.805 89.405 ; 
            RECT 67.475 102.18 67.805 102.51 ; 
            RECT 68.055 78.98 68.345 88.83 ; 
            RECT 68.055 92.085 68.345 101.935 ; 
            RECT 68.595 78.405 69.465 78.735 ; 
            RECT 68.595 78.405 70.045 78.735 ; 
            RECT 68.595 78.405 70.045 88.83 ; 
            RECT 68.595 91.51 69.465 91.84 ; 
            RECT 68.595 91.51 70.045 91.84 ; 
            RECT 68.595 91.51 70.045 101.935 ; 
            RECT 68.615 51.24 68.905 52.93 ; 
            RECT 68.615 55.69 72.935 56.02 ; 
            RECT 68.615 55.69 72.935 60.055 ; 
            RECT 68.755 38.4 69.045 40.09 ; 
            RECT 69.185 63.44 69.475 67.85 ; 
            RECT 69.185 71.245 69.475 75.655 ; 
            RECT 69.205 53.255 72.935 53.585 ; 
            RECT 69.365 40.415 71.055 40.745 ; 
            RECT 69.77 68.165 74.86 68.495 ; 
            RECT 69.77 75.97 74.86 76.3 ; 
            RECT 70.295 78.98 70.585 88.83 ; 
            RECT 70.295 92.085 70.585 101.935 ; 
            RECT 70.835 89.075 71.165 89.405 ; 
            RECT 70.835 102.18 71.165 102.51 ; 
            RECT 71.375 38.4 71.665 40.09 ; 
            RECT 71.415 78.98 71.705 88.83 ; 
            RECT 71.415 92.085 71.705 101.935 ; 
            RECT 71.955 89.075 72.285 89.405 ; 
            RECT 71.955 102.18 72.285 102.51 ; 
            RECT 71.985 40.415 73.675 40.745 ; 
            RECT 72.09 9.16 72.38 12.89 ; 
            RECT 72.09 14.56 72.38 18.29 ; 
            RECT 72.09 19.96 72.38 23.69 ; 
            RECT 72.535 78.98 72.825 88.83 ; 
            RECT 72.535 92.085 72.825 101.935 ; 
            RECT 72.66 13.195 78.43 13.525 ; 
            RECT 72.66 13.925 78.43 14.255 ; 
            RECT 72.66 19.325 78.43 19.655 ; 
            RECT 73.075 78.405 73.945 78.735 ; 
            RECT 73.075 78.405 74.525 78.735 ; 
            RECT 73.075 78.405 74.525 88.83 ; 
            RECT 73.075 91.51 73.945 91.84 ; 
            RECT 73.075 91.51 74.525 91.84 ; 
            RECT 73.075 91.51 74.525 101.935 ; 
            RECT 73.235 51.24 73.525 52.93 ; 
            RECT 73.235 56.325 73.525 60.055 ; 
            RECT 73.825 53.255 77.555 53.585 ; 
            RECT 73.825 60.36 77.555 60.69 ; 
            RECT 73.995 38.4 74.285 40.09 ; 
            RECT 74.605 40.415 76.295 40.745 ; 
            RECT 74.775 78.98 75.065 88.83 ; 
            RECT 74.775 92.085 75.065 101.935 ; 
            RECT 75.155 63.44 75.445 67.85 ; 
            RECT 75.155 71.245 75.445 75.655 ; 
            RECT 75.315 89.075 75.645 89.405 ; 
            RECT 75.315 102.18 75.645 102.51 ; 
            RECT 75.4 5.78 75.69 7.47 ; 
            RECT 75.4 25.38 75.69 27.07 ; 
            RECT 75.74 68.165 80.83 68.495 ; 
            RECT 75.74 75.97 80.83 76.3 ; 
            RECT 75.895 78.98 76.185 88.83 ; 
            RECT 75.895 92.085 76.185 101.935 ; 
            RECT 75.97 7.795 81.74 8.125 ; 
            RECT 75.97 24.725 81.74 25.055 ; 
            RECT 76.435 89.075 76.765 89.405 ; 
            RECT 76.435 102.18 76.765 102.51 ; 
            RECT 76.615 38.4 76.905 40.09 ; 
            RECT 77.015 78.98 77.305 88.83 ; 
            RECT 77.015 92.085 77.305 101.935 ; 
            RECT 77.225 40.415 78.915 40.745 ; 
            RECT 77.555 78.405 78.425 78.735 ; 
            RECT 77.555 78.405 79.005 78.735 ; 
            RECT 77.555 78.405 79.005 88.83 ; 
            RECT 77.555 91.51 78.425 91.84 ; 
            RECT 77.555 91.51 79.005 91.84 ; 
            RECT 77.555 91.51 79.005 101.935 ; 
            RECT 77.855 51.24 78.145 52.93 ; 
            RECT 77.855 56.325 78.145 60.055 ; 
            RECT 78.445 53.255 82.175 53.585 ; 
            RECT 78.445 60.36 82.175 60.69 ; 
            RECT 78.71 9.16 79 12.89 ; 
            RECT 78.71 14.56 79 18.29 ; 
            RECT 78.71 19.96 79 23.69 ; 
            RECT 79.235 38.4 79.525 40.09 ; 
            RECT 79.255 78.98 79.545 88.83 ; 
            RECT 79.255 92.085 79.545 101.935 ; 
            RECT 79.28 13.195 85.05 13.525 ; 
            RECT 79.28 13.925 85.05 14.255 ; 
            RECT 79.28 19.325 85.05 19.655 ; 
            RECT 79.795 89.075 80.125 89.405 ; 
            RECT 79.795 102.18 80.125 102.51 ; 
            RECT 79.845 40.415 81.535 40.745 ; 
            RECT 80.375 78.98 80.665 88.83 ; 
            RECT 80.375 92.085 80.665 101.935 ; 
            RECT 80.915 89.075 81.245 89.405 ; 
            RECT 80.915 102.18 81.245 102.51 ; 
            RECT 81.125 63.44 81.415 67.85 ; 
            RECT 81.125 71.245 81.415 75.655 ; 
            RECT 81.495 78.98 81.785 88.83 ; 
            RECT 81.495 92.085 81.785 101.935 ; 
            RECT 81.71 62.795 87.385 63.125 ; 
            RECT 81.71 62.795 87.385 67.85 ; 
            RECT 81.71 70.6 87.385 70.93 ; 
            RECT 81.71 70.6 87.385 75.655 ; 
            RECT 81.855 38.4 82.145 40.09 ; 
            RECT 82.02 5.78 82.31 7.47 ; 
            RECT 82.02 25.38 82.31 27.07 ; 
            RECT 82.035 78.405 82.905 78.735 ; 
            RECT 82.035 78.405 83.485 78.735 ; 
            RECT 82.035 78.405 83.485 88.83 ; 
            RECT 82.035 91.51 82.905 91.84 ; 
            RECT 82.035 91.51 83.485 91.84 ; 
            RECT 82.035 91.51 83.485 101.935 ; 
            RECT 82.465 40.415 84.155 40.745 ; 
            RECT 82.475 51.24 82.765 52.93 ; 
            RECT 82.475 56.325 82.765 60.055 ; 
            RECT 82.975 44.905 83.265 47.955 ; 
            RECT 83.065 50.585 87.385 50.915 ; 
            RECT 83.065 50.585 87.385 52.93 ; 
            RECT 83.065 55.69 87.385 56.02 ; 
            RECT 83.065 55.69 87.385 60.055 ; 
            RECT 83.485 48.15 86.875 48.48 ; 
            RECT 83.735 78.98 84.025 88.83 ; 
            RECT 83.735 92.085 84.025 101.935 ; 
            RECT 84.275 89.075 84.605 89.405 ; 
            RECT 84.275 102.18 84.605 102.51 ; 
            RECT 84.475 38.4 84.765 40.09 ; 
            RECT 84.855 78.98 85.145 88.83 ; 
            RECT 84.855 92.085 85.145 101.935 ; 
            RECT 85.085 37.745 87.385 38.075 ; 
            RECT 85.085 37.745 87.385 40.09 ; 
            RECT 85.33 9.16 85.62 12.89 ; 
            RECT 85.33 14.56 85.62 18.29 ; 
            RECT 85.33 19.96 85.62 23.69 ; 
            RECT 85.395 89.075 85.725 89.405 ; 
            RECT 85.395 102.18 85.725 102.51 ; 
            RECT 85.9 8.525 91.67 8.855 ; 
            RECT 85.9 18.595 91.67 18.925 ; 
            RECT 85.9 23.995 91.67 24.325 ; 
            RECT 85.975 78.98 86.265 88.83 ; 
            RECT 85.975 92.085 86.265 101.935 ; 
            RECT 86.515 78.405 87.385 78.735 ; 
            RECT 86.515 78.405 87.385 88.83 ; 
            RECT 86.515 91.51 87.385 91.84 ; 
            RECT 86.515 91.51 87.385 101.935 ; 
            RECT 87.095 44.905 87.385 47.955 ; 
            RECT 89.41 43.88 89.86 103.345 ; 
            RECT 91.95 9.16 92.24 12.89 ; 
            RECT 91.95 14.56 92.24 18.29 ; 
            RECT 91.95 19.96 92.24 23.69 ; 
            RECT 92.52 8.525 98.86 8.855 ; 
            RECT 92.52 8.525 98.86 12.89 ; 
            RECT 92.52 13.925 98.86 14.255 ; 
            RECT 92.52 13.925 98.86 18.29 ; 
            RECT 92.52 19.96 98.86 24.325 ; 
            RECT 92.52 23.995 98.86 24.325 ; 
            RECT 100.01 4.625 100.46 28.225 ; 
            RECT 101.835 2.8 102.285 30.05 ; 
            RECT 109.76 0.575 110.21 105.195 ; 
        LAYER met1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 105.195 ; 
            RECT 0.19 38.585 0.51 38.905 ; 
            RECT 0.575 36.475 109.76 36.925 ; 
            RECT 0.575 41.58 109.76 42.03 ; 
            RECT 1.975 43.43 89.86 43.88 ; 
            RECT 1.975 43.88 2.425 103.345 ; 
            RECT 2.04 45.495 2.36 45.815 ; 
            RECT 2.04 51.425 2.36 51.745 ; 
            RECT 2.04 57.03 2.36 57.35 ; 
            RECT 2.04 63.72 2.36 64.04 ; 
            RECT 2.04 71.525 2.36 71.845 ; 
            RECT 2.04 79.455 2.36 79.775 ; 
            RECT 2.04 92.56 2.36 92.88 ; 
            RECT 2.425 49.315 89.41 49.765 ; 
            RECT 2.425 54.42 89.41 54.87 ; 
            RECT 2.425 61.525 89.41 61.975 ; 
            RECT 2.425 69.33 89.41 69.78 ; 
            RECT 2.425 77.135 89.41 77.585 ; 
            RECT 2.425 90.24 89.41 90.69 ; 
            RECT 3.5 63.52 3.82 67.77 ; 
            RECT 3.5 71.325 3.82 75.575 ; 
            RECT 9.47 63.52 9.79 67.77 ; 
            RECT 9.47 71.325 9.79 75.575 ; 
            RECT 10.13 68.185 88.45 68.475 ; 
            RECT 10.13 75.99 88.45 76.28 ; 
            RECT 15.44 63.52 15.76 67.77 ; 
            RECT 15.44 71.325 15.76 75.575 ; 
            RECT 21.41 63.52 21.73 67.77 ; 
            RECT 21.41 71.325 21.73 75.575 ; 
            RECT 22.4 51.22 22.72 52.95 ; 
            RECT 27.02 51.22 27.34 52.95 ; 
            RECT 27.38 63.52 27.7 67.77 ; 
            RECT 27.38 71.325 27.7 75.575 ; 
            RECT 27.725 53.275 88.45 53.565 ; 
            RECT 31.64 51.22 31.96 52.95 ; 
            RECT 33.35 63.52 33.67 67.77 ; 
            RECT 33.35 71.325 33.67 75.575 ; 
            RECT 36.26 51.22 36.58 52.95 ; 
            RECT 39.32 63.52 39.64 67.77 ; 
            RECT 39.32 71.325 39.64 75.575 ; 
            RECT 40.88 51.22 41.2 52.95 ; 
            RECT 45.29 63.52 45.61 67.77 ; 
            RECT 45.29 71.325 45.61 75.575 ; 
            RECT 45.5 51.22 45.82 52.95 ; 
            RECT 50.12 51.22 50.44 52.95 ; 
            RECT 50.91 2.35 102.285 2.8 ; 
            RECT 50.91 2.8 51.36 30.05 ; 
            RECT 50.91 30.05 102.285 30.5 ; 
            RECT 51.26 63.52 51.58 67.77 ; 
            RECT 51.26 71.325 51.58 75.575 ; 
            RECT 52.735 4.175 100.46 4.625 ; 
            RECT 52.735 4.625 53.185 28.225 ; 
            RECT 52.735 28.225 100.46 28.675 ; 
            RECT 54.74 51.22 55.06 52.95 ; 
            RECT 56.525 7.815 91.63 8.835 ; 
            RECT 56.525 13.2 56.845 13.52 ; 
            RECT 56.525 13.215 91.63 13.505 ; 
            RECT 56.525 13.945 91.63 14.235 ; 
            RECT 56.525 18.6 56.845 18.92 ; 
            RECT 56.525 18.615 91.63 18.905 ; 
            RECT 56.525 19.345 91.63 19.635 ; 
            RECT 56.525 24.015 91.63 25.035 ; 
            RECT 56.525 24.365 56.845 24.685 ; 
            RECT 57.23 63.52 57.55 67.77 ; 
            RECT 57.23 71.325 57.55 75.575 ; 
            RECT 57.525 8.165 57.845 8.485 ; 
            RECT 57.525 13.93 57.845 14.25 ; 
            RECT 57.525 19.33 57.845 19.65 ; 
            RECT 58.835 9.26 59.155 12.79 ; 
            RECT 58.835 14.66 59.155 18.19 ; 
            RECT 58.835 20.06 59.155 23.59 ; 
            RECT 59.36 51.22 59.68 52.95 ; 
            RECT 60.2 79.08 60.52 88.73 ; 
            RECT 60.2 92.185 60.52 101.835 ; 
            RECT 60.88 38.38 61.2 40.11 ; 
            RECT 61.32 79.08 61.64 88.73 ; 
            RECT 61.32 92.185 61.64 101.835 ; 
            RECT 61.895 89.095 88.45 89.385 ; 
            RECT 61.895 102.2 88.45 102.49 ; 
            RECT 62.44 79.08 62.76 88.73 ; 
            RECT 62.44 92.185 62.76 101.835 ; 
            RECT 63.2 63.52 63.52 67.77 ; 
            RECT 63.2 71.325 63.52 75.575 ; 
            RECT 63.5 38.38 63.82 40.11 ; 
            RECT 63.56 79.08 63.88 88.73 ; 
            RECT 63.56 92.185 63.88 101.835 ; 
            RECT 63.98 51.22 64.3 52.95 ; 
            RECT 64.105 40.435 88.45 40.725 ; 
            RECT 64.68 79.08 65 88.73 ; 
            RECT 64.68 92.185 65 101.835 ; 
            RECT 65.455 9.26 65.775 12.79 ; 
            RECT 65.455 14.66 65.775 18.19 ; 
            RECT 65.455 20.06 65.775 23.59 ; 
            RECT 65.8 79.08 66.12 88.73 ; 
            RECT 65.8 92.185 66.12 101.835 ; 
            RECT 66.12 38.38 66.44 40.11 ; 
            RECT 66.92 79.08 67.24 88.73 ; 
            RECT 66.92 92.185 67.24 101.835 ; 
            RECT 68.04 79.08 68.36 88.73 ; 
            RECT 68.04 92.185 68.36 101.835 ; 
            RECT 68.6 51.22 68.92 52.95 ; 
            RECT 68.6 56.425 68.92 59.955 ; 
            RECT 68.74 38.38 69.06 40.11 ; 
            RECT 69.16 79.08 69.48 88.73 ; 
            RECT 69.16 92.185 69.48 101.835 ; 
            RECT 69.17 63.52 69.49 67.77 ; 
            RECT 69.17 71.325 69.49 75.575 ; 
            RECT 70.28 79.08 70.6 88.73 ; 
            RECT 70.28 92.185 70.6 101.835 ; 
            RECT 71.36 38.38 71.68 40.11 ; 
            RECT 71.4 79.08 71.72 88.73 ; 
            RECT 71.4 92.185 71.72 101.835 ; 
            RECT 72.075 9.26 72.395 12.79 ; 
            RECT 72.075 14.66 72.395 18.19 ; 
            RECT 72.075 20.06 72.395 23.59 ; 
            RECT 72.52 79.08 72.84 88.73 ; 
            RECT 72.52 92.185 72.84 101.835 ; 
            RECT 73.22 51.22 73.54 52.95 ; 
            RECT 73.22 56.425 73.54 59.955 ; 
            RECT 73.64 79.08 73.96 88.73 ; 
            RECT 73.64 92.185 73.96 101.835 ; 
            RECT 73.925 60.38 88.45 60.67 ; 
            RECT 73.98 38.38 74.3 40.11 ; 
            RECT 74.76 79.08 75.08 88.73 ; 
            RECT 74.76 92.185 75.08 101.835 ; 
            RECT 75.14 63.52 75.46 67.77 ; 
            RECT 75.14 71.325 75.46 75.575 ; 
            RECT 75.385 5.76 75.705 7.49 ; 
            RECT 75.385 25.36 75.705 27.09 ; 
            RECT 75.88 79.08 76.2 88.73 ; 
            RECT 75.88 92.185 76.2 101.835 ; 
            RECT 75.955 28.29 77.235 28.61 ; 
            RECT 75.955 36.54 77.235 36.86 ; 
            RECT 76.6 38.38 76.92 40.11 ; 
            RECT 77 79.08 77.32 88.73 ; 
            RECT 77 92.185 77.32 101.835 ; 
            RECT 77.84 51.22 78.16 52.95 ; 
            RECT 77.84 56.425 78.16 59.955 ; 
            RECT 78.12 79.08 78.44 88.73 ; 
            RECT 78.12 92.185 78.44 101.835 ; 
            RECT 78.695 9.26 79.015 12.79 ; 
            RECT 78.695 14.66 79.015 18.19 ; 
            RECT 78.695 20.06 79.015 23.59 ; 
            RECT 79.22 38.38 79.54 40.11 ; 
            RECT 79.24 79.08 79.56 88.73 ; 
            RECT 79.24 92.185 79.56 101.835 ; 
            RECT 80.36 79.08 80.68 88.73 ; 
            RECT 80.36 92.185 80.68 101.835 ; 
            RECT 81.11 63.52 81.43 67.77 ; 
            RECT 81.11 71.325 81.43 75.575 ; 
            RECT 81.48 79.08 81.8 88.73 ; 
            RECT 81.48 92.185 81.8 101.835 ; 
            RECT 81.84 38.38 82.16 40.11 ; 
            RECT 82.005 5.76 82.325 7.49 ; 
            RECT 82.005 25.36 82.325 27.09 ; 
            RECT 82.46 51.22 82.78 52.95 ; 
            RECT 82.46 56.425 82.78 59.955 ; 
            RECT 82.6 79.08 82.92 88.73 ; 
            RECT 82.6 92.185 82.92 101.835 ; 
            RECT 82.96 44.845 83.28 48.015 ; 
            RECT 83.595 48.17 88.45 48.46 ; 
            RECT 83.72 79.08 84.04 88.73 ; 
            RECT 83.72 92.185 84.04 101.835 ; 
            RECT 84.46 38.38 84.78 40.11 ; 
            RECT 84.84 79.08 85.16 88.73 ; 
            RECT 84.84 92.185 85.16 101.835 ; 
            RECT 85.315 9.26 85.635 12.79 ; 
            RECT 85.315 14.66 85.635 18.19 ; 
            RECT 85.315 20.06 85.635 23.59 ; 
            RECT 85.96 79.08 86.28 88.73 ; 
            RECT 85.96 92.185 86.28 101.835 ; 
            RECT 87.08 38.38 87.4 40.11 ; 
            RECT 87.08 44.845 87.4 48.015 ; 
            RECT 87.08 51.22 87.4 52.95 ; 
            RECT 87.08 56.425 87.4 59.955 ; 
            RECT 87.08 63.52 87.4 67.77 ; 
            RECT 87.08 71.325 87.4 75.575 ; 
            RECT 87.08 79.08 87.4 88.73 ; 
            RECT 87.08 92.185 87.4 101.835 ; 
            RECT 88.29 40.42 88.61 40.74 ; 
            RECT 88.29 48.155 88.61 48.475 ; 
            RECT 88.29 53.26 88.61 53.58 ; 
            RECT 88.29 60.365 88.61 60.685 ; 
            RECT 88.29 68.17 88.61 68.49 ; 
            RECT 88.29 75.975 88.61 76.295 ; 
            RECT 88.29 89.08 88.61 89.4 ; 
            RECT 88.29 102.185 88.61 102.505 ; 
            RECT 89.41 43.88 89.86 103.345 ; 
            RECT 89.475 43.495 89.795 43.815 ; 
            RECT 91.935 9.26 92.255 12.79 ; 
            RECT 91.935 14.66 92.255 18.19 ; 
            RECT 91.935 20.06 92.255 23.59 ; 
            RECT 98.555 9.26 98.875 12.79 ; 
            RECT 98.555 14.66 98.875 18.19 ; 
            RECT 98.555 20.06 98.875 23.59 ; 
            RECT 100.01 4.625 100.46 28.225 ; 
            RECT 100.075 5.985 100.395 7.265 ; 
            RECT 100.075 10.385 100.395 11.665 ; 
            RECT 100.075 15.785 100.395 17.065 ; 
            RECT 100.075 21.185 100.395 22.465 ; 
            RECT 100.075 25.585 100.395 26.865 ; 
            RECT 101.5 30.115 101.82 30.435 ; 
            RECT 101.835 2.8 102.285 30.05 ; 
            RECT 109.76 0.575 110.21 105.195 ; 
        LAYER met2 ;
            RECT 0.16 38.555 0.54 38.935 ; 
            RECT 0.19 38.545 88.77 38.945 ; 
            RECT 2.01 45.465 2.39 45.845 ; 
            RECT 2.01 51.395 2.39 51.775 ; 
            RECT 2.01 57 2.39 57.38 ; 
            RECT 2.01 63.69 2.39 64.07 ; 
            RECT 2.01 71.495 2.39 71.875 ; 
            RECT 2.01 79.425 2.39 79.805 ; 
            RECT 2.01 92.53 2.39 92.91 ; 
            RECT 2.04 45.455 88.77 45.855 ; 
            RECT 2.04 51.385 88.77 51.785 ; 
            RECT 2.04 56.99 88.77 57.39 ; 
            RECT 2.04 63.68 88.77 64.08 ; 
            RECT 2.04 71.485 88.77 71.885 ; 
            RECT 2.04 79.415 88.77 79.815 ; 
            RECT 2.04 92.52 88.77 92.92 ; 
            RECT 3.5 63.68 88.77 64.08 ; 
            RECT 3.5 71.485 88.77 71.885 ; 
            RECT 9.47 64.855 88.77 65.255 ; 
            RECT 9.47 64.855 93.45 65.255 ; 
            RECT 9.47 72.66 88.77 73.06 ; 
            RECT 9.47 72.66 91.05 73.06 ; 
            RECT 21.41 66.03 88.77 66.43 ; 
            RECT 21.41 66.03 91.05 66.43 ; 
            RECT 21.41 73.835 88.77 74.235 ; 
            RECT 21.41 73.835 93.45 74.235 ; 
            RECT 22.4 51.385 88.77 51.785 ; 
            RECT 27.02 52.385 88.77 52.785 ; 
            RECT 27.02 52.385 95.85 52.785 ; 
            RECT 33.35 67.205 88.77 67.605 ; 
            RECT 33.35 67.205 92.25 67.605 ; 
            RECT 33.35 75.01 88.77 75.41 ; 
            RECT 33.35 75.01 92.25 75.41 ; 
            RECT 53.985 5.755 82.325 6.155 ; 
            RECT 53.985 7.09 82.325 7.49 ; 
            RECT 53.985 25.355 82.325 25.755 ; 
            RECT 53.985 26.69 82.325 27.09 ; 
            RECT 54.095 32.275 94.65 32.675 ; 
            RECT 54.095 32.285 54.475 32.665 ; 
            RECT 55.185 14.89 92.255 15.29 ; 
            RECT 55.185 17.555 92.255 17.955 ; 
            RECT 55.295 35.275 95.85 35.675 ; 
            RECT 55.295 35.285 55.675 35.665 ; 
            RECT 56.495 13.17 56.875 13.55 ; 
            RECT 56.495 18.57 56.875 18.95 ; 
            RECT 56.495 24.335 56.875 24.715 ; 
            RECT 56.495 33.275 106.65 33.675 ; 
            RECT 56.495 33.285 56.875 33.665 ; 
            RECT 56.495 34.275 106.65 34.675 ; 
            RECT 57.495 8.135 57.875 8.515 ; 
            RECT 57.495 13.9 57.875 14.28 ; 
            RECT 57.495 19.3 57.875 19.68 ; 
            RECT 57.495 34.285 57.875 34.665 ; 
            RECT 58.835 10.825 100.535 11.225 ; 
            RECT 58.835 16.225 100.535 16.625 ; 
            RECT 58.835 21.625 100.535 22.025 ; 
            RECT 60.2 79.415 88.77 79.815 ; 
            RECT 60.2 92.52 88.77 92.92 ; 
            RECT 60.88 38.545 88.77 38.945 ; 
            RECT 61.32 80.845 88.77 81.245 ; 
            RECT 61.32 80.845 105.45 81.245 ; 
            RECT 61.32 93.95 88.77 94.35 ; 
            RECT 61.32 93.95 105.45 94.35 ; 
            RECT 62.44 82.275 88.77 82.675 ; 
            RECT 62.44 82.275 93.45 82.675 ; 
            RECT 62.44 95.38 88.77 95.78 ; 
            RECT 62.44 95.38 91.05 95.78 ; 
            RECT 63.5 39.545 88.77 39.945 ; 
            RECT 63.5 39.545 95.85 39.945 ; 
            RECT 65.455 12.155 105.56 12.555 ; 
            RECT 65.455 20.29 105.56 20.69 ; 
            RECT 65.8 83.705 88.77 84.105 ; 
            RECT 65.8 83.705 105.45 84.105 ; 
            RECT 65.8 96.81 88.77 97.21 ; 
            RECT 65.8 96.81 105.45 97.21 ; 
            RECT 66.92 85.13 88.77 85.53 ; 
            RECT 66.92 85.13 91.05 85.53 ; 
            RECT 66.92 98.235 88.77 98.635 ; 
            RECT 66.92 98.235 93.45 98.635 ; 
            RECT 68.6 56.99 88.77 57.39 ; 
            RECT 70.28 86.56 88.77 86.96 ; 
            RECT 70.28 86.56 95.85 86.96 ; 
            RECT 70.28 99.665 88.77 100.065 ; 
            RECT 70.28 99.665 95.85 100.065 ; 
            RECT 71.4 87.99 88.77 88.39 ; 
            RECT 71.4 87.99 92.25 88.39 ; 
            RECT 71.4 101.095 88.77 101.495 ; 
            RECT 71.4 101.095 92.25 101.495 ; 
            RECT 73.22 58.99 88.77 59.39 ; 
            RECT 73.22 58.99 95.85 59.39 ; 
            RECT 75.385 6.425 100.535 6.825 ; 
            RECT 75.385 26.025 100.535 26.425 ; 
            RECT 75.81 28.265 77.38 28.635 ; 
            RECT 75.81 36.515 77.38 36.885 ; 
            RECT 75.955 28.29 77.235 28.61 ; 
            RECT 75.955 36.54 77.235 36.86 ; 
            RECT 78.695 9.49 105.56 9.89 ; 
            RECT 78.695 22.955 105.56 23.355 ; 
            RECT 82.96 45.455 88.77 45.855 ; 
            RECT 87.08 47.005 88.77 47.405 ; 
            RECT 87.08 47.005 94.65 47.405 ; 
            RECT 88.26 40.39 88.64 40.77 ; 
            RECT 88.26 48.125 88.64 48.505 ; 
            RECT 88.26 53.23 88.64 53.61 ; 
            RECT 88.26 60.335 88.64 60.715 ; 
            RECT 88.26 68.14 88.64 68.52 ; 
            RECT 88.26 75.945 88.64 76.325 ; 
            RECT 88.26 89.05 88.64 89.43 ; 
            RECT 88.26 102.155 88.64 102.535 ; 
            RECT 88.29 40.38 88.77 40.78 ; 
            RECT 88.29 40.38 99.45 40.78 ; 
            RECT 88.29 48.115 88.77 48.515 ; 
            RECT 88.29 48.115 94.65 48.515 ; 
            RECT 88.29 53.22 88.77 53.62 ; 
            RECT 88.29 53.22 98.25 53.62 ; 
            RECT 88.29 60.325 88.77 60.725 ; 
            RECT 88.29 60.325 97.05 60.725 ; 
            RECT 88.29 68.13 88.77 68.53 ; 
            RECT 88.29 68.13 95.85 68.53 ; 
            RECT 88.29 75.935 88.77 76.335 ; 
            RECT 88.29 75.935 95.85 76.335 ; 
            RECT 88.29 89.04 88.77 89.44 ; 
            RECT 88.29 89.04 94.65 89.44 ; 
            RECT 88.29 102.145 88.77 102.545 ; 
            RECT 88.29 102.145 94.65 102.545 ; 
            RECT 89.445 43.465 89.825 43.845 ; 
            RECT 89.475 43.455 101.85 43.855 ; 
            RECT 90.67 66.04 91.05 66.42 ; 
            RECT 90.67 72.67 91.05 73.05 ; 
            RECT 90.67 85.14 91.05 85.52 ; 
            RECT 90.67 95.39 91.05 95.77 ; 
            RECT 91.87 67.215 92.25 67.595 ; 
            RECT 91.87 75.02 92.25 75.4 ; 
            RECT 91.87 88 92.25 88.38 ; 
            RECT 91.87 101.105 92.25 101.485 ; 
            RECT 93.07 64.865 93.45 65.245 ; 
            RECT 93.07 73.845 93.45 74.225 ; 
            RECT 93.07 82.285 93.45 82.665 ; 
            RECT 93.07 98.245 93.45 98.625 ; 
            RECT 94.27 32.285 94.65 32.665 ; 
            RECT 94.27 47.015 94.65 47.395 ; 
            RECT 94.27 48.125 94.65 48.505 ; 
            RECT 94.27 89.05 94.65 89.43 ; 
            RECT 94.27 102.155 94.65 102.535 ; 
            RECT 95.47 35.285 95.85 35.665 ; 
            RECT 95.47 39.555 95.85 39.935 ; 
            RECT 95.47 52.395 95.85 52.775 ; 
            RECT 95.47 59 95.85 59.38 ; 
            RECT 95.47 68.14 95.85 68.52 ; 
            RECT 95.47 75.945 95.85 76.325 ; 
            RECT 95.47 86.57 95.85 86.95 ; 
            RECT 95.47 99.675 95.85 100.055 ; 
            RECT 96.67 60.335 97.05 60.715 ; 
            RECT 97.87 53.23 98.25 53.61 ; 
            RECT 99.07 40.39 99.45 40.77 ; 
            RECT 100.075 5.985 100.395 7.265 ; 
            RECT 100.075 10.385 100.395 11.665 ; 
            RECT 100.075 15.785 100.395 17.065 ; 
            RECT 100.075 21.185 100.395 22.465 ; 
            RECT 100.075 25.585 100.395 26.865 ; 
            RECT 101.47 30.085 101.85 30.465 ; 
            RECT 101.47 43.465 101.85 43.845 ; 
            RECT 102.67 34.285 103.05 34.665 ; 
            RECT 103.87 80.855 104.25 81.235 ; 
            RECT 103.87 96.82 104.25 97.2 ; 
            RECT 105.07 83.715 105.45 84.095 ; 
            RECT 105.07 93.96 105.45 94.34 ; 
            RECT 106.27 33.285 106.65 33.665 ; 
        LAYER met3 ;
            RECT 53.985 5.655 54.585 27.19 ; 
            RECT 53.985 26.59 54.585 32.775 ; 
            RECT 54.035 32.225 54.535 32.725 ; 
            RECT 55.185 14.79 55.785 18.055 ; 
            RECT 55.185 17.455 55.785 35.775 ; 
            RECT 55.235 35.225 55.735 35.725 ; 
            RECT 56.385 8.025 56.985 24.825 ; 
            RECT 56.385 24.225 56.985 33.775 ; 
            RECT 56.435 13.11 56.935 13.61 ; 
            RECT 56.435 18.51 56.935 19.01 ; 
            RECT 56.435 24.275 56.935 24.775 ; 
            RECT 56.435 33.225 56.935 33.725 ; 
            RECT 57.385 8.025 57.985 24.825 ; 
            RECT 57.385 24.225 57.985 34.775 ; 
            RECT 57.435 8.075 57.935 8.575 ; 
            RECT 57.435 13.84 57.935 14.34 ; 
            RECT 57.435 19.24 57.935 19.74 ; 
            RECT 57.435 34.225 57.935 34.725 ; 
            RECT 75.81 28.265 77.38 28.635 ; 
            RECT 75.81 36.515 77.38 36.885 ; 
            RECT 76.295 28.15 76.895 37 ; 
            RECT 90.56 65.93 91.16 95.88 ; 
            RECT 90.61 65.98 91.11 66.48 ; 
            RECT 90.61 72.61 91.11 73.11 ; 
            RECT 90.61 85.08 91.11 85.58 ; 
            RECT 90.61 95.33 91.11 95.83 ; 
            RECT 91.76 67.105 92.36 101.595 ; 
            RECT 91.81 67.155 92.31 67.655 ; 
            RECT 91.81 74.96 92.31 75.46 ; 
            RECT 91.81 87.94 92.31 88.44 ; 
            RECT 91.81 101.045 92.31 101.545 ; 
            RECT 92.96 64.755 93.56 98.735 ; 
            RECT 93.01 64.805 93.51 65.305 ; 
            RECT 93.01 73.785 93.51 74.285 ; 
            RECT 93.01 82.225 93.51 82.725 ; 
            RECT 93.01 98.185 93.51 98.685 ; 
            RECT 94.16 32.175 94.76 102.645 ; 
            RECT 94.21 32.225 94.71 32.725 ; 
            RECT 94.21 46.955 94.71 47.455 ; 
            RECT 94.21 48.065 94.71 48.565 ; 
            RECT 94.21 88.99 94.71 89.49 ; 
            RECT 94.21 102.095 94.71 102.595 ; 
            RECT 95.36 35.175 95.96 100.165 ; 
            RECT 95.41 35.225 95.91 35.725 ; 
            RECT 95.41 39.495 95.91 39.995 ; 
            RECT 95.41 52.335 95.91 52.835 ; 
            RECT 95.41 58.94 95.91 59.44 ; 
            RECT 95.41 68.08 95.91 68.58 ; 
            RECT 95.41 75.885 95.91 76.385 ; 
            RECT 95.41 86.51 95.91 87.01 ; 
            RECT 95.41 99.615 95.91 100.115 ; 
            RECT 96.61 60.275 97.11 60.775 ; 
            RECT 97.81 53.17 98.31 53.67 ; 
            RECT 98.96 40.28 99.56 42.78 ; 
            RECT 99.01 40.33 99.51 40.83 ; 
            RECT 100.16 41.28 100.76 42.78 ; 
            RECT 101.36 29.975 101.96 43.955 ; 
            RECT 101.41 30.025 101.91 30.525 ; 
            RECT 101.41 43.405 101.91 43.905 ; 
            RECT 102.56 34.175 103.16 42.78 ; 
            RECT 102.61 34.225 103.11 34.725 ; 
            RECT 103.76 9.39 104.36 20.79 ; 
            RECT 103.76 19.89 104.36 97.31 ; 
            RECT 103.81 80.795 104.31 81.295 ; 
            RECT 103.81 96.76 104.31 97.26 ; 
            RECT 104.96 12.055 105.56 23.455 ; 
            RECT 104.96 22.555 105.56 94.45 ; 
            RECT 105.01 83.655 105.51 84.155 ; 
            RECT 105.01 93.9 105.51 94.4 ; 
            RECT 106.16 33.175 106.76 42.78 ; 
            RECT 106.21 33.225 106.71 33.725 ; 
    END 
END nq_gm 
END LIBRARY 

