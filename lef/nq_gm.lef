# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_gm
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 91.835 BY 81.205 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 78.41 66.21 79.01 67.41 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 79.61 44.38 80.21 45.58 ; 
        END 
    END TRACK 
    PIN CMT 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 80.81 41.98 81.41 43.18 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 82.01 41.98 82.61 43.18 ; 
        END 
    END VC 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 84.41 41.98 85.01 43.18 ; 
        END 
    END INN 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 85.61 72.97 86.21 74.17 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 86.81 71.545 87.41 72.745 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 88.01 41.98 88.61 43.18 ; 
        END 
    END INP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.975 78.78 89.86 79.23 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 80.63 91.71 81.08 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 91.71 0.575 ; 
            RECT 0.125 0.575 0.575 80.63 ; 
            RECT 0.125 80.63 91.71 81.08 ; 
            RECT 0.575 36.875 91.26 37.325 ; 
            RECT 0.575 41.98 91.26 42.43 ; 
            RECT 1.975 43.83 89.86 44.28 ; 
            RECT 1.975 44.28 2.425 78.78 ; 
            RECT 1.975 78.78 89.86 79.23 ; 
            RECT 2.425 50.05 89.41 50.5 ; 
            RECT 2.425 57.855 89.41 58.305 ; 
            RECT 2.425 65.66 89.41 66.11 ; 
            RECT 3.515 51.32 9.19 51.65 ; 
            RECT 3.515 51.32 9.19 56.375 ; 
            RECT 3.515 59.125 9.19 59.455 ; 
            RECT 3.515 59.125 9.19 64.18 ; 
            RECT 9.485 51.965 9.775 56.375 ; 
            RECT 9.485 59.77 9.775 64.18 ; 
            RECT 10.07 56.69 15.16 57.02 ; 
            RECT 10.07 64.495 15.16 64.825 ; 
            RECT 15.455 51.965 15.745 56.375 ; 
            RECT 15.455 59.77 15.745 64.18 ; 
            RECT 15.575 67.52 16.445 77.945 ; 
            RECT 15.575 77.615 16.445 77.945 ; 
            RECT 16.04 56.69 21.13 57.02 ; 
            RECT 16.04 64.495 21.13 64.825 ; 
            RECT 16.175 45.64 16.465 48.69 ; 
            RECT 16.685 48.885 20.075 49.215 ; 
            RECT 16.695 67.52 16.985 77.37 ; 
            RECT 17.235 77.615 17.565 77.945 ; 
            RECT 17.815 67.52 18.105 77.37 ; 
            RECT 18.355 77.615 18.685 77.945 ; 
            RECT 18.935 67.52 19.225 77.37 ; 
            RECT 19.475 77.615 19.805 77.945 ; 
            RECT 20.055 67.52 20.345 77.37 ; 
            RECT 20.295 45.64 20.585 48.69 ; 
            RECT 20.595 77.615 20.925 77.945 ; 
            RECT 21.175 67.52 21.465 77.37 ; 
            RECT 21.425 51.965 21.715 56.375 ; 
            RECT 21.425 59.77 21.715 64.18 ; 
            RECT 21.715 67.52 22.585 77.945 ; 
            RECT 21.715 77.615 22.585 77.945 ; 
            RECT 22.01 56.69 27.1 57.02 ; 
            RECT 22.01 64.495 27.1 64.825 ; 
            RECT 22.415 45.77 26.735 48.115 ; 
            RECT 22.415 47.785 26.735 48.115 ; 
            RECT 24.415 67.52 25.285 77.945 ; 
            RECT 24.415 77.615 25.285 77.945 ; 
            RECT 25.535 67.52 25.825 77.37 ; 
            RECT 26.075 77.615 26.405 77.945 ; 
            RECT 26.655 67.52 26.945 77.37 ; 
            RECT 27.035 45.77 27.325 47.46 ; 
            RECT 27.195 77.615 27.525 77.945 ; 
            RECT 27.395 51.965 27.685 56.375 ; 
            RECT 27.395 59.77 27.685 64.18 ; 
            RECT 27.625 45.115 31.355 45.445 ; 
            RECT 27.775 67.52 28.065 77.37 ; 
            RECT 27.98 56.69 33.07 57.02 ; 
            RECT 27.98 64.495 33.07 64.825 ; 
            RECT 28.315 77.615 28.645 77.945 ; 
            RECT 28.895 67.52 29.185 77.37 ; 
            RECT 29.435 77.615 29.765 77.945 ; 
            RECT 30.015 67.52 30.305 77.37 ; 
            RECT 30.555 67.52 31.425 77.945 ; 
            RECT 30.555 77.615 31.425 77.945 ; 
            RECT 31.655 45.77 31.945 47.46 ; 
            RECT 32.245 45.115 35.975 45.445 ; 
            RECT 32.76 2.35 84.135 2.8 ; 
            RECT 32.76 2.8 33.21 30.45 ; 
            RECT 32.76 30.45 84.135 30.9 ; 
            RECT 33.255 67.52 34.125 77.945 ; 
            RECT 33.255 77.615 34.125 77.945 ; 
            RECT 33.365 51.965 33.655 56.375 ; 
            RECT 33.365 59.77 33.655 64.18 ; 
            RECT 33.95 56.69 39.04 57.02 ; 
            RECT 33.95 64.495 39.04 64.825 ; 
            RECT 34.375 67.52 34.665 77.37 ; 
            RECT 34.585 4.175 82.31 4.625 ; 
            RECT 34.585 4.625 35.035 28.625 ; 
            RECT 34.585 28.625 82.31 29.075 ; 
            RECT 34.915 77.615 35.245 77.945 ; 
            RECT 35.495 67.52 35.785 77.37 ; 
            RECT 36.035 77.615 36.365 77.945 ; 
            RECT 36.275 45.77 36.565 47.46 ; 
            RECT 36.615 67.52 36.905 77.37 ; 
            RECT 36.865 45.115 40.595 45.445 ; 
            RECT 37.155 77.615 37.485 77.945 ; 
            RECT 37.735 67.52 38.025 77.37 ; 
            RECT 38.275 77.615 38.605 77.945 ; 
            RECT 38.855 67.52 39.145 77.37 ; 
            RECT 39.335 51.965 39.625 56.375 ; 
            RECT 39.335 59.77 39.625 64.18 ; 
            RECT 39.395 67.52 40.265 77.945 ; 
            RECT 39.395 77.615 40.265 77.945 ; 
            RECT 39.92 56.69 45.01 57.02 ; 
            RECT 39.92 64.495 45.01 64.825 ; 
            RECT 40.7 8.625 47.04 8.955 ; 
            RECT 40.7 8.625 47.04 12.99 ; 
            RECT 40.7 14.76 47.04 19.125 ; 
            RECT 40.7 18.795 47.04 19.125 ; 
            RECT 40.7 20.26 47.04 24.625 ; 
            RECT 40.7 24.295 47.04 24.625 ; 
            RECT 40.895 45.77 41.185 47.46 ; 
            RECT 41.485 45.115 45.215 45.445 ; 
            RECT 42.095 67.52 42.965 77.945 ; 
            RECT 42.095 77.615 42.965 77.945 ; 
            RECT 43.215 67.52 43.505 77.37 ; 
            RECT 43.755 77.615 44.085 77.945 ; 
            RECT 44.335 67.52 44.625 77.37 ; 
            RECT 44.875 77.615 45.205 77.945 ; 
            RECT 45.305 51.965 45.595 56.375 ; 
            RECT 45.305 59.77 45.595 64.18 ; 
            RECT 45.455 67.52 45.745 77.37 ; 
            RECT 45.515 45.77 45.805 47.46 ; 
            RECT 45.89 56.69 50.98 57.02 ; 
            RECT 45.89 64.495 50.98 64.825 ; 
            RECT 45.995 77.615 46.325 77.945 ; 
            RECT 46.105 45.115 49.835 45.445 ; 
            RECT 46.575 67.52 46.865 77.37 ; 
            RECT 47.115 77.615 47.445 77.945 ; 
            RECT 47.32 9.26 47.61 12.99 ; 
            RECT 47.32 14.76 47.61 18.49 ; 
            RECT 47.32 20.26 47.61 23.99 ; 
            RECT 47.695 67.52 47.985 77.37 ; 
            RECT 47.89 8.625 53.66 8.955 ; 
            RECT 47.89 18.795 53.66 19.125 ; 
            RECT 47.89 24.295 53.66 24.625 ; 
            RECT 48.235 67.52 49.105 77.945 ; 
            RECT 48.235 77.615 49.105 77.945 ; 
            RECT 50.135 45.77 50.425 47.46 ; 
            RECT 50.725 45.115 54.455 45.445 ; 
            RECT 50.935 67.52 51.805 77.945 ; 
            RECT 50.935 77.615 51.805 77.945 ; 
            RECT 51.275 51.965 51.565 56.375 ; 
            RECT 51.275 59.77 51.565 64.18 ; 
            RECT 51.86 56.69 56.95 57.02 ; 
            RECT 51.86 64.495 56.95 64.825 ; 
            RECT 52.055 67.52 52.345 77.37 ; 
            RECT 52.595 77.615 52.925 77.945 ; 
            RECT 53.175 67.52 53.465 77.37 ; 
            RECT 53.715 77.615 54.045 77.945 ; 
            RECT 53.94 9.26 54.23 12.99 ; 
            RECT 53.94 14.76 54.23 18.49 ; 
            RECT 53.94 20.26 54.23 23.99 ; 
            RECT 54.295 67.52 54.585 77.37 ; 
            RECT 54.51 13.295 60.28 13.625 ; 
            RECT 54.51 14.125 60.28 14.455 ; 
            RECT 54.51 19.625 60.28 19.955 ; 
            RECT 54.755 45.77 55.045 47.46 ; 
            RECT 54.835 77.615 55.165 77.945 ; 
            RECT 55.345 45.115 59.075 45.445 ; 
            RECT 55.415 67.52 55.705 77.37 ; 
            RECT 55.955 77.615 56.285 77.945 ; 
            RECT 56.535 67.52 56.825 77.37 ; 
            RECT 57.075 67.52 57.945 77.945 ; 
            RECT 57.075 77.615 57.945 77.945 ; 
            RECT 57.245 51.965 57.535 56.375 ; 
            RECT 57.245 59.77 57.535 64.18 ; 
            RECT 57.25 5.78 57.54 7.47 ; 
            RECT 57.25 25.78 57.54 27.47 ; 
            RECT 57.82 7.795 63.59 8.125 ; 
            RECT 57.82 25.125 63.59 25.455 ; 
            RECT 57.83 56.69 62.92 57.02 ; 
            RECT 57.83 64.495 62.92 64.825 ; 
            RECT 59.375 45.77 59.665 47.46 ; 
            RECT 59.775 67.52 60.645 77.945 ; 
            RECT 59.775 77.615 60.645 77.945 ; 
            RECT 59.965 45.115 63.695 45.445 ; 
            RECT 60.56 9.26 60.85 12.99 ; 
            RECT 60.56 14.76 60.85 18.49 ; 
            RECT 60.56 20.26 60.85 23.99 ; 
            RECT 60.895 38.145 63.195 38.475 ; 
            RECT 60.895 38.145 63.195 40.49 ; 
            RECT 60.895 67.52 61.185 77.37 ; 
            RECT 61.13 13.295 66.9 13.625 ; 
            RECT 61.13 14.125 66.9 14.455 ; 
            RECT 61.13 19.625 66.9 19.955 ; 
            RECT 61.435 77.615 61.765 77.945 ; 
            RECT 62.015 67.52 62.305 77.37 ; 
            RECT 62.555 77.615 62.885 77.945 ; 
            RECT 63.135 67.52 63.425 77.37 ; 
            RECT 63.215 51.965 63.505 56.375 ; 
            RECT 63.215 59.77 63.505 64.18 ; 
            RECT 63.515 38.8 63.805 40.49 ; 
            RECT 63.675 77.615 64.005 77.945 ; 
            RECT 63.8 56.69 68.89 57.02 ; 
            RECT 63.8 64.495 68.89 64.825 ; 
            RECT 63.87 5.78 64.16 7.47 ; 
            RECT 63.87 25.78 64.16 27.47 ; 
            RECT 63.995 45.77 64.285 47.46 ; 
            RECT 64.125 40.815 65.815 41.145 ; 
            RECT 64.255 67.52 64.545 77.37 ; 
            RECT 64.585 45.115 68.315 45.445 ; 
            RECT 64.795 77.615 65.125 77.945 ; 
            RECT 65.375 67.52 65.665 77.37 ; 
            RECT 65.915 67.52 66.785 77.945 ; 
            RECT 65.915 77.615 66.785 77.945 ; 
            RECT 66.135 38.8 66.425 40.49 ; 
            RECT 66.745 40.815 68.435 41.145 ; 
            RECT 67.18 9.26 67.47 12.99 ; 
            RECT 67.18 14.76 67.47 18.49 ; 
            RECT 67.18 20.26 67.47 23.99 ; 
            RECT 67.75 8.625 73.52 8.955 ; 
            RECT 67.75 18.795 73.52 19.125 ; 
            RECT 67.75 24.295 73.52 24.625 ; 
            RECT 68.615 45.77 68.905 47.46 ; 
            RECT 68.615 67.58 72.935 71.945 ; 
            RECT 68.615 71.615 72.935 71.945 ; 
            RECT 68.755 38.8 69.045 40.49 ; 
            RECT 69.185 51.965 69.475 56.375 ; 
            RECT 69.185 59.77 69.475 64.18 ; 
            RECT 69.205 45.115 72.935 45.445 ; 
            RECT 69.365 40.815 71.055 41.145 ; 
            RECT 69.77 56.69 74.86 57.02 ; 
            RECT 69.77 64.495 74.86 64.825 ; 
            RECT 71.375 38.8 71.665 40.49 ; 
            RECT 71.985 40.815 73.675 41.145 ; 
            RECT 73.235 45.77 73.525 47.46 ; 
            RECT 73.235 67.58 73.525 71.31 ; 
            RECT 73.8 9.26 74.09 12.99 ; 
            RECT 73.8 14.76 74.09 18.49 ; 
            RECT 73.8 20.26 74.09 23.99 ; 
            RECT 73.825 45.115 77.555 45.445 ; 
            RECT 73.825 66.945 77.555 67.275 ; 
            RECT 73.995 38.8 74.285 40.49 ; 
            RECT 74.37 8.625 80.71 8.955 ; 
            RECT 74.37 8.625 80.71 12.99 ; 
            RECT 74.37 14.125 80.71 14.455 ; 
            RECT 74.37 14.125 80.71 18.49 ; 
            RECT 74.37 20.26 80.71 24.625 ; 
            RECT 74.37 24.295 80.71 24.625 ; 
            RECT 74.605 40.815 76.295 41.145 ; 
            RECT 75.155 51.965 75.445 56.375 ; 
            RECT 75.155 59.77 75.445 64.18 ; 
            RECT 75.74 56.69 80.83 57.02 ; 
            RECT 75.74 64.495 80.83 64.825 ; 
            RECT 76.615 38.8 76.905 40.49 ; 
            RECT 77.225 40.815 78.915 41.145 ; 
            RECT 77.855 45.77 78.145 47.46 ; 
            RECT 77.855 67.58 78.145 71.31 ; 
            RECT 78.445 45.115 82.175 45.445 ; 
            RECT 78.445 66.945 82.175 67.275 ; 
            RECT 79.235 38.8 79.525 40.49 ; 
            RECT 79.845 40.815 81.535 41.145 ; 
            RECT 81.125 51.965 81.415 56.375 ; 
            RECT 81.125 59.77 81.415 64.18 ; 
            RECT 81.71 51.32 87.385 51.65 ; 
            RECT 81.71 51.32 87.385 56.375 ; 
            RECT 81.71 59.125 87.385 59.455 ; 
            RECT 81.71 59.125 87.385 64.18 ; 
            RECT 81.855 38.8 82.145 40.49 ; 
            RECT 81.86 4.625 82.31 28.625 ; 
            RECT 82.465 40.815 84.155 41.145 ; 
            RECT 82.475 45.77 82.765 47.46 ; 
            RECT 82.475 67.58 82.765 71.31 ; 
            RECT 83.065 45.77 87.385 48.115 ; 
            RECT 83.065 47.785 87.385 48.115 ; 
            RECT 83.065 67.58 87.385 71.945 ; 
            RECT 83.065 71.615 87.385 71.945 ; 
            RECT 83.685 2.8 84.135 30.45 ; 
            RECT 84.475 38.8 84.765 40.49 ; 
            RECT 85.085 38.145 87.385 38.475 ; 
            RECT 85.085 38.145 87.385 40.49 ; 
            RECT 89.41 44.28 89.86 78.78 ; 
            RECT 91.26 0.575 91.71 80.63 ; 
        LAYER met1 ;
            RECT 0.125 0.125 91.71 0.575 ; 
            RECT 0.125 0.575 0.575 80.63 ; 
            RECT 0.575 36.875 91.26 37.325 ; 
            RECT 0.575 41.98 91.26 42.43 ; 
            RECT 1.975 43.83 89.86 44.28 ; 
            RECT 1.975 44.28 2.425 78.78 ; 
            RECT 2.425 50.05 89.41 50.5 ; 
            RECT 2.425 57.855 89.41 58.305 ; 
            RECT 2.425 65.66 89.41 66.11 ; 
            RECT 3.5 52.045 3.82 56.295 ; 
            RECT 3.5 59.85 3.82 64.1 ; 
            RECT 9.47 52.045 9.79 56.295 ; 
            RECT 9.47 59.85 9.79 64.1 ; 
            RECT 10.13 56.71 88.45 57 ; 
            RECT 10.13 64.515 88.45 64.805 ; 
            RECT 15.44 52.045 15.76 56.295 ; 
            RECT 15.44 59.85 15.76 64.1 ; 
            RECT 15.56 67.62 15.88 77.27 ; 
            RECT 16.16 45.58 16.48 48.75 ; 
            RECT 16.68 67.62 17 77.27 ; 
            RECT 16.795 48.905 88.45 49.195 ; 
            RECT 17.255 77.635 88.45 77.925 ; 
            RECT 17.8 67.62 18.12 77.27 ; 
            RECT 18.92 67.62 19.24 77.27 ; 
            RECT 20.04 67.62 20.36 77.27 ; 
            RECT 20.28 45.58 20.6 48.75 ; 
            RECT 21.16 67.62 21.48 77.27 ; 
            RECT 21.41 52.045 21.73 56.295 ; 
            RECT 21.41 59.85 21.73 64.1 ; 
            RECT 22.28 67.62 22.6 77.27 ; 
            RECT 22.4 45.75 22.72 47.48 ; 
            RECT 24.4 67.62 24.72 77.27 ; 
            RECT 25.52 67.62 25.84 77.27 ; 
            RECT 26.64 67.62 26.96 77.27 ; 
            RECT 27.02 45.75 27.34 47.48 ; 
            RECT 27.38 52.045 27.7 56.295 ; 
            RECT 27.38 59.85 27.7 64.1 ; 
            RECT 27.725 45.135 88.45 45.425 ; 
            RECT 27.76 67.62 28.08 77.27 ; 
            RECT 28.88 67.62 29.2 77.27 ; 
            RECT 30 67.62 30.32 77.27 ; 
            RECT 31.12 67.62 31.44 77.27 ; 
            RECT 31.64 45.75 31.96 47.48 ; 
            RECT 32.76 2.35 84.135 2.8 ; 
            RECT 32.76 2.8 33.21 30.45 ; 
            RECT 32.76 30.45 84.135 30.9 ; 
            RECT 33.24 67.62 33.56 77.27 ; 
            RECT 33.35 52.045 33.67 56.295 ; 
            RECT 33.35 59.85 33.67 64.1 ; 
            RECT 34.36 67.62 34.68 77.27 ; 
            RECT 34.585 4.175 82.31 4.625 ; 
            RECT 34.585 4.625 35.035 28.625 ; 
            RECT 34.585 13.805 73.48 13.945 ; 
            RECT 34.585 19.305 73.48 19.445 ; 
            RECT 34.585 28.625 82.31 29.075 ; 
            RECT 35.48 67.62 35.8 77.27 ; 
            RECT 36.26 45.75 36.58 47.48 ; 
            RECT 36.6 67.62 36.92 77.27 ; 
            RECT 37.72 67.62 38.04 77.27 ; 
            RECT 38.375 7.815 73.48 8.935 ; 
            RECT 38.375 13.3 38.695 13.62 ; 
            RECT 38.375 13.315 73.48 13.605 ; 
            RECT 38.375 14.145 73.48 14.435 ; 
            RECT 38.375 18.8 38.695 19.12 ; 
            RECT 38.375 18.815 73.48 19.105 ; 
            RECT 38.375 19.645 73.48 19.935 ; 
            RECT 38.375 24.315 73.48 25.435 ; 
            RECT 38.375 24.715 38.695 25.035 ; 
            RECT 38.84 67.62 39.16 77.27 ; 
            RECT 39.32 52.045 39.64 56.295 ; 
            RECT 39.32 59.85 39.64 64.1 ; 
            RECT 39.375 8.215 39.695 8.535 ; 
            RECT 39.375 14.13 39.695 14.45 ; 
            RECT 39.375 19.63 39.695 19.95 ; 
            RECT 39.96 67.62 40.28 77.27 ; 
            RECT 40.685 9.36 41.005 12.89 ; 
            RECT 40.685 14.86 41.005 18.39 ; 
            RECT 40.685 20.36 41.005 23.89 ; 
            RECT 40.88 45.75 41.2 47.48 ; 
            RECT 42.08 67.62 42.4 77.27 ; 
            RECT 43.2 67.62 43.52 77.27 ; 
            RECT 44.32 67.62 44.64 77.27 ; 
            RECT 45.29 52.045 45.61 56.295 ; 
            RECT 45.29 59.85 45.61 64.1 ; 
            RECT 45.44 67.62 45.76 77.27 ; 
            RECT 45.5 45.75 45.82 47.48 ; 
            RECT 46.56 67.62 46.88 77.27 ; 
            RECT 47.305 9.36 47.625 12.89 ; 
            RECT 47.305 14.86 47.625 18.39 ; 
            RECT 47.305 20.36 47.625 23.89 ; 
            RECT 47.68 67.62 48 77.27 ; 
            RECT 48.8 67.62 49.12 77.27 ; 
            RECT 50.12 45.75 50.44 47.48 ; 
            RECT 50.92 67.62 51.24 77.27 ; 
            RECT 51.26 52.045 51.58 56.295 ; 
            RECT 51.26 59.85 51.58 64.1 ; 
            RECT 52.04 67.62 52.36 77.27 ; 
            RECT 53.16 67.62 53.48 77.27 ; 
            RECT 53.925 9.36 54.245 12.89 ; 
            RECT 53.925 14.86 54.245 18.39 ; 
            RECT 53.925 20.36 54.245 23.89 ; 
            RECT 54.28 67.62 54.6 77.27 ; 
            RECT 54.74 45.75 55.06 47.48 ; 
            RECT 55.4 67.62 55.72 77.27 ; 
            RECT 56.52 67.62 56.84 77.27 ; 
            RECT 57.23 52.045 57.55 56.295 ; 
            RECT 57.23 59.85 57.55 64.1 ; 
            RECT 57.235 5.76 57.555 7.49 ; 
            RECT 57.235 25.76 57.555 27.49 ; 
            RECT 57.64 67.62 57.96 77.27 ; 
            RECT 57.805 28.69 59.085 29.01 ; 
            RECT 57.805 36.94 59.085 37.26 ; 
            RECT 59.36 45.75 59.68 47.48 ; 
            RECT 59.76 67.62 60.08 77.27 ; 
            RECT 60.545 9.36 60.865 12.89 ; 
            RECT 60.545 14.86 60.865 18.39 ; 
            RECT 60.545 20.36 60.865 23.89 ; 
            RECT 60.88 38.78 61.2 40.51 ; 
            RECT 60.88 67.62 61.2 77.27 ; 
            RECT 62 67.62 62.32 77.27 ; 
            RECT 63.12 67.62 63.44 77.27 ; 
            RECT 63.2 52.045 63.52 56.295 ; 
            RECT 63.2 59.85 63.52 64.1 ; 
            RECT 63.5 38.78 63.82 40.51 ; 
            RECT 63.855 5.76 64.175 7.49 ; 
            RECT 63.855 25.76 64.175 27.49 ; 
            RECT 63.98 45.75 64.3 47.48 ; 
            RECT 64.105 40.835 88.45 41.125 ; 
            RECT 64.24 67.62 64.56 77.27 ; 
            RECT 65.36 67.62 65.68 77.27 ; 
            RECT 66.12 38.78 66.44 40.51 ; 
            RECT 66.48 67.62 66.8 77.27 ; 
            RECT 67.165 9.36 67.485 12.89 ; 
            RECT 67.165 14.86 67.485 18.39 ; 
            RECT 67.165 20.36 67.485 23.89 ; 
            RECT 68.6 45.75 68.92 47.48 ; 
            RECT 68.6 67.68 68.92 71.21 ; 
            RECT 68.74 38.78 69.06 40.51 ; 
            RECT 69.17 52.045 69.49 56.295 ; 
            RECT 69.17 59.85 69.49 64.1 ; 
            RECT 71.36 38.78 71.68 40.51 ; 
            RECT 73.22 45.75 73.54 47.48 ; 
            RECT 73.22 67.68 73.54 71.21 ; 
            RECT 73.785 9.36 74.105 12.89 ; 
            RECT 73.785 14.86 74.105 18.39 ; 
            RECT 73.785 20.36 74.105 23.89 ; 
            RECT 73.925 66.965 88.45 67.255 ; 
            RECT 73.98 38.78 74.3 40.51 ; 
            RECT 75.14 52.045 75.46 56.295 ; 
            RECT 75.14 59.85 75.46 64.1 ; 
            RECT 76.6 38.78 76.92 40.51 ; 
            RECT 77.84 45.75 78.16 47.48 ; 
            RECT 77.84 67.68 78.16 71.21 ; 
            RECT 79.22 38.78 79.54 40.51 ; 
            RECT 80.405 9.36 80.725 12.89 ; 
            RECT 80.405 14.86 80.725 18.39 ; 
            RECT 80.405 20.36 80.725 23.89 ; 
            RECT 81.11 52.045 81.43 56.295 ; 
            RECT 81.11 59.85 81.43 64.1 ; 
            RECT 81.84 38.78 82.16 40.51 ; 
            RECT 81.86 4.625 82.31 28.625 ; 
            RECT 81.925 5.985 82.245 7.265 ; 
            RECT 81.925 10.485 82.245 11.765 ; 
            RECT 81.925 15.985 82.245 17.265 ; 
            RECT 81.925 21.485 82.245 22.765 ; 
            RECT 81.925 25.985 82.245 27.265 ; 
            RECT 82.46 45.75 82.78 47.48 ; 
            RECT 82.46 67.68 82.78 71.21 ; 
            RECT 83.35 30.515 83.67 30.835 ; 
            RECT 83.35 43.895 83.67 44.215 ; 
            RECT 83.685 2.8 84.135 30.45 ; 
            RECT 84.46 38.78 84.78 40.51 ; 
            RECT 87.08 38.78 87.4 40.51 ; 
            RECT 87.08 45.75 87.4 47.48 ; 
            RECT 87.08 52.045 87.4 56.295 ; 
            RECT 87.08 59.85 87.4 64.1 ; 
            RECT 87.08 67.68 87.4 71.21 ; 
            RECT 88.29 40.82 88.61 41.14 ; 
            RECT 88.29 45.12 88.61 45.44 ; 
            RECT 88.29 48.89 88.61 49.21 ; 
            RECT 88.29 56.695 88.61 57.015 ; 
            RECT 88.29 64.5 88.61 64.82 ; 
            RECT 88.29 66.95 88.61 67.27 ; 
            RECT 88.29 77.62 88.61 77.94 ; 
            RECT 89.41 44.28 89.86 78.78 ; 
            RECT 91.26 0.575 91.71 80.63 ; 
        LAYER met2 ;
            RECT 0.125 39.505 0.575 40.785 ; 
            RECT 0.35 39.65 91.485 40.64 ; 
            RECT 1.975 45.49 2.425 46.77 ; 
            RECT 1.975 51.765 2.425 53.045 ; 
            RECT 1.975 59.57 2.425 60.85 ; 
            RECT 1.975 67.515 2.425 68.795 ; 
            RECT 2.2 45.63 89.635 46.63 ; 
            RECT 2.2 51.905 89.635 52.905 ; 
            RECT 2.2 59.71 89.635 60.71 ; 
            RECT 2.2 67.655 89.635 68.655 ; 
            RECT 3.5 52.205 88.77 52.605 ; 
            RECT 3.5 53.38 88.77 53.78 ; 
            RECT 3.5 54.555 88.77 54.955 ; 
            RECT 3.5 60.01 88.77 60.41 ; 
            RECT 3.5 61.185 88.77 61.585 ; 
            RECT 3.5 62.36 88.77 62.76 ; 
            RECT 15.56 67.955 88.77 68.355 ; 
            RECT 15.56 69.385 88.77 69.785 ; 
            RECT 15.56 70.815 88.77 71.215 ; 
            RECT 15.56 72.245 88.77 72.645 ; 
            RECT 15.56 73.67 88.77 74.07 ; 
            RECT 15.56 75.1 88.77 75.5 ; 
            RECT 16.16 45.93 88.77 46.33 ; 
            RECT 16.16 46.965 88.77 47.365 ; 
            RECT 20.28 47.995 88.77 48.395 ; 
            RECT 33.35 55.73 88.77 56.13 ; 
            RECT 33.35 63.535 88.77 63.935 ; 
            RECT 35.48 76.53 88.77 76.93 ; 
            RECT 35.835 5.755 64.175 6.155 ; 
            RECT 35.835 7.09 64.175 7.49 ; 
            RECT 35.835 25.755 64.175 26.155 ; 
            RECT 35.835 27.09 64.175 27.49 ; 
            RECT 35.945 32.675 76.5 33.075 ; 
            RECT 35.945 32.685 36.325 33.065 ; 
            RECT 37.035 15.09 74.105 15.49 ; 
            RECT 37.035 17.755 74.105 18.155 ; 
            RECT 37.145 35.675 77.7 36.075 ; 
            RECT 37.145 35.685 37.525 36.065 ; 
            RECT 38.345 13.27 38.725 13.65 ; 
            RECT 38.345 18.77 38.725 19.15 ; 
            RECT 38.345 24.685 38.725 25.065 ; 
            RECT 38.345 33.675 88.5 34.075 ; 
            RECT 38.345 33.685 38.725 34.065 ; 
            RECT 38.345 34.675 88.5 35.075 ; 
            RECT 39.345 8.185 39.725 8.565 ; 
            RECT 39.345 14.1 39.725 14.48 ; 
            RECT 39.345 19.6 39.725 19.98 ; 
            RECT 39.345 34.685 39.725 35.065 ; 
            RECT 40.685 10.925 82.385 11.325 ; 
            RECT 40.685 16.425 82.385 16.825 ; 
            RECT 40.685 21.925 82.385 22.325 ; 
            RECT 47.305 12.255 87.41 12.655 ; 
            RECT 47.305 20.59 87.41 20.99 ; 
            RECT 57.235 6.425 82.385 6.825 ; 
            RECT 57.235 26.425 82.385 26.825 ; 
            RECT 57.66 28.665 59.23 29.035 ; 
            RECT 57.66 36.915 59.23 37.285 ; 
            RECT 57.805 28.69 59.085 29.01 ; 
            RECT 57.805 36.94 59.085 37.26 ; 
            RECT 60.545 9.59 87.41 9.99 ; 
            RECT 60.545 23.255 87.41 23.655 ; 
            RECT 60.88 38.945 88.77 39.345 ; 
            RECT 60.88 39.945 88.77 40.345 ; 
            RECT 72.52 53.39 72.9 53.77 ; 
            RECT 72.52 61.195 72.9 61.575 ; 
            RECT 72.52 70.825 72.9 71.205 ; 
            RECT 73.72 55.74 74.1 56.12 ; 
            RECT 73.72 63.545 74.1 63.925 ; 
            RECT 73.72 76.54 74.1 76.92 ; 
            RECT 74.92 54.565 75.3 54.945 ; 
            RECT 74.92 62.37 75.3 62.75 ; 
            RECT 74.92 75.11 75.3 75.49 ; 
            RECT 76.12 32.685 76.5 33.065 ; 
            RECT 76.12 48.005 76.5 48.385 ; 
            RECT 76.12 48.85 88.77 49.25 ; 
            RECT 76.12 48.86 76.5 49.24 ; 
            RECT 76.12 77.58 88.77 77.98 ; 
            RECT 76.12 77.59 76.5 77.97 ; 
            RECT 77.32 35.685 77.7 36.065 ; 
            RECT 77.32 38.955 77.7 39.335 ; 
            RECT 77.32 46.975 77.7 47.355 ; 
            RECT 77.32 56.655 88.77 57.055 ; 
            RECT 77.32 56.665 77.7 57.045 ; 
            RECT 77.32 64.46 88.77 64.86 ; 
            RECT 77.32 64.47 77.7 64.85 ; 
            RECT 77.32 69.395 77.7 69.775 ; 
            RECT 78.52 66.91 88.77 67.31 ; 
            RECT 78.52 66.92 78.9 67.3 ; 
            RECT 79.72 45.08 88.77 45.48 ; 
            RECT 79.72 45.09 80.1 45.47 ; 
            RECT 80.92 40.78 88.77 41.18 ; 
            RECT 80.92 40.79 81.3 41.17 ; 
            RECT 81.925 5.985 82.245 7.265 ; 
            RECT 81.925 10.485 82.245 11.765 ; 
            RECT 81.925 15.985 82.245 17.265 ; 
            RECT 81.925 21.485 82.245 22.765 ; 
            RECT 81.925 25.985 82.245 27.265 ; 
            RECT 83.32 30.485 83.7 30.865 ; 
            RECT 83.32 43.865 83.7 44.245 ; 
            RECT 84.52 34.685 84.9 35.065 ; 
            RECT 85.71 23.795 86.11 26.195 ; 
            RECT 85.71 23.795 87.31 24.195 ; 
            RECT 85.72 25.805 86.1 26.185 ; 
            RECT 85.72 73.68 86.1 74.06 ; 
            RECT 86.92 23.805 87.3 24.185 ; 
            RECT 86.92 72.255 87.3 72.635 ; 
            RECT 88.12 33.685 88.5 34.065 ; 
            RECT 88.26 40.79 88.64 41.17 ; 
            RECT 88.26 45.09 88.64 45.47 ; 
            RECT 88.26 48.86 88.64 49.24 ; 
            RECT 88.26 56.665 88.64 57.045 ; 
            RECT 88.26 64.47 88.64 64.85 ; 
            RECT 88.26 66.92 88.64 67.3 ; 
            RECT 88.26 77.59 88.64 77.97 ; 
            RECT 88.29 40.78 88.77 41.18 ; 
            RECT 88.29 45.08 88.77 45.48 ; 
            RECT 88.29 48.85 88.77 49.25 ; 
            RECT 88.29 56.655 88.77 57.055 ; 
            RECT 88.29 64.46 88.77 64.86 ; 
            RECT 88.29 66.91 88.77 67.31 ; 
            RECT 88.29 77.58 88.77 77.98 ; 
            RECT 89.41 45.49 89.86 46.77 ; 
            RECT 89.41 51.765 89.86 53.045 ; 
            RECT 89.41 59.57 89.86 60.85 ; 
            RECT 89.41 67.515 89.86 68.795 ; 
            RECT 91.26 39.505 91.71 40.785 ; 
        LAYER met3 ;
            RECT 35.835 5.655 36.435 27.59 ; 
            RECT 35.835 26.99 36.435 33.175 ; 
            RECT 35.885 32.625 36.385 33.125 ; 
            RECT 37.035 14.99 37.635 18.255 ; 
            RECT 37.035 17.655 37.635 36.175 ; 
            RECT 37.085 35.625 37.585 36.125 ; 
            RECT 38.235 8.075 38.835 25.175 ; 
            RECT 38.235 24.575 38.835 34.175 ; 
            RECT 38.285 13.21 38.785 13.71 ; 
            RECT 38.285 18.71 38.785 19.21 ; 
            RECT 38.285 24.625 38.785 25.125 ; 
            RECT 38.285 33.625 38.785 34.125 ; 
            RECT 39.235 8.075 39.835 25.175 ; 
            RECT 39.235 24.575 39.835 35.175 ; 
            RECT 39.285 8.125 39.785 8.625 ; 
            RECT 39.285 14.04 39.785 14.54 ; 
            RECT 39.285 19.54 39.785 20.04 ; 
            RECT 39.285 34.625 39.785 35.125 ; 
            RECT 57.66 28.665 59.23 29.035 ; 
            RECT 57.66 36.915 59.23 37.285 ; 
            RECT 58.145 28.55 58.745 37.4 ; 
            RECT 72.41 53.28 73.01 71.315 ; 
            RECT 72.46 53.33 72.96 53.83 ; 
            RECT 72.46 61.135 72.96 61.635 ; 
            RECT 72.46 70.765 72.96 71.265 ; 
            RECT 73.61 55.63 74.21 77.03 ; 
            RECT 73.66 55.68 74.16 56.18 ; 
            RECT 73.66 63.485 74.16 63.985 ; 
            RECT 73.66 76.48 74.16 76.98 ; 
            RECT 74.81 54.455 75.41 75.6 ; 
            RECT 74.86 54.505 75.36 55.005 ; 
            RECT 74.86 62.31 75.36 62.81 ; 
            RECT 74.86 75.05 75.36 75.55 ; 
            RECT 76.01 32.575 76.61 78.08 ; 
            RECT 76.06 32.625 76.56 33.125 ; 
            RECT 76.06 47.945 76.56 48.445 ; 
            RECT 76.06 48.8 76.56 49.3 ; 
            RECT 76.06 77.53 76.56 78.03 ; 
            RECT 77.21 35.575 77.81 69.885 ; 
            RECT 77.26 35.625 77.76 36.125 ; 
            RECT 77.26 38.895 77.76 39.395 ; 
            RECT 77.26 46.915 77.76 47.415 ; 
            RECT 77.26 56.605 77.76 57.105 ; 
            RECT 77.26 64.41 77.76 64.91 ; 
            RECT 77.26 69.335 77.76 69.835 ; 
            RECT 78.46 66.86 78.96 67.36 ; 
            RECT 79.66 45.03 80.16 45.53 ; 
            RECT 80.81 40.68 81.41 43.18 ; 
            RECT 80.86 40.73 81.36 41.23 ; 
            RECT 82.01 41.68 82.61 43.18 ; 
            RECT 83.21 30.375 83.81 44.355 ; 
            RECT 83.26 30.425 83.76 30.925 ; 
            RECT 83.26 43.805 83.76 44.305 ; 
            RECT 84.41 34.575 85.01 43.18 ; 
            RECT 84.46 34.625 84.96 35.125 ; 
            RECT 85.61 12.155 86.21 25.295 ; 
            RECT 85.61 24.695 87.41 25.295 ; 
            RECT 85.61 25.695 86.21 26.895 ; 
            RECT 85.61 25.995 86.21 74.17 ; 
            RECT 85.66 25.745 86.16 26.245 ; 
            RECT 85.66 73.62 86.16 74.12 ; 
            RECT 86.81 9.49 87.41 24.295 ; 
            RECT 86.81 24.695 87.41 26.895 ; 
            RECT 86.81 25.995 87.41 72.745 ; 
            RECT 86.86 23.745 87.36 24.245 ; 
            RECT 86.86 72.195 87.36 72.695 ; 
            RECT 88.01 33.575 88.61 43.18 ; 
            RECT 88.06 33.625 88.56 34.125 ; 
    END 
END nq_gm 
END LIBRARY 

