# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_gm
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 110.335 BY 106.17 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 96.56 60.025 97.16 61.225 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 97.76 52.92 98.36 54.12 ; 
        END 
    END TRACK 
    PIN CMT 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 98.96 41.98 99.56 43.18 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 100.16 41.98 100.76 43.18 ; 
        END 
    END VC 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 102.56 41.98 103.16 43.18 ; 
        END 
    END INN 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 103.76 96.51 104.36 97.71 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 104.96 93.65 105.56 94.85 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 106.16 41.98 106.76 43.18 ; 
        END 
    END INP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.975 103.745 89.86 104.195 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 105.595 110.21 106.045 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 105.595 ; 
            RECT 0.125 105.595 110.21 106.045 ; 
            RECT 0.575 36.875 109.76 37.325 ; 
            RECT 0.575 41.98 109.76 42.43 ; 
            RECT 1.975 43.83 89.86 44.28 ; 
            RECT 1.975 44.28 2.425 103.745 ; 
            RECT 1.975 103.745 89.86 104.195 ; 
            RECT 2.425 49.715 89.41 50.165 ; 
            RECT 2.425 54.82 89.41 55.27 ; 
            RECT 2.425 61.925 89.41 62.375 ; 
            RECT 2.425 69.73 89.41 70.18 ; 
            RECT 2.425 77.535 89.41 77.985 ; 
            RECT 2.425 90.64 89.41 91.09 ; 
            RECT 3.515 63.195 9.19 63.525 ; 
            RECT 3.515 63.195 9.19 68.25 ; 
            RECT 3.515 71 9.19 71.33 ; 
            RECT 3.515 71 9.19 76.055 ; 
            RECT 9.485 63.84 9.775 68.25 ; 
            RECT 9.485 71.645 9.775 76.055 ; 
            RECT 10.07 68.565 15.16 68.895 ; 
            RECT 10.07 76.37 15.16 76.7 ; 
            RECT 15.455 63.84 15.745 68.25 ; 
            RECT 15.455 71.645 15.745 76.055 ; 
            RECT 16.04 68.565 21.13 68.895 ; 
            RECT 16.04 76.37 21.13 76.7 ; 
            RECT 21.425 63.84 21.715 68.25 ; 
            RECT 21.425 71.645 21.715 76.055 ; 
            RECT 22.01 68.565 27.1 68.895 ; 
            RECT 22.01 76.37 27.1 76.7 ; 
            RECT 22.415 50.985 26.735 51.315 ; 
            RECT 22.415 50.985 26.735 53.33 ; 
            RECT 27.035 51.64 27.325 53.33 ; 
            RECT 27.395 63.84 27.685 68.25 ; 
            RECT 27.395 71.645 27.685 76.055 ; 
            RECT 27.625 53.655 31.355 53.985 ; 
            RECT 27.98 68.565 33.07 68.895 ; 
            RECT 27.98 76.37 33.07 76.7 ; 
            RECT 31.655 51.64 31.945 53.33 ; 
            RECT 32.245 53.655 35.975 53.985 ; 
            RECT 33.365 63.84 33.655 68.25 ; 
            RECT 33.365 71.645 33.655 76.055 ; 
            RECT 33.95 68.565 39.04 68.895 ; 
            RECT 33.95 76.37 39.04 76.7 ; 
            RECT 36.275 51.64 36.565 53.33 ; 
            RECT 36.865 53.655 40.595 53.985 ; 
            RECT 39.335 63.84 39.625 68.25 ; 
            RECT 39.335 71.645 39.625 76.055 ; 
            RECT 39.92 68.565 45.01 68.895 ; 
            RECT 39.92 76.37 45.01 76.7 ; 
            RECT 40.895 51.64 41.185 53.33 ; 
            RECT 41.485 53.655 45.215 53.985 ; 
            RECT 45.305 63.84 45.595 68.25 ; 
            RECT 45.305 71.645 45.595 76.055 ; 
            RECT 45.515 51.64 45.805 53.33 ; 
            RECT 45.89 68.565 50.98 68.895 ; 
            RECT 45.89 76.37 50.98 76.7 ; 
            RECT 46.105 53.655 49.835 53.985 ; 
            RECT 50.135 51.64 50.425 53.33 ; 
            RECT 50.725 53.655 54.455 53.985 ; 
            RECT 50.91 2.35 102.285 2.8 ; 
            RECT 50.91 2.8 51.36 30.45 ; 
            RECT 50.91 30.45 102.285 30.9 ; 
            RECT 51.275 63.84 51.565 68.25 ; 
            RECT 51.275 71.645 51.565 76.055 ; 
            RECT 51.86 68.565 56.95 68.895 ; 
            RECT 51.86 76.37 56.95 76.7 ; 
            RECT 52.735 4.175 100.46 4.625 ; 
            RECT 52.735 4.625 53.185 28.625 ; 
            RECT 52.735 28.625 100.46 29.075 ; 
            RECT 54.755 51.64 55.045 53.33 ; 
            RECT 55.345 53.655 59.075 53.985 ; 
            RECT 57.245 63.84 57.535 68.25 ; 
            RECT 57.245 71.645 57.535 76.055 ; 
            RECT 57.83 68.565 62.92 68.895 ; 
            RECT 57.83 76.37 62.92 76.7 ; 
            RECT 58.85 8.625 65.19 8.955 ; 
            RECT 58.85 8.625 65.19 12.99 ; 
            RECT 58.85 14.76 65.19 19.125 ; 
            RECT 58.85 18.795 65.19 19.125 ; 
            RECT 58.85 20.26 65.19 24.625 ; 
            RECT 58.85 24.295 65.19 24.625 ; 
            RECT 59.375 51.64 59.665 53.33 ; 
            RECT 59.965 53.655 63.695 53.985 ; 
            RECT 60.215 78.805 61.085 79.135 ; 
            RECT 60.215 78.805 61.085 89.23 ; 
            RECT 60.215 91.91 61.085 92.24 ; 
            RECT 60.215 91.91 61.085 102.335 ; 
            RECT 60.895 38.145 63.195 38.475 ; 
            RECT 60.895 38.145 63.195 40.49 ; 
            RECT 61.335 79.38 61.625 89.23 ; 
            RECT 61.335 92.485 61.625 102.335 ; 
            RECT 61.875 89.475 62.205 89.805 ; 
            RECT 61.875 102.58 62.205 102.91 ; 
            RECT 62.455 79.38 62.745 89.23 ; 
            RECT 62.455 92.485 62.745 102.335 ; 
            RECT 62.995 89.475 63.325 89.805 ; 
            RECT 62.995 102.58 63.325 102.91 ; 
            RECT 63.215 63.84 63.505 68.25 ; 
            RECT 63.215 71.645 63.505 76.055 ; 
            RECT 63.515 38.8 63.805 40.49 ; 
            RECT 63.575 79.38 63.865 89.23 ; 
            RECT 63.575 92.485 63.865 102.335 ; 
            RECT 63.8 68.565 68.89 68.895 ; 
            RECT 63.8 76.37 68.89 76.7 ; 
            RECT 63.995 51.64 64.285 53.33 ; 
            RECT 64.115 78.805 64.985 79.135 ; 
            RECT 64.115 78.805 65.565 79.135 ; 
            RECT 64.115 78.805 65.565 89.23 ; 
            RECT 64.115 91.91 64.985 92.24 ; 
            RECT 64.115 91.91 65.565 92.24 ; 
            RECT 64.115 91.91 65.565 102.335 ; 
            RECT 64.125 40.815 65.815 41.145 ; 
            RECT 64.585 53.655 68.315 53.985 ; 
            RECT 65.47 9.26 65.76 12.99 ; 
            RECT 65.47 14.76 65.76 18.49 ; 
            RECT 65.47 20.26 65.76 23.99 ; 
            RECT 65.815 79.38 66.105 89.23 ; 
            RECT 65.815 92.485 66.105 102.335 ; 
            RECT 66.04 8.625 71.81 8.955 ; 
            RECT 66.04 18.795 71.81 19.125 ; 
            RECT 66.04 24.295 71.81 24.625 ; 
            RECT 66.135 38.8 66.425 40.49 ; 
            RECT 66.355 89.475 66.685 89.805 ; 
            RECT 66.355 102.58 66.685 102.91 ; 
            RECT 66.745 40.815 68.435 41.145 ; 
            RECT 66.935 79.38 67.225 89.23 ; 
            RECT 66.935 92.485 67.225 102.335 ; 
            RECT 67.475 89.475 67.805 89.805 ; 
            RECT 67.475 102.58 67.805 102.91 ; 
            RECT 68.055 79.38 68.345 89.23 ; 
            RECT 68.055 92.485 68.345 102.335 ; 
            RECT 68.595 78.805 69.465 79.135 ; 
            RECT 68.595 78.805 70.045 79.135 ; 
            RECT 68.595 78.805 70.045 89.23 ; 
            RECT 68.595 91.91 69.465 92.24 ; 
            RECT 68.595 91.91 70.045 92.24 ; 
            RECT 68.595 91.91 70.045 102.335 ; 
            RECT 68.615 51.64 68.905 53.33 ; 
            RECT 68.615 56.09 72.935 56.42 ; 
            RECT 68.615 56.09 72.935 60.455 ; 
            RECT 68.755 38.8 69.045 40.49 ; 
            RECT 69.185 63.84 69.475 68.25 ; 
            RECT 69.185 71.645 69.475 76.055 ; 
            RECT 69.205 53.655 72.935 53.985 ; 
            RECT 69.365 40.815 71.055 41.145 ; 
            RECT 69.77 68.565 74.86 68.895 ; 
            RECT 69.77 76.37 74.86 76.7 ; 
            RECT 70.295 79.38 70.585 89.23 ; 
            RECT 70.295 92.485 70.585 102.335 ; 
            RECT 70.835 89.475 71.165 89.805 ; 
            RECT 70.835 102.58 71.165 102.91 ; 
            RECT 71.375 38.8 71.665 40.49 ; 
            RECT 71.415 79.38 71.705 89.23 ; 
            RECT 71.415 92.485 71.705 102.335 ; 
            RECT 71.955 89.475 72.285 89.805 ; 
            RECT 71.955 102.58 72.285 102.91 ; 
            RECT 71.985 40.815 73.675 41.145 ; 
            RECT 72.09 9.26 72.38 12.99 ; 
            RECT 72.09 14.76 72.38 18.49 ; 
            RECT 72.09 20.26 72.38 23.99 ; 
            RECT 72.535 79.38 72.825 89.23 ; 
            RECT 72.535 92.485 72.825 102.335 ; 
            RECT 72.66 13.295 78.43 13.625 ; 
            RECT 72.66 14.125 78.43 14.455 ; 
            RECT 72.66 19.625 78.43 19.955 ; 
            RECT 73.075 78.805 73.945 79.135 ; 
            RECT 73.075 78.805 74.525 79.135 ; 
            RECT 73.075 78.805 74.525 89.23 ; 
            RECT 73.075 91.91 73.945 92.24 ; 
            RECT 73.075 91.91 74.525 92.24 ; 
            RECT 73.075 91.91 74.525 102.335 ; 
            RECT 73.235 51.64 73.525 53.33 ; 
            RECT 73.235 56.725 73.525 60.455 ; 
            RECT 73.825 53.655 77.555 53.985 ; 
            RECT 73.825 60.76 77.555 61.09 ; 
            RECT 73.995 38.8 74.285 40.49 ; 
            RECT 74.605 40.815 76.295 41.145 ; 
            RECT 74.775 79.38 75.065 89.23 ; 
            RECT 74.775 92.485 75.065 102.335 ; 
            RECT 75.155 63.84 75.445 68.25 ; 
            RECT 75.155 71.645 75.445 76.055 ; 
            RECT 75.315 89.475 75.645 89.805 ; 
            RECT 75.315 102.58 75.645 102.91 ; 
            RECT 75.4 5.78 75.69 7.47 ; 
            RECT 75.4 25.78 75.69 27.47 ; 
            RECT 75.74 68.565 80.83 68.895 ; 
            RECT 75.74 76.37 80.83 76.7 ; 
            RECT 75.895 79.38 76.185 89.23 ; 
            RECT 75.895 92.485 76.185 102.335 ; 
            RECT 75.97 7.795 81.74 8.125 ; 
            RECT 75.97 25.125 81.74 25.455 ; 
            RECT 76.435 89.475 76.765 89.805 ; 
            RECT 76.435 102.58 76.765 102.91 ; 
            RECT 76.615 38.8 76.905 40.49 ; 
            RECT 77.015 79.38 77.305 89.23 ; 
            RECT 77.015 92.485 77.305 102.335 ; 
            RECT 77.225 40.815 78.915 41.145 ; 
            RECT 77.555 78.805 78.425 79.135 ; 
            RECT 77.555 78.805 79.005 79.135 ; 
            RECT 77.555 78.805 79.005 89.23 ; 
            RECT 77.555 91.91 78.425 92.24 ; 
            RECT 77.555 91.91 79.005 92.24 ; 
            RECT 77.555 91.91 79.005 102.335 ; 
            RECT 77.855 51.64 78.145 53.33 ; 
            RECT 77.855 56.725 78.145 60.455 ; 
            RECT 78.445 53.655 82.175 53.985 ; 
            RECT 78.445 60.76 82.175 61.09 ; 
            RECT 78.71 9.26 79 12.99 ; 
            RECT 78.71 14.76 79 18.49 ; 
            RECT 78.71 20.26 79 23.99 ; 
            RECT 79.235 38.8 79.525 40.49 ; 
            RECT 79.255 79.38 79.545 89.23 ; 
            RECT 79.255 92.485 79.545 102.335 ; 
            RECT 79.28 13.295 85.05 13.625 ; 
            RECT 79.28 14.125 85.05 14.455 ; 
            RECT 79.28 19.625 85.05 19.955 ; 
            RECT 79.795 89.475 80.125 89.805 ; 
            RECT 79.795 102.58 80.125 102.91 ; 
            RECT 79.845 40.815 81.535 41.145 ; 
            RECT 80.375 79.38 80.665 89.23 ; 
            RECT 80.375 92.485 80.665 102.335 ; 
            RECT 80.915 89.475 81.245 89.805 ; 
            RECT 80.915 102.58 81.245 102.91 ; 
            RECT 81.125 63.84 81.415 68.25 ; 
            RECT 81.125 71.645 81.415 76.055 ; 
            RECT 81.495 79.38 81.785 89.23 ; 
            RECT 81.495 92.485 81.785 102.335 ; 
            RECT 81.71 63.195 87.385 63.525 ; 
            RECT 81.71 63.195 87.385 68.25 ; 
            RECT 81.71 71 87.385 71.33 ; 
            RECT 81.71 71 87.385 76.055 ; 
            RECT 81.855 38.8 82.145 40.49 ; 
            RECT 82.02 5.78 82.31 7.47 ; 
            RECT 82.02 25.78 82.31 27.47 ; 
            RECT 82.035 78.805 82.905 79.135 ; 
            RECT 82.035 78.805 83.485 79.135 ; 
            RECT 82.035 78.805 83.485 89.23 ; 
            RECT 82.035 91.91 82.905 92.24 ; 
            RECT 82.035 91.91 83.485 92.24 ; 
            RECT 82.035 91.91 83.485 102.335 ; 
            RECT 82.465 40.815 84.155 41.145 ; 
            RECT 82.475 51.64 82.765 53.33 ; 
            RECT 82.475 56.725 82.765 60.455 ; 
            RECT 82.975 45.305 83.265 48.355 ; 
            RECT 83.065 50.985 87.385 51.315 ; 
            RECT 83.065 50.985 87.385 53.33 ; 
            RECT 83.065 56.09 87.385 56.42 ; 
            RECT 83.065 56.09 87.385 60.455 ; 
            RECT 83.485 48.55 86.875 48.88 ; 
            RECT 83.735 79.38 84.025 89.23 ; 
            RECT 83.735 92.485 84.025 102.335 ; 
            RECT 84.275 89.475 84.605 89.805 ; 
            RECT 84.275 102.58 84.605 102.91 ; 
            RECT 84.475 38.8 84.765 40.49 ; 
            RECT 84.855 79.38 85.145 89.23 ; 
            RECT 84.855 92.485 85.145 102.335 ; 
            RECT 85.085 38.145 87.385 38.475 ; 
            RECT 85.085 38.145 87.385 40.49 ; 
            RECT 85.33 9.26 85.62 12.99 ; 
            RECT 85.33 14.76 85.62 18.49 ; 
            RECT 85.33 20.26 85.62 23.99 ; 
            RECT 85.395 89.475 85.725 89.805 ; 
            RECT 85.395 102.58 85.725 102.91 ; 
            RECT 85.9 8.625 91.67 8.955 ; 
            RECT 85.9 18.795 91.67 19.125 ; 
            RECT 85.9 24.295 91.67 24.625 ; 
            RECT 85.975 79.38 86.265 89.23 ; 
            RECT 85.975 92.485 86.265 102.335 ; 
            RECT 86.515 78.805 87.385 79.135 ; 
            RECT 86.515 78.805 87.385 89.23 ; 
            RECT 86.515 91.91 87.385 92.24 ; 
            RECT 86.515 91.91 87.385 102.335 ; 
            RECT 87.095 45.305 87.385 48.355 ; 
            RECT 89.41 44.28 89.86 103.745 ; 
            RECT 91.95 9.26 92.24 12.99 ; 
            RECT 91.95 14.76 92.24 18.49 ; 
            RECT 91.95 20.26 92.24 23.99 ; 
            RECT 92.52 8.625 98.86 8.955 ; 
            RECT 92.52 8.625 98.86 12.99 ; 
            RECT 92.52 14.125 98.86 14.455 ; 
            RECT 92.52 14.125 98.86 18.49 ; 
            RECT 92.52 20.26 98.86 24.625 ; 
            RECT 92.52 24.295 98.86 24.625 ; 
            RECT 100.01 4.625 100.46 28.625 ; 
            RECT 101.835 2.8 102.285 30.45 ; 
            RECT 109.76 0.575 110.21 105.595 ; 
        LAYER met1 ;
            RECT 0.125 0.125 110.21 0.575 ; 
            RECT 0.125 0.575 0.575 105.595 ; 
            RECT 0.19 38.985 0.51 39.305 ; 
            RECT 0.575 36.875 109.76 37.325 ; 
            RECT 0.575 41.98 109.76 42.43 ; 
            RECT 1.975 43.83 89.86 44.28 ; 
            RECT 1.975 44.28 2.425 103.745 ; 
            RECT 2.04 45.895 2.36 46.215 ; 
            RECT 2.04 51.825 2.36 52.145 ; 
            RECT 2.04 57.43 2.36 57.75 ; 
            RECT 2.04 64.12 2.36 64.44 ; 
            RECT 2.04 71.925 2.36 72.245 ; 
            RECT 2.04 79.855 2.36 80.175 ; 
            RECT 2.04 92.96 2.36 93.28 ; 
            RECT 2.425 49.715 89.41 50.165 ; 
            RECT 2.425 54.82 89.41 55.27 ; 
            RECT 2.425 61.925 89.41 62.375 ; 
            RECT 2.425 69.73 89.41 70.18 ; 
            RECT 2.425 77.535 89.41 77.985 ; 
            RECT 2.425 90.64 89.41 91.09 ; 
            RECT 3.5 63.92 3.82 68.17 ; 
            RECT 3.5 71.725 3.82 75.975 ; 
            RECT 9.47 63.92 9.79 68.17 ; 
            RECT 9.47 71.725 9.79 75.975 ; 
            RECT 10.13 68.585 88.45 68.875 ; 
            RECT 10.13 76.39 88.45 76.68 ; 
            RECT 15.44 63.92 15.76 68.17 ; 
            RECT 15.44 71.725 15.76 75.975 ; 
            RECT 21.41 63.92 21.73 68.17 ; 
            RECT 21.41 71.725 21.73 75.975 ; 
            RECT 22.4 51.62 22.72 53.35 ; 
            RECT 27.02 51.62 27.34 53.35 ; 
            RECT 27.38 63.92 27.7 68.17 ; 
            RECT 27.38 71.725 27.7 75.975 ; 
            RECT 27.725 53.675 88.45 53.965 ; 
            RECT 31.64 51.62 31.96 53.35 ; 
            RECT 33.35 63.92 33.67 68.17 ; 
            RECT 33.35 71.725 33.67 75.975 ; 
            RECT 36.26 51.62 36.58 53.35 ; 
            RECT 39.32 63.92 39.64 68.17 ; 
            RECT 39.32 71.725 39.64 75.975 ; 
            RECT 40.88 51.62 41.2 53.35 ; 
            RECT 45.29 63.92 45.61 68.17 ; 
            RECT 45.29 71.725 45.61 75.975 ; 
            RECT 45.5 51.62 45.82 53.35 ; 
            RECT 50.12 51.62 50.44 53.35 ; 
            RECT 50.91 2.35 102.285 2.8 ; 
            RECT 50.91 2.8 51.36 30.45 ; 
            RECT 50.91 30.45 102.285 30.9 ; 
            RECT 51.26 63.92 51.58 68.17 ; 
            RECT 51.26 71.725 51.58 75.975 ; 
            RECT 52.735 4.175 100.46 4.625 ; 
            RECT 52.735 4.625 53.185 28.625 ; 
            RECT 52.735 13.805 91.63 13.945 ; 
            RECT 52.735 19.305 91.63 19.445 ; 
            RECT 52.735 28.625 100.46 29.075 ; 
            RECT 54.74 51.62 55.06 53.35 ; 
            RECT 56.525 7.815 91.63 8.935 ; 
            RECT 56.525 13.3 56.845 13.62 ; 
            RECT 56.525 13.315 91.63 13.605 ; 
            RECT 56.525 14.145 91.63 14.435 ; 
            RECT 56.525 18.8 56.845 19.12 ; 
            RECT 56.525 18.815 91.63 19.105 ; 
            RECT 56.525 19.645 91.63 19.935 ; 
            RECT 56.525 24.315 91.63 25.435 ; 
            RECT 56.525 24.715 56.845 25.035 ; 
            RECT 57.23 63.92 57.55 68.17 ; 
            RECT 57.23 71.725 57.55 75.975 ; 
            RECT 57.525 8.215 57.845 8.535 ; 
            RECT 57.525 14.13 57.845 14.45 ; 
            RECT 57.525 19.63 57.845 19.95 ; 
            RECT 58.835 9.36 59.155 12.89 ; 
            RECT 58.835 14.86 59.155 18.39 ; 
            RECT 58.835 20.36 59.155 23.89 ; 
            RECT 59.36 51.62 59.68 53.35 ; 
            RECT 60.2 79.48 60.52 89.13 ; 
            RECT 60.2 92.585 60.52 102.235 ; 
            RECT 60.88 38.78 61.2 40.51 ; 
            RECT 61.32 79.48 61.64 89.13 ; 
            RECT 61.32 92.585 61.64 102.235 ; 
            RECT 61.895 89.495 88.45 89.785 ; 
            RECT 61.895 102.6 88.45 102.89 ; 
            RECT 62.44 79.48 62.76 89.13 ; 
            RECT 62.44 92.585 62.76 102.235 ; 
            RECT 63.2 63.92 63.52 68.17 ; 
            RECT 63.2 71.725 63.52 75.975 ; 
            RECT 63.5 38.78 63.82 40.51 ; 
            RECT 63.56 79.48 63.88 89.13 ; 
            RECT 63.56 92.585 63.88 102.235 ; 
            RECT 63.98 51.62 64.3 53.35 ; 
            RECT 64.105 40.835 88.45 41.125 ; 
            RECT 64.68 79.48 65 89.13 ; 
            RECT 64.68 92.585 65 102.235 ; 
            RECT 65.455 9.36 65.775 12.89 ; 
            RECT 65.455 14.86 65.775 18.39 ; 
            RECT 65.455 20.36 65.775 23.89 ; 
            RECT 65.8 79.48 66.12 89.13 ; 
            RECT 65.8 92.585 66.12 102.235 ; 
            RECT 66.12 38.78 66.44 40.51 ; 
            RECT 66.92 79.48 67.24 89.13 ; 
            RECT 66.92 92.585 67.24 102.235 ; 
            RECT 68.04 79.48 68.36 89.13 ; 
            RECT 68.04 92.585 68.36 102.235 ; 
            RECT 68.6 51.62 68.92 53.35 ; 
            RECT 68.6 56.825 68.92 60.355 ; 
            RECT 68.74 38.78 69.06 40.51 ; 
            RECT 69.16 79.48 69.48 89.13 ; 
            RECT 69.16 92.585 69.48 102.235 ; 
            RECT 69.17 63.92 69.49 68.17 ; 
            RECT 69.17 71.725 69.49 75.975 ; 
            RECT 70.28 79.48 70.6 89.13 ; 
            RECT 70.28 92.585 70.6 102.235 ; 
            RECT 71.36 38.78 71.68 40.51 ; 
            RECT 71.4 79.48 71.72 89.13 ; 
            RECT 71.4 92.585 71.72 102.235 ; 
            RECT 72.075 9.36 72.395 12.89 ; 
            RECT 72.075 14.86 72.395 18.39 ; 
            RECT 72.075 20.36 72.395 23.89 ; 
            RECT 72.52 79.48 72.84 89.13 ; 
            RECT 72.52 92.585 72.84 102.235 ; 
            RECT 73.22 51.62 73.54 53.35 ; 
            RECT 73.22 56.825 73.54 60.355 ; 
            RECT 73.64 79.48 73.96 89.13 ; 
            RECT 73.64 92.585 73.96 102.235 ; 
            RECT 73.925 60.78 88.45 61.07 ; 
            RECT 73.98 38.78 74.3 40.51 ; 
            RECT 74.76 79.48 75.08 89.13 ; 
            RECT 74.76 92.585 75.08 102.235 ; 
            RECT 75.14 63.92 75.46 68.17 ; 
            RECT 75.14 71.725 75.46 75.975 ; 
            RECT 75.385 5.76 75.705 7.49 ; 
            RECT 75.385 25.76 75.705 27.49 ; 
            RECT 75.88 79.48 76.2 89.13 ; 
            RECT 75.88 92.585 76.2 102.235 ; 
            RECT 75.955 28.69 77.235 29.01 ; 
            RECT 75.955 36.94 77.235 37.26 ; 
            RECT 76.6 38.78 76.92 40.51 ; 
            RECT 77 79.48 77.32 89.13 ; 
            RECT 77 92.585 77.32 102.235 ; 
            RECT 77.84 51.62 78.16 53.35 ; 
            RECT 77.84 56.825 78.16 60.355 ; 
            RECT 78.12 79.48 78.44 89.13 ; 
            RECT 78.12 92.585 78.44 102.235 ; 
            RECT 78.695 9.36 79.015 12.89 ; 
            RECT 78.695 14.86 79.015 18.39 ; 
            RECT 78.695 20.36 79.015 23.89 ; 
            RECT 79.22 38.78 79.54 40.51 ; 
            RECT 79.24 79.48 79.56 89.13 ; 
            RECT 79.24 92.585 79.56 102.235 ; 
            RECT 80.36 79.48 80.68 89.13 ; 
            RECT 80.36 92.585 80.68 102.235 ; 
            RECT 81.11 63.92 81.43 68.17 ; 
            RECT 81.11 71.725 81.43 75.975 ; 
            RECT 81.48 79.48 81.8 89.13 ; 
            RECT 81.48 92.585 81.8 102.235 ; 
            RECT 81.84 38.78 82.16 40.51 ; 
            RECT 82.005 5.76 82.325 7.49 ; 
            RECT 82.005 25.76 82.325 27.49 ; 
            RECT 82.46 51.62 82.78 53.35 ; 
            RECT 82.46 56.825 82.78 60.355 ; 
            RECT 82.6 79.48 82.92 89.13 ; 
            RECT 82.6 92.585 82.92 102.235 ; 
            RECT 82.96 45.245 83.28 48.415 ; 
            RECT 83.595 48.57 88.45 48.86 ; 
            RECT 83.72 79.48 84.04 89.13 ; 
            RECT 83.72 92.585 84.04 102.235 ; 
            RECT 84.46 38.78 84.78 40.51 ; 
            RECT 84.84 79.48 85.16 89.13 ; 
            RECT 84.84 92.585 85.16 102.235 ; 
            RECT 85.315 9.36 85.635 12.89 ; 
            RECT 85.315 14.86 85.635 18.39 ; 
            RECT 85.315 20.36 85.635 23.89 ; 
            RECT 85.96 79.48 86.28 89.13 ; 
            RECT 85.96 92.585 86.28 102.235 ; 
            RECT 87.08 38.78 87.4 40.51 ; 
            RECT 87.08 45.245 87.4 48.415 ; 
            RECT 87.08 51.62 87.4 53.35 ; 
            RECT 87.08 56.825 87.4 60.355 ; 
            RECT 87.08 63.92 87.4 68.17 ; 
            RECT 87.08 71.725 87.4 75.975 ; 
            RECT 87.08 79.48 87.4 89.13 ; 
            RECT 87.08 92.585 87.4 102.235 ; 
            RECT 88.29 40.82 88.61 41.14 ; 
            RECT 88.29 48.555 88.61 48.875 ; 
            RECT 88.29 53.66 88.61 53.98 ; 
            RECT 88.29 60.765 88.61 61.085 ; 
            RECT 88.29 68.57 88.61 68.89 ; 
            RECT 88.29 76.375 88.61 76.695 ; 
            RECT 88.29 89.48 88.61 89.8 ; 
            RECT 88.29 102.585 88.61 102.905 ; 
            RECT 89.41 44.28 89.86 103.745 ; 
            RECT 89.475 43.895 89.795 44.215 ; 
            RECT 91.935 9.36 92.255 12.89 ; 
            RECT 91.935 14.86 92.255 18.39 ; 
            RECT 91.935 20.36 92.255 23.89 ; 
            RECT 98.555 9.36 98.875 12.89 ; 
            RECT 98.555 14.86 98.875 18.39 ; 
            RECT 98.555 20.36 98.875 23.89 ; 
            RECT 100.01 4.625 100.46 28.625 ; 
            RECT 100.075 5.985 100.395 7.265 ; 
            RECT 100.075 10.485 100.395 11.765 ; 
            RECT 100.075 15.985 100.395 17.265 ; 
            RECT 100.075 21.485 100.395 22.765 ; 
            RECT 100.075 25.985 100.395 27.265 ; 
            RECT 101.5 30.515 101.82 30.835 ; 
            RECT 101.835 2.8 102.285 30.45 ; 
            RECT 109.76 0.575 110.21 105.595 ; 
        LAYER met2 ;
            RECT 0.16 38.955 0.54 39.335 ; 
            RECT 0.19 38.945 88.77 39.345 ; 
            RECT 2.01 45.865 2.39 46.245 ; 
            RECT 2.01 51.795 2.39 52.175 ; 
            RECT 2.01 57.4 2.39 57.78 ; 
            RECT 2.01 64.09 2.39 64.47 ; 
            RECT 2.01 71.895 2.39 72.275 ; 
            RECT 2.01 79.825 2.39 80.205 ; 
            RECT 2.01 92.93 2.39 93.31 ; 
            RECT 2.04 45.855 88.77 46.255 ; 
            RECT 2.04 51.785 88.77 52.185 ; 
            RECT 2.04 57.39 88.77 57.79 ; 
            RECT 2.04 64.08 88.77 64.48 ; 
            RECT 2.04 71.885 88.77 72.285 ; 
            RECT 2.04 79.815 88.77 80.215 ; 
            RECT 2.04 92.92 88.77 93.32 ; 
            RECT 3.5 64.08 88.77 64.48 ; 
            RECT 3.5 71.885 88.77 72.285 ; 
            RECT 9.47 65.255 88.77 65.655 ; 
            RECT 9.47 65.255 93.45 65.655 ; 
            RECT 9.47 73.06 88.77 73.46 ; 
            RECT 9.47 73.06 91.05 73.46 ; 
            RECT 21.41 66.43 88.77 66.83 ; 
            RECT 21.41 66.43 91.05 66.83 ; 
            RECT 21.41 74.235 88.77 74.635 ; 
            RECT 21.41 74.235 93.45 74.635 ; 
            RECT 22.4 51.785 88.77 52.185 ; 
            RECT 27.02 52.785 88.77 53.185 ; 
            RECT 27.02 52.785 95.85 53.185 ; 
            RECT 33.35 67.605 88.77 68.005 ; 
            RECT 33.35 67.605 92.25 68.005 ; 
            RECT 33.35 75.41 88.77 75.81 ; 
            RECT 33.35 75.41 92.25 75.81 ; 
            RECT 53.985 5.755 82.325 6.155 ; 
            RECT 53.985 7.09 82.325 7.49 ; 
            RECT 53.985 25.755 82.325 26.155 ; 
            RECT 53.985 27.09 82.325 27.49 ; 
            RECT 54.095 32.675 94.65 33.075 ; 
            RECT 54.095 32.685 54.475 33.065 ; 
            RECT 55.185 15.09 92.255 15.49 ; 
            RECT 55.185 17.755 92.255 18.155 ; 
            RECT 55.295 35.675 95.85 36.075 ; 
            RECT 55.295 35.685 55.675 36.065 ; 
            RECT 56.495 13.27 56.875 13.65 ; 
            RECT 56.495 18.77 56.875 19.15 ; 
            RECT 56.495 24.685 56.875 25.065 ; 
            RECT 56.495 33.675 106.65 34.075 ; 
            RECT 56.495 33.685 56.875 34.065 ; 
            RECT 56.495 34.675 106.65 35.075 ; 
            RECT 57.495 8.185 57.875 8.565 ; 
            RECT 57.495 14.1 57.875 14.48 ; 
            RECT 57.495 19.6 57.875 19.98 ; 
            RECT 57.495 34.685 57.875 35.065 ; 
            RECT 58.835 10.925 100.535 11.325 ; 
            RECT 58.835 16.425 100.535 16.825 ; 
            RECT 58.835 21.925 100.535 22.325 ; 
            RECT 60.2 79.815 88.77 80.215 ; 
            RECT 60.2 92.92 88.77 93.32 ; 
            RECT 60.88 38.945 88.77 39.345 ; 
            RECT 61.32 81.245 88.77 81.645 ; 
            RECT 61.32 81.245 105.45 81.645 ; 
            RECT 61.32 94.35 88.77 94.75 ; 
            RECT 61.32 94.35 105.45 94.75 ; 
            RECT 62.44 82.675 88.77 83.075 ; 
            RECT 62.44 82.675 93.45 83.075 ; 
            RECT 62.44 95.78 88.77 96.18 ; 
            RECT 62.44 95.78 91.05 96.18 ; 
            RECT 63.5 39.945 88.77 40.345 ; 
            RECT 63.5 39.945 95.85 40.345 ; 
            RECT 65.455 12.255 105.56 12.655 ; 
            RECT 65.455 20.59 105.56 20.99 ; 
            RECT 65.8 84.105 88.77 84.505 ; 
            RECT 65.8 84.105 105.45 84.505 ; 
            RECT 65.8 97.21 88.77 97.61 ; 
            RECT 65.8 97.21 105.45 97.61 ; 
            RECT 66.92 85.53 88.77 85.93 ; 
            RECT 66.92 85.53 91.05 85.93 ; 
            RECT 66.92 98.635 88.77 99.035 ; 
            RECT 66.92 98.635 93.45 99.035 ; 
            RECT 68.6 57.39 88.77 57.79 ; 
            RECT 70.28 86.96 88.77 87.36 ; 
            RECT 70.28 86.96 95.85 87.36 ; 
            RECT 70.28 100.065 88.77 100.465 ; 
            RECT 70.28 100.065 95.85 100.465 ; 
            RECT 71.4 88.39 88.77 88.79 ; 
            RECT 71.4 88.39 92.25 88.79 ; 
            RECT 71.4 101.495 88.77 101.895 ; 
            RECT 71.4 101.495 92.25 101.895 ; 
            RECT 73.22 59.39 88.77 59.79 ; 
            RECT 73.22 59.39 95.85 59.79 ; 
            RECT 75.385 6.425 100.535 6.825 ; 
            RECT 75.385 26.425 100.535 26.825 ; 
            RECT 75.81 28.665 77.38 29.035 ; 
            RECT 75.81 36.915 77.38 37.285 ; 
            RECT 75.955 28.69 77.235 29.01 ; 
            RECT 75.955 36.94 77.235 37.26 ; 
            RECT 78.695 9.59 105.56 9.99 ; 
            RECT 78.695 23.255 105.56 23.655 ; 
            RECT 82.96 45.855 88.77 46.255 ; 
            RECT 87.08 47.405 88.77 47.805 ; 
            RECT 87.08 47.405 94.65 47.805 ; 
            RECT 88.26 40.79 88.64 41.17 ; 
            RECT 88.26 48.525 88.64 48.905 ; 
            RECT 88.26 53.63 88.64 54.01 ; 
            RECT 88.26 60.735 88.64 61.115 ; 
            RECT 88.26 68.54 88.64 68.92 ; 
            RECT 88.26 76.345 88.64 76.725 ; 
            RECT 88.26 89.45 88.64 89.83 ; 
            RECT 88.26 102.555 88.64 102.935 ; 
            RECT 88.29 40.78 88.77 41.18 ; 
            RECT 88.29 40.78 99.45 41.18 ; 
            RECT 88.29 48.515 88.77 48.915 ; 
            RECT 88.29 48.515 94.65 48.915 ; 
            RECT 88.29 53.62 88.77 54.02 ; 
            RECT 88.29 53.62 98.25 54.02 ; 
            RECT 88.29 60.725 88.77 61.125 ; 
            RECT 88.29 60.725 97.05 61.125 ; 
            RECT 88.29 68.53 88.77 68.93 ; 
            RECT 88.29 68.53 95.85 68.93 ; 
            RECT 88.29 76.335 88.77 76.735 ; 
            RECT 88.29 76.335 95.85 76.735 ; 
            RECT 88.29 89.44 88.77 89.84 ; 
            RECT 88.29 89.44 94.65 89.84 ; 
            RECT 88.29 102.545 88.77 102.945 ; 
            RECT 88.29 102.545 94.65 102.945 ; 
            RECT 89.445 43.865 89.825 44.245 ; 
            RECT 89.475 43.855 101.85 44.255 ; 
            RECT 90.67 66.44 91.05 66.82 ; 
            RECT 90.67 73.07 91.05 73.45 ; 
            RECT 90.67 85.54 91.05 85.92 ; 
            RECT 90.67 95.79 91.05 96.17 ; 
            RECT 91.87 67.615 92.25 67.995 ; 
            RECT 91.87 75.42 92.25 75.8 ; 
            RECT 91.87 88.4 92.25 88.78 ; 
            RECT 91.87 101.505 92.25 101.885 ; 
            RECT 93.07 65.265 93.45 65.645 ; 
            RECT 93.07 74.245 93.45 74.625 ; 
            RECT 93.07 82.685 93.45 83.065 ; 
            RECT 93.07 98.645 93.45 99.025 ; 
            RECT 94.27 32.685 94.65 33.065 ; 
            RECT 94.27 47.415 94.65 47.795 ; 
            RECT 94.27 48.525 94.65 48.905 ; 
            RECT 94.27 89.45 94.65 89.83 ; 
            RECT 94.27 102.555 94.65 102.935 ; 
            RECT 95.47 35.685 95.85 36.065 ; 
            RECT 95.47 39.955 95.85 40.335 ; 
            RECT 95.47 52.795 95.85 53.175 ; 
            RECT 95.47 59.4 95.85 59.78 ; 
            RECT 95.47 68.54 95.85 68.92 ; 
            RECT 95.47 76.345 95.85 76.725 ; 
            RECT 95.47 86.97 95.85 87.35 ; 
            RECT 95.47 100.075 95.85 100.455 ; 
            RECT 96.67 60.735 97.05 61.115 ; 
            RECT 97.87 53.63 98.25 54.01 ; 
            RECT 99.07 40.79 99.45 41.17 ; 
            RECT 100.075 5.985 100.395 7.265 ; 
            RECT 100.075 10.485 100.395 11.765 ; 
            RECT 100.075 15.985 100.395 17.265 ; 
            RECT 100.075 21.485 100.395 22.765 ; 
            RECT 100.075 25.985 100.395 27.265 ; 
            RECT 101.47 30.485 101.85 30.865 ; 
            RECT 101.47 43.865 101.85 44.245 ; 
            RECT 102.67 34.685 103.05 35.065 ; 
            RECT 103.87 81.255 104.25 81.635 ; 
            RECT 103.87 97.22 104.25 97.6 ; 
            RECT 105.07 84.115 105.45 84.495 ; 
            RECT 105.07 94.36 105.45 94.74 ; 
            RECT 106.27 33.685 106.65 34.065 ; 
        LAYER met3 ;
            RECT 53.985 5.655 54.585 27.59 ; 
            RECT 53.985 26.99 54.585 33.175 ; 
            RECT 54.035 32.625 54.535 33.125 ; 
            RECT 55.185 14.99 55.785 18.255 ; 
            RECT 55.185 17.655 55.785 36.175 ; 
            RECT 55.235 35.625 55.735 36.125 ; 
            RECT 56.385 8.075 56.985 25.175 ; 
            RECT 56.385 24.575 56.985 34.175 ; 
            RECT 56.435 13.21 56.935 13.71 ; 
            RECT 56.435 18.71 56.935 19.21 ; 
            RECT 56.435 24.625 56.935 25.125 ; 
            RECT 56.435 33.625 56.935 34.125 ; 
            RECT 57.385 8.075 57.985 25.175 ; 
            RECT 57.385 24.575 57.985 35.175 ; 
            RECT 57.435 8.125 57.935 8.625 ; 
            RECT 57.435 14.04 57.935 14.54 ; 
            RECT 57.435 19.54 57.935 20.04 ; 
            RECT 57.435 34.625 57.935 35.125 ; 
            RECT 75.81 28.665 77.38 29.035 ; 
            RECT 75.81 36.915 77.38 37.285 ; 
            RECT 76.295 28.55 76.895 37.4 ; 
            RECT 90.56 66.33 91.16 96.28 ; 
            RECT 90.61 66.38 91.11 66.88 ; 
            RECT 90.61 73.01 91.11 73.51 ; 
            RECT 90.61 85.48 91.11 85.98 ; 
            RECT 90.61 95.73 91.11 96.23 ; 
            RECT 91.76 67.505 92.36 101.995 ; 
            RECT 91.81 67.555 92.31 68.055 ; 
            RECT 91.81 75.36 92.31 75.86 ; 
            RECT 91.81 88.34 92.31 88.84 ; 
            RECT 91.81 101.445 92.31 101.945 ; 
            RECT 92.96 65.155 93.56 99.135 ; 
            RECT 93.01 65.205 93.51 65.705 ; 
            RECT 93.01 74.185 93.51 74.685 ; 
            RECT 93.01 82.625 93.51 83.125 ; 
            RECT 93.01 98.585 93.51 99.085 ; 
            RECT 94.16 32.575 94.76 103.045 ; 
            RECT 94.21 32.625 94.71 33.125 ; 
            RECT 94.21 47.355 94.71 47.855 ; 
            RECT 94.21 48.465 94.71 48.965 ; 
            RECT 94.21 89.39 94.71 89.89 ; 
            RECT 94.21 102.495 94.71 102.995 ; 
            RECT 95.36 35.575 95.96 100.565 ; 
            RECT 95.41 35.625 95.91 36.125 ; 
            RECT 95.41 39.895 95.91 40.395 ; 
            RECT 95.41 52.735 95.91 53.235 ; 
            RECT 95.41 59.34 95.91 59.84 ; 
            RECT 95.41 68.48 95.91 68.98 ; 
            RECT 95.41 76.285 95.91 76.785 ; 
            RECT 95.41 86.91 95.91 87.41 ; 
            RECT 95.41 100.015 95.91 100.515 ; 
            RECT 96.61 60.675 97.11 61.175 ; 
            RECT 97.81 53.57 98.31 54.07 ; 
            RECT 98.96 40.68 99.56 43.18 ; 
            RECT 99.01 40.73 99.51 41.23 ; 
            RECT 100.16 41.68 100.76 43.18 ; 
            RECT 101.36 30.375 101.96 44.355 ; 
            RECT 101.41 30.425 101.91 30.925 ; 
            RECT 101.41 43.805 101.91 44.305 ; 
            RECT 102.56 34.575 103.16 43.18 ; 
            RECT 102.61 34.625 103.11 35.125 ; 
            RECT 103.76 9.49 104.36 21.09 ; 
            RECT 103.76 20.19 104.36 97.71 ; 
            RECT 103.81 81.195 104.31 81.695 ; 
            RECT 103.81 97.16 104.31 97.66 ; 
            RECT 104.96 12.155 105.56 23.755 ; 
            RECT 104.96 22.855 105.56 94.85 ; 
            RECT 105.01 84.055 105.51 84.555 ; 
            RECT 105.01 94.3 105.51 94.8 ; 
            RECT 106.16 33.575 106.76 43.18 ; 
            RECT 106.21 33.625 106.71 34.125 ; 
    END 
END nq_gm 
END LIBRARY 

