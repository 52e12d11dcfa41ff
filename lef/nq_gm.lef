# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_gm
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 91.835 BY 79.715 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 78.41 64.72 79.01 65.92 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 79.61 42.89 80.21 44.09 ; 
        END 
    END TRACK 
    PIN CMT 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 80.81 40.49 81.41 41.69 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 82.01 40.49 82.61 41.69 ; 
        END 
    END VC 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 84.41 40.49 85.01 41.69 ; 
        END 
    END INN 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 85.61 71.48 86.21 72.68 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 86.81 70.055 87.41 71.255 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 88.01 40.49 88.61 41.69 ; 
        END 
    END INP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.975 77.29 89.86 77.74 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 79.14 91.71 79.59 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 91.71 0.575 ; 
            RECT 0.125 0.575 0.575 79.14 ; 
            RECT 0.125 79.14 91.71 79.59 ; 
            RECT 0.575 23.145 91.26 23.595 ; 
            RECT 0.575 28.25 91.26 28.7 ; 
            RECT 0.575 33.37 91.26 33.82 ; 
            RECT 0.575 40.49 91.26 40.94 ; 
            RECT 1.975 42.34 89.86 42.79 ; 
            RECT 1.975 42.79 2.425 77.29 ; 
            RECT 1.975 77.29 89.86 77.74 ; 
            RECT 2.425 48.56 89.41 49.01 ; 
            RECT 2.425 56.365 89.41 56.815 ; 
            RECT 2.425 64.17 89.41 64.62 ; 
            RECT 3.515 49.83 9.19 50.16 ; 
            RECT 3.515 49.83 9.19 54.885 ; 
            RECT 3.515 57.635 9.19 57.965 ; 
            RECT 3.515 57.635 9.19 62.69 ; 
            RECT 9.485 50.475 9.775 54.885 ; 
            RECT 9.485 58.28 9.775 62.69 ; 
            RECT 10.07 55.2 15.16 55.53 ; 
            RECT 10.07 63.005 15.16 63.335 ; 
            RECT 15.455 50.475 15.745 54.885 ; 
            RECT 15.455 58.28 15.745 62.69 ; 
            RECT 15.575 66.03 16.445 76.455 ; 
            RECT 15.575 76.125 16.445 76.455 ; 
            RECT 16.04 55.2 21.13 55.53 ; 
            RECT 16.04 63.005 21.13 63.335 ; 
            RECT 16.175 44.15 16.465 47.2 ; 
            RECT 16.685 47.395 20.075 47.725 ; 
            RECT 16.695 66.03 16.985 75.88 ; 
            RECT 17.235 76.125 17.565 76.455 ; 
            RECT 17.815 66.03 18.105 75.88 ; 
            RECT 18.355 76.125 18.685 76.455 ; 
            RECT 18.935 66.03 19.225 75.88 ; 
            RECT 19.475 76.125 19.805 76.455 ; 
            RECT 20.055 66.03 20.345 75.88 ; 
            RECT 20.295 44.15 20.585 47.2 ; 
            RECT 20.595 76.125 20.925 76.455 ; 
            RECT 21.175 66.03 21.465 75.88 ; 
            RECT 21.425 50.475 21.715 54.885 ; 
            RECT 21.425 58.28 21.715 62.69 ; 
            RECT 21.715 66.03 22.585 76.455 ; 
            RECT 21.715 76.125 22.585 76.455 ; 
            RECT 22.01 55.2 27.1 55.53 ; 
            RECT 22.01 63.005 27.1 63.335 ; 
            RECT 22.415 44.28 26.735 46.625 ; 
            RECT 22.415 46.295 26.735 46.625 ; 
            RECT 24.415 66.03 25.285 76.455 ; 
            RECT 24.415 76.125 25.285 76.455 ; 
            RECT 25.535 66.03 25.825 75.88 ; 
            RECT 26.075 76.125 26.405 76.455 ; 
            RECT 26.655 66.03 26.945 75.88 ; 
            RECT 27.035 44.28 27.325 45.97 ; 
            RECT 27.195 76.125 27.525 76.455 ; 
            RECT 27.395 50.475 27.685 54.885 ; 
            RECT 27.395 58.28 27.685 62.69 ; 
            RECT 27.625 43.625 31.355 43.955 ; 
            RECT 27.775 66.03 28.065 75.88 ; 
            RECT 27.98 55.2 33.07 55.53 ; 
            RECT 27.98 63.005 33.07 63.335 ; 
            RECT 28.315 76.125 28.645 76.455 ; 
            RECT 28.895 66.03 29.185 75.88 ; 
            RECT 29.435 76.125 29.765 76.455 ; 
            RECT 30.015 66.03 30.305 75.88 ; 
            RECT 30.555 66.03 31.425 76.455 ; 
            RECT 30.555 76.125 31.425 76.455 ; 
            RECT 31.655 44.28 31.945 45.97 ; 
            RECT 32.245 43.625 35.975 43.955 ; 
            RECT 33.255 66.03 34.125 76.455 ; 
            RECT 33.255 76.125 34.125 76.455 ; 
            RECT 33.365 50.475 33.655 54.885 ; 
            RECT 33.365 58.28 33.655 62.69 ; 
            RECT 33.95 55.2 39.04 55.53 ; 
            RECT 33.95 63.005 39.04 63.335 ; 
            RECT 34.375 66.03 34.665 75.88 ; 
            RECT 34.915 76.125 35.245 76.455 ; 
            RECT 35.16 2.35 84.135 2.8 ; 
            RECT 35.16 2.8 35.61 18.72 ; 
            RECT 35.16 18.72 84.135 19.17 ; 
            RECT 35.495 66.03 35.785 75.88 ; 
            RECT 36.035 76.125 36.365 76.455 ; 
            RECT 36.275 44.28 36.565 45.97 ; 
            RECT 36.615 66.03 36.905 75.88 ; 
            RECT 36.865 43.625 40.595 43.955 ; 
            RECT 36.985 4.175 82.31 4.625 ; 
            RECT 36.985 4.625 37.435 16.895 ; 
            RECT 36.985 16.895 82.31 17.345 ; 
            RECT 37.155 76.125 37.485 76.455 ; 
            RECT 37.735 66.03 38.025 75.88 ; 
            RECT 38.275 76.125 38.605 76.455 ; 
            RECT 38.855 66.03 39.145 75.88 ; 
            RECT 39.335 50.475 39.625 54.885 ; 
            RECT 39.335 58.28 39.625 62.69 ; 
            RECT 39.395 66.03 40.265 76.455 ; 
            RECT 39.395 76.125 40.265 76.455 ; 
            RECT 39.92 55.2 45.01 55.53 ; 
            RECT 39.92 63.005 45.01 63.335 ; 
            RECT 40.7 5.56 47.04 5.89 ; 
            RECT 40.7 5.56 47.04 9.925 ; 
            RECT 40.7 11.595 47.04 15.96 ; 
            RECT 40.7 15.63 47.04 15.96 ; 
            RECT 40.895 44.28 41.185 45.97 ; 
            RECT 41.485 43.625 45.215 43.955 ; 
            RECT 42.095 66.03 42.965 76.455 ; 
            RECT 42.095 76.125 42.965 76.455 ; 
            RECT 43.215 66.03 43.505 75.88 ; 
            RECT 43.755 76.125 44.085 76.455 ; 
            RECT 44.335 66.03 44.625 75.88 ; 
            RECT 44.875 76.125 45.205 76.455 ; 
            RECT 45.305 50.475 45.595 54.885 ; 
            RECT 45.305 58.28 45.595 62.69 ; 
            RECT 45.455 66.03 45.745 75.88 ; 
            RECT 45.515 44.28 45.805 45.97 ; 
            RECT 45.89 55.2 50.98 55.53 ; 
            RECT 45.89 63.005 50.98 63.335 ; 
            RECT 45.995 76.125 46.325 76.455 ; 
            RECT 46.105 43.625 49.835 43.955 ; 
            RECT 46.575 66.03 46.865 75.88 ; 
            RECT 47.115 76.125 47.445 76.455 ; 
            RECT 47.32 6.195 47.61 9.925 ; 
            RECT 47.32 11.595 47.61 15.325 ; 
            RECT 47.375 35.29 53.715 39.655 ; 
            RECT 47.375 39.325 53.715 39.655 ; 
            RECT 47.695 66.03 47.985 75.88 ; 
            RECT 47.89 10.23 53.66 10.56 ; 
            RECT 47.89 15.63 53.66 15.96 ; 
            RECT 48.235 66.03 49.105 76.455 ; 
            RECT 48.235 76.125 49.105 76.455 ; 
            RECT 50.135 44.28 50.425 45.97 ; 
            RECT 50.725 43.625 54.455 43.955 ; 
            RECT 50.935 66.03 51.805 76.455 ; 
            RECT 50.935 76.125 51.805 76.455 ; 
            RECT 51.275 50.475 51.565 54.885 ; 
            RECT 51.275 58.28 51.565 62.69 ; 
            RECT 51.86 55.2 56.95 55.53 ; 
            RECT 51.86 63.005 56.95 63.335 ; 
            RECT 52.055 66.03 52.345 75.88 ; 
            RECT 52.595 76.125 52.925 76.455 ; 
            RECT 53.175 66.03 53.465 75.88 ; 
            RECT 53.715 76.125 54.045 76.455 ; 
            RECT 53.94 6.195 54.23 9.925 ; 
            RECT 53.94 11.595 54.23 15.325 ; 
            RECT 53.995 35.29 54.285 39.02 ; 
            RECT 54.295 66.03 54.585 75.88 ; 
            RECT 54.51 5.56 60.28 5.89 ; 
            RECT 54.51 10.96 60.28 11.29 ; 
            RECT 54.565 39.325 60.335 39.655 ; 
            RECT 54.755 44.28 55.045 45.97 ; 
            RECT 54.835 76.125 55.165 76.455 ; 
            RECT 55.345 43.625 59.075 43.955 ; 
            RECT 55.415 66.03 55.705 75.88 ; 
            RECT 55.955 76.125 56.285 76.455 ; 
            RECT 56.535 66.03 56.825 75.88 ; 
            RECT 57.075 66.03 57.945 76.455 ; 
            RECT 57.075 76.125 57.945 76.455 ; 
            RECT 57.245 50.475 57.535 54.885 ; 
            RECT 57.245 58.28 57.535 62.69 ; 
            RECT 57.83 55.2 62.92 55.53 ; 
            RECT 57.83 63.005 62.92 63.335 ; 
            RECT 59.375 44.28 59.665 45.97 ; 
            RECT 59.775 66.03 60.645 76.455 ; 
            RECT 59.775 76.125 60.645 76.455 ; 
            RECT 59.965 43.625 63.695 43.955 ; 
            RECT 60.56 6.195 60.85 9.925 ; 
            RECT 60.56 11.595 60.85 15.325 ; 
            RECT 60.615 35.29 60.905 39.02 ; 
            RECT 60.895 24.415 63.195 24.745 ; 
            RECT 60.895 24.415 63.195 26.76 ; 
            RECT 60.895 66.03 61.185 75.88 ; 
            RECT 61.13 5.56 66.9 5.89 ; 
            RECT 61.13 10.96 66.9 11.29 ; 
            RECT 61.185 34.655 66.955 34.985 ; 
            RECT 61.435 76.125 61.765 76.455 ; 
            RECT 62.015 66.03 62.305 75.88 ; 
            RECT 62.555 76.125 62.885 76.455 ; 
            RECT 63.135 66.03 63.425 75.88 ; 
            RECT 63.215 50.475 63.505 54.885 ; 
            RECT 63.215 58.28 63.505 62.69 ; 
            RECT 63.515 25.07 63.805 26.76 ; 
            RECT 63.675 76.125 64.005 76.455 ; 
            RECT 63.8 55.2 68.89 55.53 ; 
            RECT 63.8 63.005 68.89 63.335 ; 
            RECT 63.995 44.28 64.285 45.97 ; 
            RECT 64.125 27.085 65.815 27.415 ; 
            RECT 64.255 66.03 64.545 75.88 ; 
            RECT 64.585 43.625 68.315 43.955 ; 
            RECT 64.795 76.125 65.125 76.455 ; 
            RECT 65.375 66.03 65.665 75.88 ; 
            RECT 65.915 66.03 66.785 76.455 ; 
            RECT 65.915 76.125 66.785 76.455 ; 
            RECT 66.135 25.07 66.425 26.76 ; 
            RECT 66.745 27.085 68.435 27.415 ; 
            RECT 67.18 6.195 67.47 9.925 ; 
            RECT 67.18 11.595 67.47 15.325 ; 
            RECT 67.235 35.29 67.525 39.02 ; 
            RECT 67.75 10.23 73.52 10.56 ; 
            RECT 67.75 15.63 73.52 15.96 ; 
            RECT 67.805 34.655 73.575 34.985 ; 
            RECT 68.615 44.28 68.905 45.97 ; 
            RECT 68.615 66.09 72.935 70.455 ; 
            RECT 68.615 70.125 72.935 70.455 ; 
            RECT 68.755 25.07 69.045 26.76 ; 
            RECT 69.185 50.475 69.475 54.885 ; 
            RECT 69.185 58.28 69.475 62.69 ; 
            RECT 69.205 43.625 72.935 43.955 ; 
            RECT 69.365 27.085 71.055 27.415 ; 
            RECT 69.77 55.2 74.86 55.53 ; 
            RECT 69.77 63.005 74.86 63.335 ; 
            RECT 71.375 25.07 71.665 26.76 ; 
            RECT 71.735 30.19 72.025 31.88 ; 
            RECT 71.985 27.085 73.675 27.415 ; 
            RECT 72.305 32.205 78.075 32.535 ; 
            RECT 73.235 44.28 73.525 45.97 ; 
            RECT 73.235 66.09 73.525 69.82 ; 
            RECT 73.8 6.195 74.09 9.925 ; 
            RECT 73.8 11.595 74.09 15.325 ; 
            RECT 73.825 43.625 77.555 43.955 ; 
            RECT 73.825 65.455 77.555 65.785 ; 
            RECT 73.855 35.29 74.145 39.02 ; 
            RECT 73.995 25.07 74.285 26.76 ; 
            RECT 74.37 5.56 80.71 5.89 ; 
            RECT 74.37 5.56 80.71 9.925 ; 
            RECT 74.37 11.595 80.71 15.96 ; 
            RECT 74.37 15.63 80.71 15.96 ; 
            RECT 74.425 39.325 80.195 39.655 ; 
            RECT 74.605 27.085 76.295 27.415 ; 
            RECT 75.155 50.475 75.445 54.885 ; 
            RECT 75.155 58.28 75.445 62.69 ; 
            RECT 75.74 55.2 80.83 55.53 ; 
            RECT 75.74 63.005 80.83 63.335 ; 
            RECT 76.615 25.07 76.905 26.76 ; 
            RECT 77.225 27.085 78.915 27.415 ; 
            RECT 77.855 44.28 78.145 45.97 ; 
            RECT 77.855 66.09 78.145 69.82 ; 
            RECT 78.355 30.19 78.645 31.88 ; 
            RECT 78.445 43.625 82.175 43.955 ; 
            RECT 78.445 65.455 82.175 65.785 ; 
            RECT 79.235 25.07 79.525 26.76 ; 
            RECT 79.845 27.085 81.535 27.415 ; 
            RECT 80.475 30.19 80.765 31.88 ; 
            RECT 80.475 35.29 80.765 39.02 ; 
            RECT 81.045 29.535 86.815 29.865 ; 
            RECT 81.045 35.29 87.385 39.655 ; 
            RECT 81.045 39.325 87.385 39.655 ; 
            RECT 81.125 50.475 81.415 54.885 ; 
            RECT 81.125 58.28 81.415 62.69 ; 
            RECT 81.71 49.83 87.385 50.16 ; 
            RECT 81.71 49.83 87.385 54.885 ; 
            RECT 81.71 57.635 87.385 57.965 ; 
            RECT 81.71 57.635 87.385 62.69 ; 
            RECT 81.855 25.07 82.145 26.76 ; 
            RECT 81.86 4.625 82.31 16.895 ; 
            RECT 82.465 27.085 84.155 27.415 ; 
            RECT 82.475 44.28 82.765 45.97 ; 
            RECT 82.475 66.09 82.765 69.82 ; 
            RECT 83.065 44.28 87.385 46.625 ; 
            RECT 83.065 46.295 87.385 46.625 ; 
            RECT 83.065 66.09 87.385 70.455 ; 
            RECT 83.065 70.125 87.385 70.455 ; 
            RECT 83.685 2.8 84.135 18.72 ; 
            RECT 84.475 25.07 84.765 26.76 ; 
            RECT 85.085 24.415 87.385 24.745 ; 
            RECT 85.085 24.415 87.385 26.76 ; 
            RECT 87.095 30.19 87.385 31.88 ; 
            RECT 89.41 42.79 89.86 77.29 ; 
            RECT 91.26 0.575 91.71 79.14 ; 
        LAYER met1 ;
            RECT 0.125 0.125 91.71 0.575 ; 
            RECT 0.125 0.575 0.575 79.14 ; 
            RECT 0.575 23.145 91.26 23.595 ; 
            RECT 0.575 28.25 91.26 28.7 ; 
            RECT 0.575 33.37 91.26 33.82 ; 
            RECT 0.575 40.49 91.26 40.94 ; 
            RECT 1.975 42.34 89.86 42.79 ; 
            RECT 1.975 42.79 2.425 77.29 ; 
            RECT 2.425 48.56 89.41 49.01 ; 
            RECT 2.425 56.365 89.41 56.815 ; 
            RECT 2.425 64.17 89.41 64.62 ; 
            RECT 3.5 50.555 3.82 54.805 ; 
            RECT 3.5 58.36 3.82 62.61 ; 
            RECT 9.47 50.555 9.79 54.805 ; 
            RECT 9.47 58.36 9.79 62.61 ; 
            RECT 10.13 55.22 88.45 55.51 ; 
            RECT 10.13 63.025 88.45 63.315 ; 
            RECT 15.44 50.555 15.76 54.805 ; 
            RECT 15.44 58.36 15.76 62.61 ; 
            RECT 15.56 66.13 15.88 75.78 ; 
            RECT 16.16 44.09 16.48 47.26 ; 
            RECT 16.68 66.13 17 75.78 ; 
            RECT 16.795 47.415 88.45 47.705 ; 
            RECT 17.255 76.145 88.45 76.435 ; 
            RECT 17.8 66.13 18.12 75.78 ; 
            RECT 18.92 66.13 19.24 75.78 ; 
            RECT 20.04 66.13 20.36 75.78 ; 
            RECT 20.28 44.09 20.6 47.26 ; 
            RECT 21.16 66.13 21.48 75.78 ; 
            RECT 21.41 50.555 21.73 54.805 ; 
            RECT 21.41 58.36 21.73 62.61 ; 
            RECT 22.28 66.13 22.6 75.78 ; 
            RECT 22.4 44.26 22.72 45.99 ; 
            RECT 24.4 66.13 24.72 75.78 ; 
            RECT 25.52 66.13 25.84 75.78 ; 
            RECT 26.64 66.13 26.96 75.78 ; 
            RECT 27.02 44.26 27.34 45.99 ; 
            RECT 27.38 50.555 27.7 54.805 ; 
            RECT 27.38 58.36 27.7 62.61 ; 
            RECT 27.725 43.645 88.45 43.935 ; 
            RECT 27.76 66.13 28.08 75.78 ; 
            RECT 28.88 66.13 29.2 75.78 ; 
            RECT 30 66.13 30.32 75.78 ; 
            RECT 31.12 66.13 31.44 75.78 ; 
            RECT 31.64 44.26 31.96 45.99 ; 
            RECT 33.24 66.13 33.56 75.78 ; 
            RECT 33.35 50.555 33.67 54.805 ; 
            RECT 33.35 58.36 33.67 62.61 ; 
            RECT 34.36 66.13 34.68 75.78 ; 
            RECT 35.16 2.35 84.135 2.8 ; 
            RECT 35.16 2.8 35.61 18.72 ; 
            RECT 35.16 18.72 84.135 19.17 ; 
            RECT 35.48 66.13 35.8 75.78 ; 
            RECT 36.26 44.26 36.58 45.99 ; 
            RECT 36.6 66.13 36.92 75.78 ; 
            RECT 36.985 4.175 82.31 4.625 ; 
            RECT 36.985 4.625 37.435 16.895 ; 
            RECT 36.985 16.895 82.31 17.345 ; 
            RECT 37.72 66.13 38.04 75.78 ; 
            RECT 38.375 5.565 38.695 5.885 ; 
            RECT 38.375 5.58 66.86 5.87 ; 
            RECT 38.375 15.635 38.695 15.955 ; 
            RECT 38.375 15.65 73.48 15.94 ; 
            RECT 38.84 66.13 39.16 75.78 ; 
            RECT 39.32 50.555 39.64 54.805 ; 
            RECT 39.32 58.36 39.64 62.61 ; 
            RECT 39.375 10.25 73.48 11.27 ; 
            RECT 39.375 10.6 39.695 10.92 ; 
            RECT 39.96 66.13 40.28 75.78 ; 
            RECT 40.685 6.295 41.005 9.825 ; 
            RECT 40.685 11.695 41.005 15.225 ; 
            RECT 40.88 44.26 41.2 45.99 ; 
            RECT 42.08 66.13 42.4 75.78 ; 
            RECT 43.2 66.13 43.52 75.78 ; 
            RECT 44.32 66.13 44.64 75.78 ; 
            RECT 45.29 50.555 45.61 54.805 ; 
            RECT 45.29 58.36 45.61 62.61 ; 
            RECT 45.44 66.13 45.76 75.78 ; 
            RECT 45.5 44.26 45.82 45.99 ; 
            RECT 46.56 66.13 46.88 75.78 ; 
            RECT 47.305 6.295 47.625 9.825 ; 
            RECT 47.305 11.695 47.625 15.225 ; 
            RECT 47.36 35.39 47.68 38.92 ; 
            RECT 47.68 66.13 48 75.78 ; 
            RECT 48.8 66.13 49.12 75.78 ; 
            RECT 50.12 44.26 50.44 45.99 ; 
            RECT 50.92 66.13 51.24 75.78 ; 
            RECT 51.26 50.555 51.58 54.805 ; 
            RECT 51.26 58.36 51.58 62.61 ; 
            RECT 52.04 66.13 52.36 75.78 ; 
            RECT 53.16 66.13 53.48 75.78 ; 
            RECT 53.925 6.295 54.245 9.825 ; 
            RECT 53.925 11.695 54.245 15.225 ; 
            RECT 53.98 35.39 54.3 38.92 ; 
            RECT 54.28 66.13 54.6 75.78 ; 
            RECT 54.605 39.345 88.45 39.635 ; 
            RECT 54.74 44.26 55.06 45.99 ; 
            RECT 55.4 66.13 55.72 75.78 ; 
            RECT 56.52 66.13 56.84 75.78 ; 
            RECT 57.23 50.555 57.55 54.805 ; 
            RECT 57.23 58.36 57.55 62.61 ; 
            RECT 57.64 66.13 57.96 75.78 ; 
            RECT 59.36 44.26 59.68 45.99 ; 
            RECT 59.485 16.96 59.805 17.28 ; 
            RECT 59.485 23.21 59.805 23.53 ; 
            RECT 59.76 66.13 60.08 75.78 ; 
            RECT 60.545 6.295 60.865 9.825 ; 
            RECT 60.545 11.695 60.865 15.225 ; 
            RECT 60.6 35.39 60.92 38.92 ; 
            RECT 60.88 25.05 61.2 26.78 ; 
            RECT 60.88 66.13 61.2 75.78 ; 
            RECT 61.225 34.675 88.45 34.965 ; 
            RECT 62 66.13 62.32 75.78 ; 
            RECT 63.12 66.13 63.44 75.78 ; 
            RECT 63.2 50.555 63.52 54.805 ; 
            RECT 63.2 58.36 63.52 62.61 ; 
            RECT 63.5 25.05 63.82 26.78 ; 
            RECT 63.98 44.26 64.3 45.99 ; 
            RECT 64.105 27.105 88.45 27.395 ; 
            RECT 64.24 66.13 64.56 75.78 ; 
            RECT 65.36 66.13 65.68 75.78 ; 
            RECT 66.12 25.05 66.44 26.78 ; 
            RECT 66.48 66.13 66.8 75.78 ; 
            RECT 67.165 6.295 67.485 9.825 ; 
            RECT 67.165 11.695 67.485 15.225 ; 
            RECT 67.22 35.39 67.54 38.92 ; 
            RECT 68.6 44.26 68.92 45.99 ; 
            RECT 68.6 66.19 68.92 69.72 ; 
            RECT 68.74 25.05 69.06 26.78 ; 
            RECT 69.17 50.555 69.49 54.805 ; 
            RECT 69.17 58.36 69.49 62.61 ; 
            RECT 71.36 25.05 71.68 26.78 ; 
            RECT 71.72 30.17 72.04 31.9 ; 
            RECT 72.345 32.225 88.45 32.515 ; 
            RECT 73.22 44.26 73.54 45.99 ; 
            RECT 73.22 66.19 73.54 69.72 ; 
            RECT 73.785 6.295 74.105 9.825 ; 
            RECT 73.785 11.695 74.105 15.225 ; 
            RECT 73.84 35.39 74.16 38.92 ; 
            RECT 73.925 65.475 88.45 65.765 ; 
            RECT 73.98 25.05 74.3 26.78 ; 
            RECT 75.14 50.555 75.46 54.805 ; 
            RECT 75.14 58.36 75.46 62.61 ; 
            RECT 76.6 25.05 76.92 26.78 ; 
            RECT 77.84 44.26 78.16 45.99 ; 
            RECT 77.84 66.19 78.16 69.72 ; 
            RECT 78.34 30.17 78.66 31.9 ; 
            RECT 79.22 25.05 79.54 26.78 ; 
            RECT 80.405 6.295 80.725 9.825 ; 
            RECT 80.405 11.695 80.725 15.225 ; 
            RECT 80.46 30.17 80.78 31.9 ; 
            RECT 80.46 35.39 80.78 38.92 ; 
            RECT 81.085 29.555 88.45 29.845 ; 
            RECT 81.11 50.555 81.43 54.805 ; 
            RECT 81.11 58.36 81.43 62.61 ; 
            RECT 81.84 25.05 82.16 26.78 ; 
            RECT 81.86 4.625 82.31 16.895 ; 
            RECT 81.925 7.9 82.245 8.22 ; 
            RECT 81.925 13.3 82.245 13.62 ; 
            RECT 82.46 44.26 82.78 45.99 ; 
            RECT 82.46 66.19 82.78 69.72 ; 
            RECT 83.35 18.785 83.67 19.105 ; 
            RECT 83.35 42.405 83.67 42.725 ; 
            RECT 83.685 2.8 84.135 18.72 ; 
            RECT 84.46 25.05 84.78 26.78 ; 
            RECT 87.08 25.05 87.4 26.78 ; 
            RECT 87.08 30.17 87.4 31.9 ; 
            RECT 87.08 35.39 87.4 38.92 ; 
            RECT 87.08 44.26 87.4 45.99 ; 
            RECT 87.08 50.555 87.4 54.805 ; 
            RECT 87.08 58.36 87.4 62.61 ; 
            RECT 87.08 66.19 87.4 69.72 ; 
            RECT 88.29 27.09 88.61 27.41 ; 
            RECT 88.29 29.54 88.61 29.86 ; 
            RECT 88.29 32.21 88.61 32.53 ; 
            RECT 88.29 34.66 88.61 34.98 ; 
            RECT 88.29 39.33 88.61 39.65 ; 
            RECT 88.29 43.63 88.61 43.95 ; 
            RECT 88.29 47.4 88.61 47.72 ; 
            RECT 88.29 55.205 88.61 55.525 ; 
            RECT 88.29 63.01 88.61 63.33 ; 
            RECT 88.29 65.46 88.61 65.78 ; 
            RECT 88.29 76.13 88.61 76.45 ; 
            RECT 89.41 42.79 89.86 77.29 ; 
            RECT 91.26 0.575 91.71 79.14 ; 
        LAYER met2 ;
            RECT 0.125 25.775 0.575 27.055 ; 
            RECT 0.125 29.895 0.575 31.175 ; 
            RECT 0.125 37.515 0.575 38.795 ; 
            RECT 0.35 25.92 91.485 26.91 ; 
            RECT 0.35 30.04 91.485 31.03 ; 
            RECT 0.35 37.655 91.485 38.655 ; 
            RECT 1.975 44 2.425 45.28 ; 
            RECT 1.975 50.275 2.425 51.555 ; 
            RECT 1.975 58.08 2.425 59.36 ; 
            RECT 1.975 66.025 2.425 67.305 ; 
            RECT 2.2 44.14 89.635 45.14 ; 
            RECT 2.2 50.415 89.635 51.415 ; 
            RECT 2.2 58.22 89.635 59.22 ; 
            RECT 2.2 66.165 89.635 67.165 ; 
            RECT 3.5 50.715 88.77 51.115 ; 
            RECT 3.5 51.89 88.77 52.29 ; 
            RECT 3.5 53.065 88.77 53.465 ; 
            RECT 3.5 58.52 88.77 58.92 ; 
            RECT 3.5 59.695 88.77 60.095 ; 
            RECT 3.5 60.87 88.77 61.27 ; 
            RECT 15.56 66.465 88.77 66.865 ; 
            RECT 15.56 67.895 88.77 68.295 ; 
            RECT 15.56 69.325 88.77 69.725 ; 
            RECT 15.56 70.755 88.77 71.155 ; 
            RECT 15.56 72.18 88.77 72.58 ; 
            RECT 15.56 73.61 88.77 74.01 ; 
            RECT 16.16 44.44 88.77 44.84 ; 
            RECT 16.16 45.475 88.77 45.875 ; 
            RECT 20.28 46.505 88.77 46.905 ; 
            RECT 33.35 54.24 88.77 54.64 ; 
            RECT 33.35 62.045 88.77 62.445 ; 
            RECT 33.385 10.56 39.535 10.96 ; 
            RECT 33.495 10.57 33.875 10.95 ; 
            RECT 33.495 21.945 84.9 22.345 ; 
            RECT 33.495 21.955 33.875 22.335 ; 
            RECT 35.48 75.04 88.77 75.44 ; 
            RECT 38.345 5.535 38.725 5.915 ; 
            RECT 38.345 15.605 38.725 15.985 ; 
            RECT 38.345 20.945 88.5 21.345 ; 
            RECT 38.345 20.955 38.725 21.335 ; 
            RECT 39.345 10.57 39.725 10.95 ; 
            RECT 40.685 7.86 82.385 8.26 ; 
            RECT 40.685 13.26 82.385 13.66 ; 
            RECT 47.305 9.19 87.41 9.59 ; 
            RECT 47.305 11.925 87.41 12.325 ; 
            RECT 47.36 35.955 88.77 36.355 ; 
            RECT 47.36 37.955 88.77 38.355 ; 
            RECT 59.455 16.93 59.835 17.31 ; 
            RECT 59.455 23.18 59.835 23.56 ; 
            RECT 60.545 6.525 87.41 6.925 ; 
            RECT 60.545 14.59 87.41 14.99 ; 
            RECT 60.88 25.215 88.77 25.615 ; 
            RECT 60.88 26.215 88.77 26.615 ; 
            RECT 71.72 30.335 88.77 30.735 ; 
            RECT 72.52 51.9 72.9 52.28 ; 
            RECT 72.52 59.705 72.9 60.085 ; 
            RECT 72.52 69.335 72.9 69.715 ; 
            RECT 73.72 54.25 74.1 54.63 ; 
            RECT 73.72 62.055 74.1 62.435 ; 
            RECT 73.72 75.05 74.1 75.43 ; 
            RECT 74.92 53.075 75.3 53.455 ; 
            RECT 74.92 60.88 75.3 61.26 ; 
            RECT 74.92 73.62 75.3 74 ; 
            RECT 76.12 31.335 88.77 31.735 ; 
            RECT 76.12 31.345 76.5 31.725 ; 
            RECT 76.12 46.515 76.5 46.895 ; 
            RECT 76.12 47.36 88.77 47.76 ; 
            RECT 76.12 47.37 76.5 47.75 ; 
            RECT 76.12 76.09 88.77 76.49 ; 
            RECT 76.12 76.1 76.5 76.48 ; 
            RECT 77.32 25.225 77.7 25.605 ; 
            RECT 77.32 35.965 77.7 36.345 ; 
            RECT 77.32 45.485 77.7 45.865 ; 
            RECT 77.32 55.165 88.77 55.565 ; 
            RECT 77.32 55.175 77.7 55.555 ; 
            RECT 77.32 62.97 88.77 63.37 ; 
            RECT 77.32 62.98 77.7 63.36 ; 
            RECT 77.32 67.905 77.7 68.285 ; 
            RECT 78.34 31.335 88.77 31.735 ; 
            RECT 78.52 65.42 88.77 65.82 ; 
            RECT 78.52 65.43 78.9 65.81 ; 
            RECT 79.72 43.59 88.77 43.99 ; 
            RECT 79.72 43.6 80.1 43.98 ; 
            RECT 80.92 27.05 88.77 27.45 ; 
            RECT 80.92 27.06 81.3 27.44 ; 
            RECT 81.895 7.87 82.275 8.25 ; 
            RECT 81.895 13.27 82.275 13.65 ; 
            RECT 83.32 18.755 83.7 19.135 ; 
            RECT 83.32 42.375 83.7 42.755 ; 
            RECT 84.52 21.955 84.9 22.335 ; 
            RECT 84.52 29.5 88.77 29.9 ; 
            RECT 84.52 29.51 84.9 29.89 ; 
            RECT 84.52 34.62 88.77 35.02 ; 
            RECT 84.52 34.63 84.9 35.01 ; 
            RECT 85.72 72.19 86.1 72.57 ; 
            RECT 86.92 70.765 87.3 71.145 ; 
            RECT 88.12 20.955 88.5 21.335 ; 
            RECT 88.12 32.17 88.77 32.57 ; 
            RECT 88.12 32.18 88.5 32.56 ; 
            RECT 88.12 39.29 88.77 39.69 ; 
            RECT 88.12 39.3 88.5 39.68 ; 
            RECT 88.26 27.06 88.64 27.44 ; 
            RECT 88.26 29.51 88.64 29.89 ; 
            RECT 88.26 32.18 88.64 32.56 ; 
            RECT 88.26 34.63 88.64 35.01 ; 
            RECT 88.26 39.3 88.64 39.68 ; 
            RECT 88.26 43.6 88.64 43.98 ; 
            RECT 88.26 47.37 88.64 47.75 ; 
            RECT 88.26 55.175 88.64 55.555 ; 
            RECT 88.26 62.98 88.64 63.36 ; 
            RECT 88.26 65.43 88.64 65.81 ; 
            RECT 88.26 76.1 88.64 76.48 ; 
            RECT 88.29 27.05 88.77 27.45 ; 
            RECT 88.29 29.5 88.77 29.9 ; 
            RECT 88.29 32.17 88.77 32.57 ; 
            RECT 88.29 34.62 88.77 35.02 ; 
            RECT 88.29 39.29 88.77 39.69 ; 
            RECT 88.29 43.59 88.77 43.99 ; 
            RECT 88.29 47.36 88.77 47.76 ; 
            RECT 88.29 55.165 88.77 55.565 ; 
            RECT 88.29 62.97 88.77 63.37 ; 
            RECT 88.29 65.42 88.77 65.82 ; 
            RECT 88.29 76.09 88.77 76.49 ; 
            RECT 89.41 44 89.86 45.28 ; 
            RECT 89.41 50.275 89.86 51.555 ; 
            RECT 89.41 58.08 89.86 59.36 ; 
            RECT 89.41 66.025 89.86 67.305 ; 
            RECT 91.26 25.775 91.71 27.055 ; 
            RECT 91.26 29.895 91.71 31.175 ; 
            RECT 91.26 37.515 91.71 38.795 ; 
        LAYER met3 ;
            RECT 33.385 10.46 33.985 22.445 ; 
            RECT 33.435 10.51 33.935 11.01 ; 
            RECT 33.435 21.895 33.935 22.395 ; 
            RECT 38.235 5.425 38.835 16.095 ; 
            RECT 38.235 15.195 38.835 21.445 ; 
            RECT 38.285 5.475 38.785 5.975 ; 
            RECT 38.285 15.545 38.785 16.045 ; 
            RECT 38.285 20.895 38.785 21.395 ; 
            RECT 59.345 16.82 59.945 23.67 ; 
            RECT 59.395 16.87 59.895 17.37 ; 
            RECT 59.395 23.12 59.895 23.62 ; 
            RECT 72.41 51.79 73.01 69.825 ; 
            RECT 72.46 51.84 72.96 52.34 ; 
            RECT 72.46 59.645 72.96 60.145 ; 
            RECT 72.46 69.275 72.96 69.775 ; 
            RECT 73.61 54.14 74.21 75.54 ; 
            RECT 73.66 54.19 74.16 54.69 ; 
            RECT 73.66 61.995 74.16 62.495 ; 
            RECT 73.66 74.99 74.16 75.49 ; 
            RECT 74.81 52.965 75.41 74.11 ; 
            RECT 74.86 53.015 75.36 53.515 ; 
            RECT 74.86 60.82 75.36 61.32 ; 
            RECT 74.86 73.56 75.36 74.06 ; 
            RECT 76.01 31.235 76.61 76.59 ; 
            RECT 76.06 31.285 76.56 31.785 ; 
            RECT 76.06 46.455 76.56 46.955 ; 
            RECT 76.06 47.31 76.56 47.81 ; 
            RECT 76.06 76.04 76.56 76.54 ; 
            RECT 77.21 25.115 77.81 68.395 ; 
            RECT 77.26 25.165 77.76 25.665 ; 
            RECT 77.26 35.905 77.76 36.405 ; 
            RECT 77.26 45.425 77.76 45.925 ; 
            RECT 77.26 55.115 77.76 55.615 ; 
            RECT 77.26 62.92 77.76 63.42 ; 
            RECT 77.26 67.845 77.76 68.345 ; 
            RECT 78.46 65.37 78.96 65.87 ; 
            RECT 79.66 43.54 80.16 44.04 ; 
            RECT 80.81 26.95 81.41 41.69 ; 
            RECT 80.86 27 81.36 27.5 ; 
            RECT 82.01 40.19 82.61 41.69 ; 
            RECT 83.21 18.645 83.81 42.865 ; 
            RECT 83.26 18.695 83.76 19.195 ; 
            RECT 83.26 42.315 83.76 42.815 ; 
            RECT 84.41 21.845 85.01 41.69 ; 
            RECT 84.46 21.895 84.96 22.395 ; 
            RECT 84.46 29.45 84.96 29.95 ; 
            RECT 84.46 34.57 84.96 35.07 ; 
            RECT 85.61 6.425 86.21 12.425 ; 
            RECT 85.61 11.525 86.21 72.68 ; 
            RECT 85.66 72.13 86.16 72.63 ; 
            RECT 86.81 9.09 87.41 15.09 ; 
            RECT 86.81 14.19 87.41 71.255 ; 
            RECT 86.86 70.705 87.36 71.205 ; 
            RECT 88.01 20.845 88.61 41.69 ; 
            RECT 88.06 20.895 88.56 21.395 ; 
            RECT 88.06 32.12 88.56 32.62 ; 
            RECT 88.06 39.24 88.56 39.74 ; 
    END 
END nq_gm 
END LIBRARY 

