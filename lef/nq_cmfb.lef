# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_cmfb
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 72.435 BY 77.61 ;
    PIN CMT 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 62.26 69.615 62.86 70.815 ; 
        END 
    END CMT 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 63.46 36.155 64.06 37.355 ; 
        END 
    END IBIAS 
    PIN TRACK 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 64.66 50.165 65.26 51.365 ; 
        END 
    END TRACK 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 65.86 18.89 66.46 20.09 ; 
        END 
    END VC 
    PIN OUTN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 67.06 70.72 67.66 71.92 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 68.26 71.42 68.86 72.62 ; 
        END 
    END OUTP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.975 75.185 56.76 75.635 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 77.035 72.31 77.485 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 72.31 0.575 ; 
            RECT 0.125 0.575 0.575 77.035 ; 
            RECT 0.125 77.035 72.31 77.485 ; 
            RECT 0.575 4.505 71.86 4.955 ; 
            RECT 0.575 8.885 71.86 9.335 ; 
            RECT 0.575 13.77 71.86 14.22 ; 
            RECT 0.575 18.89 71.86 19.34 ; 
            RECT 1.975 20.74 56.76 21.19 ; 
            RECT 1.975 21.19 2.425 75.185 ; 
            RECT 1.975 75.185 56.76 75.635 ; 
            RECT 2.425 25.845 56.31 26.295 ; 
            RECT 2.425 30.95 56.31 31.4 ; 
            RECT 2.425 38.055 56.31 38.505 ; 
            RECT 2.425 45.06 56.31 45.51 ; 
            RECT 2.425 52.065 56.31 52.515 ; 
            RECT 3.515 0.35 3.805 2.54 ; 
            RECT 3.515 2.035 15.915 3.67 ; 
            RECT 3.515 3.34 15.915 3.67 ; 
            RECT 3.515 4.73 3.805 6.92 ; 
            RECT 3.515 6.415 15.915 8.05 ; 
            RECT 3.515 7.72 15.915 8.05 ; 
            RECT 3.515 38.28 3.805 41.775 ; 
            RECT 3.515 39.325 15.915 39.655 ; 
            RECT 3.515 39.325 15.915 43.64 ; 
            RECT 3.515 45.285 3.805 48.78 ; 
            RECT 3.515 46.33 15.915 46.66 ; 
            RECT 3.515 46.33 15.915 50.645 ; 
            RECT 16.135 2.035 16.425 3.045 ; 
            RECT 16.135 6.415 16.425 7.425 ; 
            RECT 16.135 39.91 16.425 43.64 ; 
            RECT 16.135 46.915 16.425 50.645 ; 
            RECT 16.645 3.34 28.535 3.67 ; 
            RECT 16.645 7.72 28.535 8.05 ; 
            RECT 16.645 43.895 28.535 44.225 ; 
            RECT 16.645 50.9 28.535 51.23 ; 
            RECT 17.035 26.07 17.325 28.615 ; 
            RECT 17.035 27.115 21.355 27.445 ; 
            RECT 17.035 27.115 21.355 29.46 ; 
            RECT 21.655 27.77 21.945 29.46 ; 
            RECT 22.245 29.785 25.975 30.115 ; 
            RECT 26.275 20.965 26.565 23.51 ; 
            RECT 26.275 22.01 30.595 22.34 ; 
            RECT 26.275 22.01 30.595 24.355 ; 
            RECT 26.275 26.07 26.565 28.615 ; 
            RECT 26.275 27.77 26.565 29.46 ; 
            RECT 26.865 29.785 30.595 30.115 ; 
            RECT 28.755 0.35 29.045 2.54 ; 
            RECT 28.755 2.035 29.045 3.045 ; 
            RECT 28.755 4.73 29.045 6.92 ; 
            RECT 28.755 6.415 29.045 7.425 ; 
            RECT 28.755 38.28 29.045 41.775 ; 
            RECT 28.755 39.91 29.045 43.64 ; 
            RECT 28.755 45.285 29.045 48.78 ; 
            RECT 28.755 46.915 29.045 50.645 ; 
            RECT 28.775 31.175 29.065 34.72 ; 
            RECT 28.775 32.22 33.095 32.55 ; 
            RECT 28.775 32.22 33.095 36.585 ; 
            RECT 29.265 1.41 41.155 1.74 ; 
            RECT 29.265 5.79 41.155 6.12 ; 
            RECT 29.265 43.895 41.155 44.225 ; 
            RECT 29.265 50.9 41.155 51.23 ; 
            RECT 30.895 22.665 31.185 24.355 ; 
            RECT 30.895 27.77 31.185 29.46 ; 
            RECT 30.915 13.995 31.205 16.555 ; 
            RECT 30.915 15.71 33.215 18.055 ; 
            RECT 30.915 17.725 33.215 18.055 ; 
            RECT 31.485 24.68 35.215 25.01 ; 
            RECT 31.485 29.785 35.215 30.115 ; 
            RECT 33.395 32.855 33.685 36.585 ; 
            RECT 33.535 15.71 33.825 17.4 ; 
            RECT 33.985 36.89 37.715 37.22 ; 
            RECT 34.145 17.725 35.835 18.055 ; 
            RECT 35.515 20.965 35.805 23.51 ; 
            RECT 35.515 22.665 35.805 24.355 ; 
            RECT 35.515 26.07 35.805 28.615 ; 
            RECT 35.515 27.77 35.805 29.46 ; 
            RECT 36.105 24.68 39.835 25.01 ; 
            RECT 36.105 29.785 39.835 30.115 ; 
            RECT 36.155 13.995 36.445 16.555 ; 
            RECT 36.155 15.71 36.445 17.4 ; 
            RECT 36.765 15.055 38.455 15.385 ; 
            RECT 38.015 31.175 38.305 34.72 ; 
            RECT 38.015 32.855 38.305 36.585 ; 
            RECT 38.605 36.89 42.335 37.22 ; 
            RECT 38.775 15.71 39.065 17.4 ; 
            RECT 39.385 15.71 41.685 18.055 ; 
            RECT 39.385 17.725 41.685 18.055 ; 
            RECT 40.135 22.665 40.425 24.355 ; 
            RECT 40.135 27.77 40.425 29.46 ; 
            RECT 40.725 24.68 44.455 25.01 ; 
            RECT 40.725 29.785 44.455 30.115 ; 
            RECT 41.375 2.035 41.665 3.045 ; 
            RECT 41.375 6.415 41.665 7.425 ; 
            RECT 41.375 39.91 41.665 43.64 ; 
            RECT 41.375 46.915 41.665 50.645 ; 
            RECT 41.395 13.995 41.685 16.555 ; 
            RECT 41.885 2.035 54.285 3.67 ; 
            RECT 41.885 3.34 54.285 3.67 ; 
            RECT 41.885 6.415 54.285 8.05 ; 
            RECT 41.885 7.72 54.285 8.05 ; 
            RECT 41.885 39.325 54.285 39.655 ; 
            RECT 41.885 39.325 54.285 43.64 ; 
            RECT 41.885 46.33 54.285 46.66 ; 
            RECT 41.885 46.33 54.285 50.645 ; 
            RECT 42.635 32.855 42.925 36.585 ; 
            RECT 43.225 32.22 47.545 32.55 ; 
            RECT 43.225 32.22 47.545 36.585 ; 
            RECT 43.515 13.995 43.805 16.555 ; 
            RECT 43.515 15.71 45.815 18.055 ; 
            RECT 43.515 17.725 45.815 18.055 ; 
            RECT 44.275 52.29 44.565 63.85 ; 
            RECT 44.275 53.995 45.565 74.35 ; 
            RECT 44.275 74.02 45.565 74.35 ; 
            RECT 44.755 20.965 45.045 23.51 ; 
            RECT 44.755 22.665 45.045 24.355 ; 
            RECT 44.755 26.07 45.045 28.615 ; 
            RECT 44.755 27.77 45.045 29.46 ; 
            RECT 45.345 24.68 49.075 25.01 ; 
            RECT 45.345 29.785 49.075 30.115 ; 
            RECT 45.895 53.995 46.185 73.705 ; 
            RECT 46.135 15.71 46.425 17.4 ; 
            RECT 46.515 74.02 47.185 74.35 ; 
            RECT 46.745 15.055 48.435 15.385 ; 
            RECT 47.255 31.175 47.545 34.72 ; 
            RECT 47.515 53.995 47.805 73.705 ; 
            RECT 48.135 53.35 48.805 53.68 ; 
            RECT 48.755 13.995 49.045 16.555 ; 
            RECT 48.755 15.71 49.045 17.4 ; 
            RECT 49.135 53.995 49.425 73.705 ; 
            RECT 49.365 17.725 51.055 18.055 ; 
            RECT 49.375 9.11 49.665 11.385 ; 
            RECT 49.375 10.37 49.665 12.4 ; 
            RECT 49.375 22.665 49.665 24.355 ; 
            RECT 49.375 27.77 49.665 29.46 ; 
            RECT 49.375 31.175 49.665 34.72 ; 
            RECT 49.375 32.855 49.665 36.585 ; 
            RECT 49.755 53.35 50.425 53.68 ; 
            RECT 49.965 12.605 53.695 12.935 ; 
            RECT 49.965 22.01 54.285 22.34 ; 
            RECT 49.965 22.01 54.285 24.355 ; 
            RECT 49.965 27.115 54.285 27.445 ; 
            RECT 49.965 27.115 54.285 29.46 ; 
            RECT 49.965 36.89 53.695 37.22 ; 
            RECT 50.755 53.995 51.045 73.705 ; 
            RECT 51.375 15.71 51.665 17.4 ; 
            RECT 51.375 74.02 52.045 74.35 ; 
            RECT 51.985 15.71 54.285 18.055 ; 
            RECT 51.985 17.725 54.285 18.055 ; 
            RECT 52.375 53.995 52.665 73.705 ; 
            RECT 52.995 53.995 54.285 74.35 ; 
            RECT 52.995 74.02 54.285 74.35 ; 
            RECT 53.995 0.35 54.285 2.54 ; 
            RECT 53.995 4.73 54.285 6.92 ; 
            RECT 53.995 10.37 54.285 12.4 ; 
            RECT 53.995 13.995 54.285 16.555 ; 
            RECT 53.995 20.965 54.285 23.51 ; 
            RECT 53.995 26.07 54.285 28.615 ; 
            RECT 53.995 32.855 54.285 36.585 ; 
            RECT 53.995 38.28 54.285 41.775 ; 
            RECT 53.995 45.285 54.285 48.78 ; 
            RECT 53.995 52.29 54.285 63.85 ; 
            RECT 56.31 21.19 56.76 75.185 ; 
            RECT 71.86 0.575 72.31 77.035 ; 
        LAYER met1 ;
            RECT 0.125 0.125 72.31 0.575 ; 
            RECT 0.125 0.575 0.575 77.035 ; 
            RECT 0.19 63.15 0.51 63.47 ; 
            RECT 0.575 4.505 71.86 4.955 ; 
            RECT 0.575 8.885 71.86 9.335 ; 
            RECT 0.575 13.77 71.86 14.22 ; 
            RECT 0.575 18.89 71.86 19.34 ; 
            RECT 1.975 20.74 56.76 21.19 ; 
            RECT 1.975 21.19 2.425 75.185 ; 
            RECT 2.425 25.845 56.31 26.295 ; 
            RECT 2.425 30.95 56.31 31.4 ; 
            RECT 2.425 38.055 56.31 38.505 ; 
            RECT 2.425 45.06 56.31 45.51 ; 
            RECT 2.425 52.065 56.31 52.515 ; 
            RECT 3.5 2.035 3.82 3.045 ; 
            RECT 3.5 6.415 3.82 7.425 ; 
            RECT 3.5 40.01 3.82 43.54 ; 
            RECT 3.5 47.015 3.82 50.545 ; 
            RECT 16.12 2.035 16.44 3.045 ; 
            RECT 16.12 6.415 16.44 7.425 ; 
            RECT 16.12 40.01 16.44 43.54 ; 
            RECT 16.12 47.015 16.44 50.545 ; 
            RECT 16.685 3.36 55.35 3.65 ; 
            RECT 16.685 7.74 55.35 8.03 ; 
            RECT 16.685 43.915 55.35 44.205 ; 
            RECT 16.685 50.92 55.35 51.21 ; 
            RECT 17.02 27.75 17.34 29.48 ; 
            RECT 21.64 27.75 21.96 29.48 ; 
            RECT 22.345 29.805 55.35 30.095 ; 
            RECT 26.26 22.645 26.58 24.375 ; 
            RECT 26.26 27.75 26.58 29.48 ; 
            RECT 28.74 2.035 29.06 3.045 ; 
            RECT 28.74 6.415 29.06 7.425 ; 
            RECT 28.74 40.01 29.06 43.54 ; 
            RECT 28.74 47.015 29.06 50.545 ; 
            RECT 28.76 32.955 29.08 36.485 ; 
            RECT 29.305 1.43 55.35 1.72 ; 
            RECT 29.305 5.81 55.35 6.1 ; 
            RECT 30.88 22.645 31.2 24.375 ; 
            RECT 30.88 27.75 31.2 29.48 ; 
            RECT 30.9 15.69 31.22 17.42 ; 
            RECT 31.585 24.7 55.35 24.99 ; 
            RECT 33.38 32.955 33.7 36.485 ; 
            RECT 33.52 15.69 33.84 17.42 ; 
            RECT 34.085 36.91 55.35 37.2 ; 
            RECT 34.125 17.745 55.35 18.035 ; 
            RECT 35.5 22.645 35.82 24.375 ; 
            RECT 35.5 27.75 35.82 29.48 ; 
            RECT 36.14 15.69 36.46 17.42 ; 
            RECT 36.745 15.075 55.35 15.365 ; 
            RECT 38 32.955 38.32 36.485 ; 
            RECT 38.76 15.69 39.08 17.42 ; 
            RECT 40.12 22.645 40.44 24.375 ; 
            RECT 40.12 27.75 40.44 29.48 ; 
            RECT 41.36 2.035 41.68 3.045 ; 
            RECT 41.36 6.415 41.68 7.425 ; 
            RECT 41.36 40.01 41.68 43.54 ; 
            RECT 41.36 47.015 41.68 50.545 ; 
            RECT 41.38 15.69 41.7 17.42 ; 
            RECT 42.62 32.955 42.94 36.485 ; 
            RECT 43.5 15.69 43.82 17.42 ; 
            RECT 44.26 53.985 44.58 73.715 ; 
            RECT 44.74 22.645 45.06 24.375 ; 
            RECT 44.74 27.75 45.06 29.48 ; 
            RECT 45.88 53.985 46.2 73.715 ; 
            RECT 46.12 15.69 46.44 17.42 ; 
            RECT 46.525 74.04 55.35 74.33 ; 
            RECT 47.24 32.955 47.56 36.485 ; 
            RECT 47.5 53.985 47.82 73.715 ; 
            RECT 48.145 53.37 55.35 53.66 ; 
            RECT 48.74 15.69 49.06 17.42 ; 
            RECT 49.12 53.985 49.44 73.715 ; 
            RECT 49.36 10.34 49.68 12.43 ; 
            RECT 49.36 22.645 49.68 24.375 ; 
            RECT 49.36 27.75 49.68 29.48 ; 
            RECT 49.36 32.955 49.68 36.485 ; 
            RECT 50.065 12.625 55.35 12.915 ; 
            RECT 50.74 53.985 51.06 73.715 ; 
            RECT 51.36 15.69 51.68 17.42 ; 
            RECT 52.36 53.985 52.68 73.715 ; 
            RECT 53.98 2.035 54.3 3.045 ; 
            RECT 53.98 6.415 54.3 7.425 ; 
            RECT 53.98 10.34 54.3 12.43 ; 
            RECT 53.98 15.69 54.3 17.42 ; 
            RECT 53.98 22.645 54.3 24.375 ; 
            RECT 53.98 27.75 54.3 29.48 ; 
            RECT 53.98 32.955 54.3 36.485 ; 
            RECT 53.98 40.01 54.3 43.54 ; 
            RECT 53.98 47.015 54.3 50.545 ; 
            RECT 53.98 53.985 54.3 73.715 ; 
            RECT 55.19 1.415 55.51 1.735 ; 
            RECT 55.19 3.345 55.51 3.665 ; 
            RECT 55.19 5.795 55.51 6.115 ; 
            RECT 55.19 7.725 55.51 8.045 ; 
            RECT 55.19 12.61 55.51 12.93 ; 
            RECT 55.19 15.06 55.51 15.38 ; 
            RECT 55.19 17.73 55.51 18.05 ; 
            RECT 55.19 24.685 55.51 25.005 ; 
            RECT 55.19 29.79 55.51 30.11 ; 
            RECT 55.19 36.895 55.51 37.215 ; 
            RECT 55.19 43.9 55.51 44.22 ; 
            RECT 55.19 50.905 55.51 51.225 ; 
            RECT 55.19 53.355 55.51 53.675 ; 
            RECT 55.19 74.025 55.51 74.345 ; 
            RECT 56.31 21.19 56.76 75.185 ; 
            RECT 71.86 0.575 72.31 77.035 ; 
        LAYER met2 ;
            RECT 0.16 63.12 0.54 63.5 ; 
            RECT 0.19 63.11 11.685 63.51 ; 
            RECT 3.46 2.655 3.86 6.805 ; 
            RECT 3.46 2.655 55.67 3.055 ; 
            RECT 3.46 6.405 55.67 6.805 ; 
            RECT 11.305 63.12 11.685 63.5 ; 
            RECT 16.12 2.025 55.67 2.425 ; 
            RECT 16.12 2.025 61.55 2.425 ; 
            RECT 16.12 6.405 55.67 6.805 ; 
            RECT 16.12 6.405 60.35 6.805 ; 
            RECT 16.12 40.6 55.67 41 ; 
            RECT 16.12 40.6 61.55 41 ; 
            RECT 16.12 47.605 55.67 48.005 ; 
            RECT 16.12 47.605 60.35 48.005 ; 
            RECT 19.055 72.82 60.35 73.22 ; 
            RECT 19.055 72.83 19.435 73.21 ; 
            RECT 21.64 28.415 55.67 28.815 ; 
            RECT 21.64 28.415 57.95 28.815 ; 
            RECT 30.88 23.31 55.67 23.71 ; 
            RECT 30.88 23.31 65.15 23.71 ; 
            RECT 31.205 54.1 68.75 54.5 ; 
            RECT 31.205 54.11 31.585 54.49 ; 
            RECT 31.205 72.12 68.75 72.52 ; 
            RECT 31.205 72.13 31.585 72.51 ; 
            RECT 33.38 33.52 55.67 33.92 ; 
            RECT 33.38 33.52 63.95 33.92 ; 
            RECT 33.52 15.855 55.67 16.255 ; 
            RECT 33.52 15.855 62.75 16.255 ; 
            RECT 38.345 54.8 68.75 55.2 ; 
            RECT 38.345 54.81 38.725 55.19 ; 
            RECT 38.345 71.42 68.75 71.82 ; 
            RECT 38.345 71.43 38.725 71.81 ; 
            RECT 38.76 16.855 55.67 17.255 ; 
            RECT 38.76 16.855 59.15 17.255 ; 
            RECT 41.36 2.655 55.67 3.055 ; 
            RECT 41.36 7.035 55.67 7.435 ; 
            RECT 41.36 7.035 61.55 7.435 ; 
            RECT 41.36 42.55 55.67 42.95 ; 
            RECT 41.36 42.55 60.35 42.95 ; 
            RECT 41.36 49.555 55.67 49.955 ; 
            RECT 41.36 49.555 61.55 49.955 ; 
            RECT 43.245 63.11 61.55 63.51 ; 
            RECT 43.245 63.12 43.625 63.5 ; 
            RECT 45.88 56.98 55.67 57.38 ; 
            RECT 45.88 56.98 59.15 57.38 ; 
            RECT 47.5 63.65 55.67 64.05 ; 
            RECT 47.5 63.65 57.95 64.05 ; 
            RECT 49.12 70.315 55.67 70.715 ; 
            RECT 49.12 70.315 62.75 70.715 ; 
            RECT 53.98 11.185 55.67 11.585 ; 
            RECT 53.98 11.185 65.15 11.585 ; 
            RECT 53.98 35.52 55.67 35.92 ; 
            RECT 53.98 35.52 57.95 35.92 ; 
            RECT 55.16 1.385 55.54 1.765 ; 
            RECT 55.16 3.315 55.54 3.695 ; 
            RECT 55.16 5.765 55.54 6.145 ; 
            RECT 55.16 7.695 55.54 8.075 ; 
            RECT 55.16 12.58 55.54 12.96 ; 
            RECT 55.16 15.03 55.54 15.41 ; 
            RECT 55.16 17.7 55.54 18.08 ; 
            RECT 55.16 24.655 55.54 25.035 ; 
            RECT 55.16 29.76 55.54 30.14 ; 
            RECT 55.16 36.865 55.54 37.245 ; 
            RECT 55.16 43.87 55.54 44.25 ; 
            RECT 55.16 50.875 55.54 51.255 ; 
            RECT 55.16 53.325 55.54 53.705 ; 
            RECT 55.16 73.995 55.54 74.375 ; 
            RECT 55.19 1.375 55.67 1.775 ; 
            RECT 55.19 1.375 68.75 1.775 ; 
            RECT 55.19 3.305 55.67 3.705 ; 
            RECT 55.19 3.305 66.35 3.705 ; 
            RECT 55.19 5.755 55.67 6.155 ; 
            RECT 55.19 5.755 66.35 6.155 ; 
            RECT 55.19 7.685 55.67 8.085 ; 
            RECT 55.19 7.685 68.75 8.085 ; 
            RECT 55.19 12.57 55.67 12.97 ; 
            RECT 55.19 12.57 66.35 12.97 ; 
            RECT 55.19 15.02 55.67 15.42 ; 
            RECT 55.19 15.02 59.15 15.42 ; 
            RECT 55.19 17.69 55.67 18.09 ; 
            RECT 55.19 17.69 62.75 18.09 ; 
            RECT 55.19 24.645 55.67 25.045 ; 
            RECT 55.19 24.645 65.15 25.045 ; 
            RECT 55.19 29.75 55.67 30.15 ; 
            RECT 55.19 29.75 65.15 30.15 ; 
            RECT 55.19 36.855 55.67 37.255 ; 
            RECT 55.19 36.855 63.95 37.255 ; 
            RECT 55.19 43.86 55.67 44.26 ; 
            RECT 55.19 43.86 65.15 44.26 ; 
            RECT 55.19 50.865 55.67 51.265 ; 
            RECT 55.19 50.865 65.15 51.265 ; 
            RECT 55.19 53.315 55.67 53.715 ; 
            RECT 55.19 53.315 61.55 53.715 ; 
            RECT 55.19 73.985 55.67 74.385 ; 
            RECT 55.19 73.985 60.35 74.385 ; 
            RECT 57.57 28.425 57.95 28.805 ; 
            RECT 57.57 35.53 57.95 35.91 ; 
            RECT 57.57 63.66 57.95 64.04 ; 
            RECT 58.77 15.03 59.15 15.41 ; 
            RECT 58.77 16.865 59.15 17.245 ; 
            RECT 58.77 56.99 59.15 57.37 ; 
            RECT 59.97 6.415 60.35 6.795 ; 
            RECT 59.97 42.56 60.35 42.94 ; 
            RECT 59.97 47.615 60.35 47.995 ; 
            RECT 59.97 72.83 60.35 73.21 ; 
            RECT 59.97 73.995 60.35 74.375 ; 
            RECT 61.17 2.035 61.55 2.415 ; 
            RECT 61.17 7.045 61.55 7.425 ; 
            RECT 61.17 40.61 61.55 40.99 ; 
            RECT 61.17 49.565 61.55 49.945 ; 
            RECT 61.17 53.325 61.55 53.705 ; 
            RECT 61.17 63.12 61.55 63.5 ; 
            RECT 62.37 15.865 62.75 16.245 ; 
            RECT 62.37 17.7 62.75 18.08 ; 
            RECT 62.37 70.325 62.75 70.705 ; 
            RECT 63.57 33.53 63.95 33.91 ; 
            RECT 63.57 36.865 63.95 37.245 ; 
            RECT 64.77 11.195 65.15 11.575 ; 
            RECT 64.77 23.32 65.15 23.7 ; 
            RECT 64.77 24.655 65.15 25.035 ; 
            RECT 64.77 29.76 65.15 30.14 ; 
            RECT 64.77 43.87 65.15 44.25 ; 
            RECT 64.77 50.875 65.15 51.255 ; 
            RECT 65.97 3.315 66.35 3.695 ; 
            RECT 65.97 5.765 66.35 6.145 ; 
            RECT 65.97 12.58 66.35 12.96 ; 
            RECT 67.17 1.385 67.55 1.765 ; 
            RECT 67.17 54.11 67.55 54.49 ; 
            RECT 67.17 71.43 67.55 71.81 ; 
            RECT 68.37 7.695 68.75 8.075 ; 
            RECT 68.37 54.81 68.75 55.19 ; 
            RECT 68.37 72.13 68.75 72.51 ; 
        LAYER met3 ;
            RECT 11.245 63.06 11.745 63.56 ; 
            RECT 11.245 63.06 12.745 63.56 ; 
            RECT 12.745 56.81 25.745 69.81 ; 
            RECT 18.995 70.65 19.495 73.27 ; 
            RECT 18.995 72.77 19.495 73.27 ; 
            RECT 27.745 56.09 42.185 70.53 ; 
            RECT 31.145 54.05 31.645 54.55 ; 
            RECT 31.145 54.05 31.645 55.25 ; 
            RECT 31.145 71.37 31.645 72.57 ; 
            RECT 31.145 72.07 31.645 72.57 ; 
            RECT 38.285 54.75 38.785 55.25 ; 
            RECT 38.285 71.37 38.785 71.87 ; 
            RECT 42.185 63.06 43.685 63.56 ; 
            RECT 43.185 63.06 43.685 63.56 ; 
            RECT 57.46 28.315 58.06 64.15 ; 
            RECT 57.51 28.365 58.01 28.865 ; 
            RECT 57.51 35.47 58.01 35.97 ; 
            RECT 57.51 63.6 58.01 64.1 ; 
            RECT 58.66 14.92 59.26 57.48 ; 
            RECT 58.71 14.97 59.21 15.47 ; 
            RECT 58.71 16.805 59.21 17.305 ; 
            RECT 58.71 56.93 59.21 57.43 ; 
            RECT 59.86 6.305 60.46 74.485 ; 
            RECT 59.91 6.355 60.41 6.855 ; 
            RECT 59.91 42.5 60.41 43 ; 
            RECT 59.91 47.555 60.41 48.055 ; 
            RECT 59.91 72.77 60.41 73.27 ; 
            RECT 59.91 73.935 60.41 74.435 ; 
            RECT 61.06 1.925 61.66 63.61 ; 
            RECT 61.11 1.975 61.61 2.475 ; 
            RECT 61.11 6.985 61.61 7.485 ; 
            RECT 61.11 40.55 61.61 41.05 ; 
            RECT 61.11 49.505 61.61 50.005 ; 
            RECT 61.11 53.265 61.61 53.765 ; 
            RECT 61.11 63.06 61.61 63.56 ; 
            RECT 62.26 15.755 62.86 70.815 ; 
            RECT 62.31 15.805 62.81 16.305 ; 
            RECT 62.31 17.64 62.81 18.14 ; 
            RECT 62.31 70.265 62.81 70.765 ; 
            RECT 63.46 33.42 64.06 37.355 ; 
            RECT 63.51 33.47 64.01 33.97 ; 
            RECT 63.51 36.805 64.01 37.305 ; 
            RECT 64.66 11.085 65.26 51.365 ; 
            RECT 64.71 11.135 65.21 11.635 ; 
            RECT 64.71 23.26 65.21 23.76 ; 
            RECT 64.71 24.595 65.21 25.095 ; 
            RECT 64.71 29.7 65.21 30.2 ; 
            RECT 64.71 43.81 65.21 44.31 ; 
            RECT 64.71 50.815 65.21 51.315 ; 
            RECT 65.86 3.205 66.46 20.09 ; 
            RECT 65.91 3.255 66.41 3.755 ; 
            RECT 65.91 5.705 66.41 6.205 ; 
            RECT 65.91 12.52 66.41 13.02 ; 
            RECT 67.06 1.275 67.66 71.92 ; 
            RECT 67.11 1.325 67.61 1.825 ; 
            RECT 67.11 54.05 67.61 54.55 ; 
            RECT 67.11 71.37 67.61 71.87 ; 
            RECT 68.26 7.585 68.86 72.62 ; 
            RECT 68.31 7.635 68.81 8.135 ; 
            RECT 68.31 54.75 68.81 55.25 ; 
            RECT 68.31 72.07 68.81 72.57 ; 
        LAYER met4 ;
            RECT 13.245 57.31 25.245 69.31 ; 
            RECT 18.995 69.31 19.495 71.15 ; 
            RECT 28.245 56.59 34.545 62.89 ; 
            RECT 28.245 63.73 34.545 70.03 ; 
            RECT 31.145 54.75 31.645 56.59 ; 
            RECT 31.145 70.03 31.645 71.87 ; 
            RECT 35.385 56.59 41.685 62.89 ; 
            RECT 35.385 63.73 41.685 70.03 ; 
            RECT 38.285 54.75 38.785 56.59 ; 
            RECT 38.285 70.03 38.785 71.87 ; 
    END 
END nq_cmfb 
END LIBRARY 

