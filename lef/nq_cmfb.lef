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
                RECT 62.26 38.29 62.86 39.49 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 63.46 18.89 64.06 20.09 ; 
        END 
    END VC 
    PIN OUTP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 64.66 40.635 65.26 41.835 ; 
        END 
    END OUTP 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 65.86 73.285 66.46 74.485 ; 
        END 
    END IBIAS 
    PIN OUTN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 67.06 40.635 67.66 41.835 ; 
        END 
    END OUTN 
    PIN TRACK 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 68.26 66.18 68.86 67.38 ; 
        END 
    END TRACK 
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
            RECT 0.575 5.01 71.86 5.46 ; 
            RECT 0.575 10.13 71.86 10.58 ; 
            RECT 0.575 14.51 71.86 14.96 ; 
            RECT 0.575 18.89 71.86 19.34 ; 
            RECT 1.975 20.74 56.76 21.19 ; 
            RECT 1.975 21.19 2.425 75.185 ; 
            RECT 1.975 75.185 56.76 75.635 ; 
            RECT 2.425 43.86 56.31 44.31 ; 
            RECT 2.425 48.965 56.31 49.415 ; 
            RECT 2.425 54.07 56.31 54.52 ; 
            RECT 2.425 61.075 56.31 61.525 ; 
            RECT 2.425 68.08 56.31 68.53 ; 
            RECT 3.515 10.355 3.805 12.545 ; 
            RECT 3.515 12.04 15.915 13.675 ; 
            RECT 3.515 13.345 15.915 13.675 ; 
            RECT 3.515 14.735 3.805 16.925 ; 
            RECT 3.515 16.42 15.915 18.055 ; 
            RECT 3.515 17.725 15.915 18.055 ; 
            RECT 3.515 54.295 3.805 57.79 ; 
            RECT 3.515 55.34 15.915 55.67 ; 
            RECT 3.515 55.34 15.915 59.655 ; 
            RECT 3.515 61.3 3.805 64.795 ; 
            RECT 3.515 62.345 15.915 62.675 ; 
            RECT 3.515 62.345 15.915 66.66 ; 
            RECT 16.135 12.04 16.425 13.05 ; 
            RECT 16.135 16.42 16.425 17.43 ; 
            RECT 16.135 55.925 16.425 59.655 ; 
            RECT 16.135 62.93 16.425 66.66 ; 
            RECT 16.645 11.415 28.535 11.745 ; 
            RECT 16.645 17.725 28.535 18.055 ; 
            RECT 16.645 59.91 28.535 60.24 ; 
            RECT 16.645 66.915 28.535 67.245 ; 
            RECT 17.035 49.19 17.325 51.735 ; 
            RECT 17.035 50.235 21.355 50.565 ; 
            RECT 17.035 50.235 21.355 52.58 ; 
            RECT 21.655 50.89 21.945 52.58 ; 
            RECT 22.245 52.905 25.975 53.235 ; 
            RECT 26.275 44.085 26.565 46.63 ; 
            RECT 26.275 45.13 30.595 45.46 ; 
            RECT 26.275 45.13 30.595 47.475 ; 
            RECT 26.275 49.19 26.565 51.735 ; 
            RECT 26.275 50.89 26.565 52.58 ; 
            RECT 26.865 52.905 30.595 53.235 ; 
            RECT 28.755 10.355 29.045 12.545 ; 
            RECT 28.755 12.04 29.045 13.05 ; 
            RECT 28.755 14.735 29.045 16.925 ; 
            RECT 28.755 16.42 29.045 17.43 ; 
            RECT 28.755 54.295 29.045 57.79 ; 
            RECT 28.755 55.925 29.045 59.655 ; 
            RECT 28.755 61.3 29.045 64.795 ; 
            RECT 28.755 62.93 29.045 66.66 ; 
            RECT 28.775 68.305 29.065 71.85 ; 
            RECT 28.775 69.35 33.095 69.68 ; 
            RECT 28.775 69.35 33.095 73.715 ; 
            RECT 29.265 13.345 41.155 13.675 ; 
            RECT 29.265 15.795 41.155 16.125 ; 
            RECT 29.265 59.91 41.155 60.24 ; 
            RECT 29.265 66.915 41.155 67.245 ; 
            RECT 30.895 45.785 31.185 47.475 ; 
            RECT 30.895 50.89 31.185 52.58 ; 
            RECT 30.915 5.235 31.205 7.795 ; 
            RECT 30.915 6.95 33.215 9.295 ; 
            RECT 30.915 8.965 33.215 9.295 ; 
            RECT 31.485 47.8 35.215 48.13 ; 
            RECT 31.485 52.905 35.215 53.235 ; 
            RECT 33.395 69.985 33.685 73.715 ; 
            RECT 33.535 6.95 33.825 8.64 ; 
            RECT 33.985 74.02 37.715 74.35 ; 
            RECT 34.145 8.965 35.835 9.295 ; 
            RECT 35.515 44.085 35.805 46.63 ; 
            RECT 35.515 45.785 35.805 47.475 ; 
            RECT 35.515 49.19 35.805 51.735 ; 
            RECT 35.515 50.89 35.805 52.58 ; 
            RECT 36.105 47.8 39.835 48.13 ; 
            RECT 36.105 52.905 39.835 53.235 ; 
            RECT 36.155 5.235 36.445 7.795 ; 
            RECT 36.155 6.95 36.445 8.64 ; 
            RECT 36.765 6.295 38.455 6.625 ; 
            RECT 38.015 68.305 38.305 71.85 ; 
            RECT 38.015 69.985 38.305 73.715 ; 
            RECT 38.605 74.02 42.335 74.35 ; 
            RECT 38.775 6.95 39.065 8.64 ; 
            RECT 39.385 6.95 41.685 9.295 ; 
            RECT 39.385 8.965 41.685 9.295 ; 
            RECT 40.135 45.785 40.425 47.475 ; 
            RECT 40.135 50.89 40.425 52.58 ; 
            RECT 40.725 47.8 44.455 48.13 ; 
            RECT 40.725 52.905 44.455 53.235 ; 
            RECT 41.375 12.04 41.665 13.05 ; 
            RECT 41.375 16.42 41.665 17.43 ; 
            RECT 41.375 55.925 41.665 59.655 ; 
            RECT 41.375 62.93 41.665 66.66 ; 
            RECT 41.395 5.235 41.685 7.795 ; 
            RECT 41.885 12.04 54.285 13.675 ; 
            RECT 41.885 13.345 54.285 13.675 ; 
            RECT 41.885 16.42 54.285 18.055 ; 
            RECT 41.885 17.725 54.285 18.055 ; 
            RECT 41.885 55.34 54.285 55.67 ; 
            RECT 41.885 55.34 54.285 59.655 ; 
            RECT 41.885 62.345 54.285 62.675 ; 
            RECT 41.885 62.345 54.285 66.66 ; 
            RECT 42.635 69.985 42.925 73.715 ; 
            RECT 43.225 69.35 47.545 69.68 ; 
            RECT 43.225 69.35 47.545 73.715 ; 
            RECT 43.515 5.235 43.805 7.795 ; 
            RECT 43.515 6.95 45.815 9.295 ; 
            RECT 43.515 8.965 45.815 9.295 ; 
            RECT 44.275 20.965 44.565 32.525 ; 
            RECT 44.275 22.67 45.565 43.025 ; 
            RECT 44.275 42.695 45.565 43.025 ; 
            RECT 44.755 44.085 45.045 46.63 ; 
            RECT 44.755 45.785 45.045 47.475 ; 
            RECT 44.755 49.19 45.045 51.735 ; 
            RECT 44.755 50.89 45.045 52.58 ; 
            RECT 45.345 47.8 49.075 48.13 ; 
            RECT 45.345 52.905 49.075 53.235 ; 
            RECT 45.895 22.67 46.185 42.38 ; 
            RECT 46.135 6.95 46.425 8.64 ; 
            RECT 46.515 42.695 47.185 43.025 ; 
            RECT 46.745 6.295 48.435 6.625 ; 
            RECT 47.255 68.305 47.545 71.85 ; 
            RECT 47.515 22.67 47.805 42.38 ; 
            RECT 48.135 22.025 48.805 22.355 ; 
            RECT 48.755 5.235 49.045 7.795 ; 
            RECT 48.755 6.95 49.045 8.64 ; 
            RECT 49.135 22.67 49.425 42.38 ; 
            RECT 49.365 8.965 51.055 9.295 ; 
            RECT 49.375 0.35 49.665 2.625 ; 
            RECT 49.375 1.61 49.665 3.64 ; 
            RECT 49.375 45.785 49.665 47.475 ; 
            RECT 49.375 50.89 49.665 52.58 ; 
            RECT 49.375 68.305 49.665 71.85 ; 
            RECT 49.375 69.985 49.665 73.715 ; 
            RECT 49.755 22.025 50.425 22.355 ; 
            RECT 49.965 3.845 53.695 4.175 ; 
            RECT 49.965 45.13 54.285 45.46 ; 
            RECT 49.965 45.13 54.285 47.475 ; 
            RECT 49.965 50.235 54.285 50.565 ; 
            RECT 49.965 50.235 54.285 52.58 ; 
            RECT 49.965 74.02 53.695 74.35 ; 
            RECT 50.755 22.67 51.045 42.38 ; 
            RECT 51.375 6.95 51.665 8.64 ; 
            RECT 51.375 42.695 52.045 43.025 ; 
            RECT 51.985 6.95 54.285 9.295 ; 
            RECT 51.985 8.965 54.285 9.295 ; 
            RECT 52.375 22.67 52.665 42.38 ; 
            RECT 52.995 22.67 54.285 43.025 ; 
            RECT 52.995 42.695 54.285 43.025 ; 
            RECT 53.995 1.61 54.285 3.64 ; 
            RECT 53.995 5.235 54.285 7.795 ; 
            RECT 53.995 10.355 54.285 12.545 ; 
            RECT 53.995 14.735 54.285 16.925 ; 
            RECT 53.995 20.965 54.285 32.525 ; 
            RECT 53.995 44.085 54.285 46.63 ; 
            RECT 53.995 49.19 54.285 51.735 ; 
            RECT 53.995 54.295 54.285 57.79 ; 
            RECT 53.995 61.3 54.285 64.795 ; 
            RECT 53.995 69.985 54.285 73.715 ; 
            RECT 56.31 21.19 56.76 75.185 ; 
            RECT 71.86 0.575 72.31 77.035 ; 
        LAYER met1 ;
            RECT 0.125 0.125 72.31 0.575 ; 
            RECT 0.125 0.575 0.575 77.035 ; 
            RECT 0.19 32.365 0.51 32.685 ; 
            RECT 0.575 5.01 71.86 5.46 ; 
            RECT 0.575 10.13 71.86 10.58 ; 
            RECT 0.575 14.51 71.86 14.96 ; 
            RECT 0.575 18.89 71.86 19.34 ; 
            RECT 1.975 20.74 56.76 21.19 ; 
            RECT 1.975 21.19 2.425 75.185 ; 
            RECT 2.425 43.86 56.31 44.31 ; 
            RECT 2.425 48.965 56.31 49.415 ; 
            RECT 2.425 54.07 56.31 54.52 ; 
            RECT 2.425 61.075 56.31 61.525 ; 
            RECT 2.425 68.08 56.31 68.53 ; 
            RECT 3.5 12.04 3.82 13.05 ; 
            RECT 3.5 16.42 3.82 17.43 ; 
            RECT 3.5 56.025 3.82 59.555 ; 
            RECT 3.5 63.03 3.82 66.56 ; 
            RECT 16.12 12.04 16.44 13.05 ; 
            RECT 16.12 16.42 16.44 17.43 ; 
            RECT 16.12 56.025 16.44 59.555 ; 
            RECT 16.12 63.03 16.44 66.56 ; 
            RECT 16.685 11.435 55.35 11.725 ; 
            RECT 16.685 13.365 55.35 13.655 ; 
            RECT 16.685 17.745 55.35 18.035 ; 
            RECT 16.685 59.93 55.35 60.22 ; 
            RECT 16.685 66.935 55.35 67.225 ; 
            RECT 17.02 50.87 17.34 52.6 ; 
            RECT 21.64 50.87 21.96 52.6 ; 
            RECT 22.345 52.925 55.35 53.215 ; 
            RECT 26.26 45.765 26.58 47.495 ; 
            RECT 26.26 50.87 26.58 52.6 ; 
            RECT 28.74 12.04 29.06 13.05 ; 
            RECT 28.74 16.42 29.06 17.43 ; 
            RECT 28.74 56.025 29.06 59.555 ; 
            RECT 28.74 63.03 29.06 66.56 ; 
            RECT 28.76 70.085 29.08 73.615 ; 
            RECT 29.305 15.815 55.35 16.105 ; 
            RECT 30.88 45.765 31.2 47.495 ; 
            RECT 30.88 50.87 31.2 52.6 ; 
            RECT 30.9 6.93 31.22 8.66 ; 
            RECT 31.585 47.82 55.35 48.11 ; 
            RECT 33.38 70.085 33.7 73.615 ; 
            RECT 33.52 6.93 33.84 8.66 ; 
            RECT 34.085 74.04 55.35 74.33 ; 
            RECT 34.125 8.985 55.35 9.275 ; 
            RECT 35.5 45.765 35.82 47.495 ; 
            RECT 35.5 50.87 35.82 52.6 ; 
            RECT 36.14 6.93 36.46 8.66 ; 
            RECT 36.745 6.315 55.35 6.605 ; 
            RECT 38 70.085 38.32 73.615 ; 
            RECT 38.76 6.93 39.08 8.66 ; 
            RECT 40.12 45.765 40.44 47.495 ; 
            RECT 40.12 50.87 40.44 52.6 ; 
            RECT 41.36 12.04 41.68 13.05 ; 
            RECT 41.36 16.42 41.68 17.43 ; 
            RECT 41.36 56.025 41.68 59.555 ; 
            RECT 41.36 63.03 41.68 66.56 ; 
            RECT 41.38 6.93 41.7 8.66 ; 
            RECT 42.62 70.085 42.94 73.615 ; 
            RECT 43.5 6.93 43.82 8.66 ; 
            RECT 44.26 22.66 44.58 42.39 ; 
            RECT 44.74 45.765 45.06 47.495 ; 
            RECT 44.74 50.87 45.06 52.6 ; 
            RECT 45.88 22.66 46.2 42.39 ; 
            RECT 46.12 6.93 46.44 8.66 ; 
            RECT 46.525 42.715 55.35 43.005 ; 
            RECT 47.24 70.085 47.56 73.615 ; 
            RECT 47.5 22.66 47.82 42.39 ; 
            RECT 48.145 22.045 55.35 22.335 ; 
            RECT 48.74 6.93 49.06 8.66 ; 
            RECT 49.12 22.66 49.44 42.39 ; 
            RECT 49.36 1.58 49.68 3.67 ; 
            RECT 49.36 45.765 49.68 47.495 ; 
            RECT 49.36 50.87 49.68 52.6 ; 
            RECT 49.36 70.085 49.68 73.615 ; 
            RECT 50.065 3.865 55.35 4.155 ; 
            RECT 50.74 22.66 51.06 42.39 ; 
            RECT 51.36 6.93 51.68 8.66 ; 
            RECT 52.36 22.66 52.68 42.39 ; 
            RECT 53.98 1.58 54.3 3.67 ; 
            RECT 53.98 6.93 54.3 8.66 ; 
            RECT 53.98 12.04 54.3 13.05 ; 
            RECT 53.98 16.42 54.3 17.43 ; 
            RECT 53.98 22.66 54.3 42.39 ; 
            RECT 53.98 45.765 54.3 47.495 ; 
            RECT 53.98 50.87 54.3 52.6 ; 
            RECT 53.98 56.025 54.3 59.555 ; 
            RECT 53.98 63.03 54.3 66.56 ; 
            RECT 53.98 70.085 54.3 73.615 ; 
            RECT 55.19 3.85 55.51 4.17 ; 
            RECT 55.19 6.3 55.51 6.62 ; 
            RECT 55.19 8.97 55.51 9.29 ; 
            RECT 55.19 11.42 55.51 11.74 ; 
            RECT 55.19 13.35 55.51 13.67 ; 
            RECT 55.19 15.8 55.51 16.12 ; 
            RECT 55.19 17.73 55.51 18.05 ; 
            RECT 55.19 22.03 55.51 22.35 ; 
            RECT 55.19 42.7 55.51 43.02 ; 
            RECT 55.19 47.805 55.51 48.125 ; 
            RECT 55.19 52.91 55.51 53.23 ; 
            RECT 55.19 59.915 55.51 60.235 ; 
            RECT 55.19 66.92 55.51 67.24 ; 
            RECT 55.19 74.025 55.51 74.345 ; 
            RECT 56.31 21.19 56.76 75.185 ; 
            RECT 71.86 0.575 72.31 77.035 ; 
        LAYER met2 ;
            RECT 0.16 32.335 0.54 32.715 ; 
            RECT 0.19 32.325 11.685 32.725 ; 
            RECT 3.46 12.03 3.86 16.81 ; 
            RECT 3.46 12.03 55.67 12.43 ; 
            RECT 3.46 16.41 55.67 16.81 ; 
            RECT 11.305 32.335 11.685 32.715 ; 
            RECT 16.12 12.03 55.67 12.43 ; 
            RECT 16.12 12.66 55.67 13.06 ; 
            RECT 16.12 12.66 61.55 13.06 ; 
            RECT 16.12 16.41 55.67 16.81 ; 
            RECT 16.12 16.41 60.35 16.81 ; 
            RECT 16.12 17.04 55.67 17.44 ; 
            RECT 16.12 17.04 61.55 17.44 ; 
            RECT 16.12 56.615 55.67 57.015 ; 
            RECT 16.12 56.615 60.35 57.015 ; 
            RECT 16.12 58.565 55.67 58.965 ; 
            RECT 16.12 58.565 61.55 58.965 ; 
            RECT 16.12 63.62 55.67 64.02 ; 
            RECT 16.12 63.62 60.35 64.02 ; 
            RECT 16.12 65.57 55.67 65.97 ; 
            RECT 16.12 65.57 61.55 65.97 ; 
            RECT 19.055 22.615 60.35 23.015 ; 
            RECT 19.055 22.625 19.435 23.005 ; 
            RECT 19.055 42.035 60.35 42.435 ; 
            RECT 19.055 42.045 19.435 42.425 ; 
            RECT 21.64 51.535 55.67 51.935 ; 
            RECT 21.64 51.535 57.95 51.935 ; 
            RECT 30.88 46.43 55.67 46.83 ; 
            RECT 30.88 46.43 68.75 46.83 ; 
            RECT 31.205 23.315 67.55 23.715 ; 
            RECT 31.205 23.325 31.585 23.705 ; 
            RECT 31.205 41.335 67.55 41.735 ; 
            RECT 31.205 41.345 31.585 41.725 ; 
            RECT 33.38 70.65 55.67 71.05 ; 
            RECT 33.38 70.65 66.35 71.05 ; 
            RECT 33.52 7.095 55.67 7.495 ; 
            RECT 33.52 7.095 62.75 7.495 ; 
            RECT 38.345 24.015 67.55 24.415 ; 
            RECT 38.345 24.025 38.725 24.405 ; 
            RECT 38.345 40.635 67.55 41.035 ; 
            RECT 38.345 40.645 38.725 41.025 ; 
            RECT 38.76 8.095 55.67 8.495 ; 
            RECT 38.76 8.095 59.15 8.495 ; 
            RECT 43.245 31.785 61.55 32.185 ; 
            RECT 43.245 31.795 43.625 32.175 ; 
            RECT 45.88 25.655 55.67 26.055 ; 
            RECT 45.88 25.655 59.15 26.055 ; 
            RECT 47.5 32.325 55.67 32.725 ; 
            RECT 47.5 32.325 57.95 32.725 ; 
            RECT 49.12 38.99 55.67 39.39 ; 
            RECT 49.12 38.99 62.75 39.39 ; 
            RECT 53.98 2.425 55.67 2.825 ; 
            RECT 53.98 2.425 68.75 2.825 ; 
            RECT 53.98 72.65 55.67 73.05 ; 
            RECT 53.98 72.65 57.95 73.05 ; 
            RECT 55.16 3.82 55.54 4.2 ; 
            RECT 55.16 6.27 55.54 6.65 ; 
            RECT 55.16 8.94 55.54 9.32 ; 
            RECT 55.16 11.39 55.54 11.77 ; 
            RECT 55.16 13.32 55.54 13.7 ; 
            RECT 55.16 15.77 55.54 16.15 ; 
            RECT 55.16 17.7 55.54 18.08 ; 
            RECT 55.16 22 55.54 22.38 ; 
            RECT 55.16 42.67 55.54 43.05 ; 
            RECT 55.16 47.775 55.54 48.155 ; 
            RECT 55.16 52.88 55.54 53.26 ; 
            RECT 55.16 59.885 55.54 60.265 ; 
            RECT 55.16 66.89 55.54 67.27 ; 
            RECT 55.16 73.995 55.54 74.375 ; 
            RECT 55.19 3.81 55.67 4.21 ; 
            RECT 55.19 3.81 63.95 4.21 ; 
            RECT 55.19 6.26 55.67 6.66 ; 
            RECT 55.19 6.26 59.15 6.66 ; 
            RECT 55.19 8.93 55.67 9.33 ; 
            RECT 55.19 8.93 62.75 9.33 ; 
            RECT 55.19 11.38 55.67 11.78 ; 
            RECT 55.19 11.38 63.95 11.78 ; 
            RECT 55.19 13.31 55.67 13.71 ; 
            RECT 55.19 13.31 67.55 13.71 ; 
            RECT 55.19 15.76 55.67 16.16 ; 
            RECT 55.19 15.76 63.95 16.16 ; 
            RECT 55.19 17.69 55.67 18.09 ; 
            RECT 55.19 17.69 67.55 18.09 ; 
            RECT 55.19 21.99 55.67 22.39 ; 
            RECT 55.19 21.99 61.55 22.39 ; 
            RECT 55.19 42.66 55.67 43.06 ; 
            RECT 55.19 42.66 60.35 43.06 ; 
            RECT 55.19 47.765 55.67 48.165 ; 
            RECT 55.19 47.765 68.75 48.165 ; 
            RECT 55.19 52.87 55.67 53.27 ; 
            RECT 55.19 52.87 68.75 53.27 ; 
            RECT 55.19 59.875 55.67 60.275 ; 
            RECT 55.19 59.875 68.75 60.275 ; 
            RECT 55.19 66.88 55.67 67.28 ; 
            RECT 55.19 66.88 68.75 67.28 ; 
            RECT 55.19 73.985 55.67 74.385 ; 
            RECT 55.19 73.985 66.35 74.385 ; 
            RECT 57.57 32.335 57.95 32.715 ; 
            RECT 57.57 51.545 57.95 51.925 ; 
            RECT 57.57 72.66 57.95 73.04 ; 
            RECT 58.77 6.27 59.15 6.65 ; 
            RECT 58.77 8.105 59.15 8.485 ; 
            RECT 58.77 25.665 59.15 26.045 ; 
            RECT 59.97 16.42 60.35 16.8 ; 
            RECT 59.97 22.625 60.35 23.005 ; 
            RECT 59.97 42.045 60.35 42.425 ; 
            RECT 59.97 42.67 60.35 43.05 ; 
            RECT 59.97 56.625 60.35 57.005 ; 
            RECT 59.97 63.63 60.35 64.01 ; 
            RECT 61.17 12.67 61.55 13.05 ; 
            RECT 61.17 17.05 61.55 17.43 ; 
            RECT 61.17 22 61.55 22.38 ; 
            RECT 61.17 31.795 61.55 32.175 ; 
            RECT 61.17 58.575 61.55 58.955 ; 
            RECT 61.17 65.58 61.55 65.96 ; 
            RECT 62.37 7.105 62.75 7.485 ; 
            RECT 62.37 8.94 62.75 9.32 ; 
            RECT 62.37 39 62.75 39.38 ; 
            RECT 63.57 3.82 63.95 4.2 ; 
            RECT 63.57 11.39 63.95 11.77 ; 
            RECT 63.57 15.77 63.95 16.15 ; 
            RECT 64.77 13.32 65.15 13.7 ; 
            RECT 64.77 24.025 65.15 24.405 ; 
            RECT 64.77 41.345 65.15 41.725 ; 
            RECT 65.97 70.66 66.35 71.04 ; 
            RECT 65.97 73.995 66.35 74.375 ; 
            RECT 67.17 17.7 67.55 18.08 ; 
            RECT 67.17 23.325 67.55 23.705 ; 
            RECT 67.17 40.645 67.55 41.025 ; 
            RECT 68.37 2.435 68.75 2.815 ; 
            RECT 68.37 46.44 68.75 46.82 ; 
            RECT 68.37 47.775 68.75 48.155 ; 
            RECT 68.37 52.88 68.75 53.26 ; 
            RECT 68.37 59.885 68.75 60.265 ; 
            RECT 68.37 66.89 68.75 67.27 ; 
        LAYER met3 ;
            RECT 11.245 32.275 11.745 32.775 ; 
            RECT 11.245 32.275 12.745 32.775 ; 
            RECT 12.745 26.025 25.745 39.025 ; 
            RECT 18.995 22.565 19.495 23.065 ; 
            RECT 18.995 22.565 19.495 25.185 ; 
            RECT 18.995 39.865 19.495 42.485 ; 
            RECT 18.995 41.985 19.495 42.485 ; 
            RECT 27.745 25.305 42.185 39.745 ; 
            RECT 31.145 23.265 31.645 23.765 ; 
            RECT 31.145 23.265 31.645 24.465 ; 
            RECT 31.145 40.585 31.645 41.785 ; 
            RECT 31.145 41.285 31.645 41.785 ; 
            RECT 38.285 23.965 38.785 24.465 ; 
            RECT 38.285 40.585 38.785 41.085 ; 
            RECT 42.185 31.735 43.685 32.235 ; 
            RECT 43.185 31.735 43.685 32.235 ; 
            RECT 57.46 32.225 58.06 73.15 ; 
            RECT 57.51 32.275 58.01 32.775 ; 
            RECT 57.51 51.485 58.01 51.985 ; 
            RECT 57.51 72.6 58.01 73.1 ; 
            RECT 58.66 6.16 59.26 26.155 ; 
            RECT 58.71 6.21 59.21 6.71 ; 
            RECT 58.71 8.045 59.21 8.545 ; 
            RECT 58.71 25.605 59.21 26.105 ; 
            RECT 59.86 11.93 60.46 64.12 ; 
            RECT 59.91 16.36 60.41 16.86 ; 
            RECT 59.91 22.565 60.41 23.065 ; 
            RECT 59.91 41.985 60.41 42.485 ; 
            RECT 59.91 42.61 60.41 43.11 ; 
            RECT 59.91 56.565 60.41 57.065 ; 
            RECT 59.91 63.57 60.41 64.07 ; 
            RECT 61.06 12.56 61.66 66.07 ; 
            RECT 61.11 12.61 61.61 13.11 ; 
            RECT 61.11 16.99 61.61 17.49 ; 
            RECT 61.11 21.94 61.61 22.44 ; 
            RECT 61.11 31.735 61.61 32.235 ; 
            RECT 61.11 58.515 61.61 59.015 ; 
            RECT 61.11 65.52 61.61 66.02 ; 
            RECT 62.26 6.995 62.86 39.49 ; 
            RECT 62.31 7.045 62.81 7.545 ; 
            RECT 62.31 8.88 62.81 9.38 ; 
            RECT 62.31 38.94 62.81 39.44 ; 
            RECT 63.46 3.71 64.06 20.09 ; 
            RECT 63.51 3.76 64.01 4.26 ; 
            RECT 63.51 11.33 64.01 11.83 ; 
            RECT 63.51 15.71 64.01 16.21 ; 
            RECT 64.66 13.21 65.26 41.835 ; 
            RECT 64.71 13.26 65.21 13.76 ; 
            RECT 64.71 23.965 65.21 24.465 ; 
            RECT 64.71 41.285 65.21 41.785 ; 
            RECT 65.86 70.55 66.46 74.485 ; 
            RECT 65.91 70.6 66.41 71.1 ; 
            RECT 65.91 73.935 66.41 74.435 ; 
            RECT 67.06 13.21 67.66 41.835 ; 
            RECT 67.11 17.64 67.61 18.14 ; 
            RECT 67.11 23.265 67.61 23.765 ; 
            RECT 67.11 40.585 67.61 41.085 ; 
            RECT 68.26 2.325 68.86 67.38 ; 
            RECT 68.31 2.375 68.81 2.875 ; 
            RECT 68.31 46.38 68.81 46.88 ; 
            RECT 68.31 47.715 68.81 48.215 ; 
            RECT 68.31 52.82 68.81 53.32 ; 
            RECT 68.31 59.825 68.81 60.325 ; 
            RECT 68.31 66.83 68.81 67.33 ; 
        LAYER met4 ;
            RECT 13.245 26.525 25.245 38.525 ; 
            RECT 18.995 24.685 19.495 26.525 ; 
            RECT 18.995 38.525 19.495 40.365 ; 
            RECT 28.245 25.805 34.545 32.105 ; 
            RECT 28.245 32.945 34.545 39.245 ; 
            RECT 31.145 23.965 31.645 25.805 ; 
            RECT 31.145 39.245 31.645 41.085 ; 
            RECT 35.385 25.805 41.685 32.105 ; 
            RECT 35.385 32.945 41.685 39.245 ; 
            RECT 38.285 23.965 38.785 25.805 ; 
            RECT 38.285 39.245 38.785 41.085 ; 
    END 
END nq_cmfb 
END LIBRARY 

