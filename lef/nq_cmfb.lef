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
                RECT 62.26 62.51 62.86 63.71 ; 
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
                RECT 64.66 64.855 65.26 66.055 ; 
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
                RECT 67.06 64.855 67.66 66.055 ; 
        END 
    END OUTN 
    PIN TRACK 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 68.26 43.06 68.86 44.26 ; 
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
            RECT 0.575 4.505 71.86 4.955 ; 
            RECT 0.575 8.885 71.86 9.335 ; 
            RECT 0.575 13.77 71.86 14.22 ; 
            RECT 0.575 18.89 71.86 19.34 ; 
            RECT 1.975 20.74 56.76 21.19 ; 
            RECT 1.975 21.19 2.425 75.185 ; 
            RECT 1.975 75.185 56.76 75.635 ; 
            RECT 2.425 25.845 56.31 26.295 ; 
            RECT 2.425 30.95 56.31 31.4 ; 
            RECT 2.425 37.955 56.31 38.405 ; 
            RECT 2.425 44.96 56.31 45.41 ; 
            RECT 2.425 68.08 56.31 68.53 ; 
            RECT 3.515 0.35 3.805 2.54 ; 
            RECT 3.515 2.035 15.915 3.67 ; 
            RECT 3.515 3.34 15.915 3.67 ; 
            RECT 3.515 4.73 3.805 6.92 ; 
            RECT 3.515 6.415 15.915 8.05 ; 
            RECT 3.515 7.72 15.915 8.05 ; 
            RECT 3.515 31.175 3.805 34.67 ; 
            RECT 3.515 32.22 15.915 32.55 ; 
            RECT 3.515 32.22 15.915 36.535 ; 
            RECT 3.515 38.18 3.805 41.675 ; 
            RECT 3.515 39.225 15.915 39.555 ; 
            RECT 3.515 39.225 15.915 43.54 ; 
            RECT 16.135 2.035 16.425 3.045 ; 
            RECT 16.135 6.415 16.425 7.425 ; 
            RECT 16.135 32.805 16.425 36.535 ; 
            RECT 16.135 39.81 16.425 43.54 ; 
            RECT 16.645 1.41 28.535 1.74 ; 
            RECT 16.645 7.72 28.535 8.05 ; 
            RECT 16.645 36.79 28.535 37.12 ; 
            RECT 16.645 43.795 28.535 44.125 ; 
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
            RECT 28.755 31.175 29.045 34.67 ; 
            RECT 28.755 32.805 29.045 36.535 ; 
            RECT 28.755 38.18 29.045 41.675 ; 
            RECT 28.755 39.81 29.045 43.54 ; 
            RECT 28.775 68.305 29.065 71.85 ; 
            RECT 28.775 69.35 33.095 69.68 ; 
            RECT 28.775 69.35 33.095 73.715 ; 
            RECT 29.265 3.34 41.155 3.67 ; 
            RECT 29.265 5.79 41.155 6.12 ; 
            RECT 29.265 36.79 41.155 37.12 ; 
            RECT 29.265 43.795 41.155 44.125 ; 
            RECT 30.895 22.665 31.185 24.355 ; 
            RECT 30.895 27.77 31.185 29.46 ; 
            RECT 30.915 13.995 31.205 16.555 ; 
            RECT 30.915 15.71 33.215 18.055 ; 
            RECT 30.915 17.725 33.215 18.055 ; 
            RECT 31.485 24.68 35.215 25.01 ; 
            RECT 31.485 29.785 35.215 30.115 ; 
            RECT 33.395 69.985 33.685 73.715 ; 
            RECT 33.535 15.71 33.825 17.4 ; 
            RECT 33.985 74.02 37.715 74.35 ; 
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
            RECT 38.015 68.305 38.305 71.85 ; 
            RECT 38.015 69.985 38.305 73.715 ; 
            RECT 38.605 74.02 42.335 74.35 ; 
            RECT 38.775 15.71 39.065 17.4 ; 
            RECT 39.385 15.71 41.685 18.055 ; 
            RECT 39.385 17.725 41.685 18.055 ; 
            RECT 40.135 22.665 40.425 24.355 ; 
            RECT 40.135 27.77 40.425 29.46 ; 
            RECT 40.725 24.68 44.455 25.01 ; 
            RECT 40.725 29.785 44.455 30.115 ; 
            RECT 41.375 2.035 41.665 3.045 ; 
            RECT 41.375 6.415 41.665 7.425 ; 
            RECT 41.375 32.805 41.665 36.535 ; 
            RECT 41.375 39.81 41.665 43.54 ; 
            RECT 41.395 13.995 41.685 16.555 ; 
            RECT 41.885 2.035 54.285 3.67 ; 
            RECT 41.885 3.34 54.285 3.67 ; 
            RECT 41.885 6.415 54.285 8.05 ; 
            RECT 41.885 7.72 54.285 8.05 ; 
            RECT 41.885 32.22 54.285 32.55 ; 
            RECT 41.885 32.22 54.285 36.535 ; 
            RECT 41.885 39.225 54.285 39.555 ; 
            RECT 41.885 39.225 54.285 43.54 ; 
            RECT 42.635 69.985 42.925 73.715 ; 
            RECT 43.225 69.35 47.545 69.68 ; 
            RECT 43.225 69.35 47.545 73.715 ; 
            RECT 43.515 13.995 43.805 16.555 ; 
            RECT 43.515 15.71 45.815 18.055 ; 
            RECT 43.515 17.725 45.815 18.055 ; 
            RECT 44.275 45.185 44.565 56.745 ; 
            RECT 44.275 46.89 45.565 67.245 ; 
            RECT 44.275 66.915 45.565 67.245 ; 
            RECT 44.755 20.965 45.045 23.51 ; 
            RECT 44.755 22.665 45.045 24.355 ; 
            RECT 44.755 26.07 45.045 28.615 ; 
            RECT 44.755 27.77 45.045 29.46 ; 
            RECT 45.345 24.68 49.075 25.01 ; 
            RECT 45.345 29.785 49.075 30.115 ; 
            RECT 45.895 46.89 46.185 66.6 ; 
            RECT 46.135 15.71 46.425 17.4 ; 
            RECT 46.515 66.915 47.185 67.245 ; 
            RECT 46.745 15.055 48.435 15.385 ; 
            RECT 47.255 68.305 47.545 71.85 ; 
            RECT 47.515 46.89 47.805 66.6 ; 
            RECT 48.135 46.245 48.805 46.575 ; 
            RECT 48.755 13.995 49.045 16.555 ; 
            RECT 48.755 15.71 49.045 17.4 ; 
            RECT 49.135 46.89 49.425 66.6 ; 
            RECT 49.365 17.725 51.055 18.055 ; 
            RECT 49.375 9.11 49.665 11.385 ; 
            RECT 49.375 10.37 49.665 12.4 ; 
            RECT 49.375 22.665 49.665 24.355 ; 
            RECT 49.375 27.77 49.665 29.46 ; 
            RECT 49.375 68.305 49.665 71.85 ; 
            RECT 49.375 69.985 49.665 73.715 ; 
            RECT 49.755 46.245 50.425 46.575 ; 
            RECT 49.965 12.605 53.695 12.935 ; 
            RECT 49.965 22.01 54.285 22.34 ; 
            RECT 49.965 22.01 54.285 24.355 ; 
            RECT 49.965 27.115 54.285 27.445 ; 
            RECT 49.965 27.115 54.285 29.46 ; 
            RECT 49.965 74.02 53.695 74.35 ; 
            RECT 50.755 46.89 51.045 66.6 ; 
            RECT 51.375 15.71 51.665 17.4 ; 
            RECT 51.375 66.915 52.045 67.245 ; 
            RECT 51.985 15.71 54.285 18.055 ; 
            RECT 51.985 17.725 54.285 18.055 ; 
            RECT 52.375 46.89 52.665 66.6 ; 
            RECT 52.995 46.89 54.285 67.245 ; 
            RECT 52.995 66.915 54.285 67.245 ; 
            RECT 53.995 0.35 54.285 2.54 ; 
            RECT 53.995 4.73 54.285 6.92 ; 
            RECT 53.995 10.37 54.285 12.4 ; 
            RECT 53.995 13.995 54.285 16.555 ; 
            RECT 53.995 20.965 54.285 23.51 ; 
            RECT 53.995 26.07 54.285 28.615 ; 
            RECT 53.995 31.175 54.285 34.67 ; 
            RECT 53.995 38.18 54.285 41.675 ; 
            RECT 53.995 45.185 54.285 56.745 ; 
            RECT 53.995 69.985 54.285 73.715 ; 
            RECT 56.31 21.19 56.76 75.185 ; 
            RECT 71.86 0.575 72.31 77.035 ; 
        LAYER met1 ;
            RECT 0.125 0.125 72.31 0.575 ; 
            RECT 0.125 0.575 0.575 77.035 ; 
            RECT 0.19 56.585 0.51 56.905 ; 
            RECT 0.575 4.505 71.86 4.955 ; 
            RECT 0.575 8.885 71.86 9.335 ; 
            RECT 0.575 13.77 71.86 14.22 ; 
            RECT 0.575 18.89 71.86 19.34 ; 
            RECT 1.975 20.74 56.76 21.19 ; 
            RECT 1.975 21.19 2.425 75.185 ; 
            RECT 2.425 25.845 56.31 26.295 ; 
            RECT 2.425 30.95 56.31 31.4 ; 
            RECT 2.425 37.955 56.31 38.405 ; 
            RECT 2.425 44.96 56.31 45.41 ; 
            RECT 2.425 68.08 56.31 68.53 ; 
            RECT 3.5 2.035 3.82 3.045 ; 
            RECT 3.5 6.415 3.82 7.425 ; 
            RECT 3.5 32.905 3.82 36.435 ; 
            RECT 3.5 39.91 3.82 43.44 ; 
            RECT 3.91 3.36 55.35 3.65 ; 
            RECT 3.91 7.74 55.35 8.03 ; 
            RECT 16.12 2.035 16.44 3.045 ; 
            RECT 16.12 6.415 16.44 7.425 ; 
            RECT 16.12 32.905 16.44 36.435 ; 
            RECT 16.12 39.91 16.44 43.44 ; 
            RECT 16.685 1.43 55.35 1.72 ; 
            RECT 16.685 36.81 55.35 37.1 ; 
            RECT 16.685 43.815 55.35 44.105 ; 
            RECT 17.02 27.75 17.34 29.48 ; 
            RECT 21.64 27.75 21.96 29.48 ; 
            RECT 22.345 29.805 55.35 30.095 ; 
            RECT 26.26 22.645 26.58 24.375 ; 
            RECT 26.26 27.75 26.58 29.48 ; 
            RECT 28.74 2.035 29.06 3.045 ; 
            RECT 28.74 6.415 29.06 7.425 ; 
            RECT 28.74 32.905 29.06 36.435 ; 
            RECT 28.74 39.91 29.06 43.44 ; 
            RECT 28.76 70.085 29.08 73.615 ; 
            RECT 29.305 5.81 55.35 6.1 ; 
            RECT 30.88 22.645 31.2 24.375 ; 
            RECT 30.88 27.75 31.2 29.48 ; 
            RECT 30.9 15.69 31.22 17.42 ; 
            RECT 31.585 24.7 55.35 24.99 ; 
            RECT 33.38 70.085 33.7 73.615 ; 
            RECT 33.52 15.69 33.84 17.42 ; 
            RECT 34.085 74.04 55.35 74.33 ; 
            RECT 34.125 17.745 55.35 18.035 ; 
            RECT 35.5 22.645 35.82 24.375 ; 
            RECT 35.5 27.75 35.82 29.48 ; 
            RECT 36.14 15.69 36.46 17.42 ; 
            RECT 36.745 15.075 55.35 15.365 ; 
            RECT 38 70.085 38.32 73.615 ; 
            RECT 38.76 15.69 39.08 17.42 ; 
            RECT 40.12 22.645 40.44 24.375 ; 
            RECT 40.12 27.75 40.44 29.48 ; 
            RECT 41.36 2.035 41.68 3.045 ; 
            RECT 41.36 6.415 41.68 7.425 ; 
            RECT 41.36 32.905 41.68 36.435 ; 
            RECT 41.36 39.91 41.68 43.44 ; 
            RECT 41.38 15.69 41.7 17.42 ; 
            RECT 42.62 70.085 42.94 73.615 ; 
            RECT 43.5 15.69 43.82 17.42 ; 
            RECT 44.26 46.88 44.58 66.61 ; 
            RECT 44.74 22.645 45.06 24.375 ; 
            RECT 44.74 27.75 45.06 29.48 ; 
            RECT 45.88 46.88 46.2 66.61 ; 
            RECT 46.12 15.69 46.44 17.42 ; 
            RECT 46.525 66.935 55.35 67.225 ; 
            RECT 47.24 70.085 47.56 73.615 ; 
            RECT 47.5 46.88 47.82 66.61 ; 
            RECT 48.145 46.265 55.35 46.555 ; 
            RECT 48.74 15.69 49.06 17.42 ; 
            RECT 49.12 46.88 49.44 66.61 ; 
            RECT 49.36 10.34 49.68 12.43 ; 
            RECT 49.36 22.645 49.68 24.375 ; 
            RECT 49.36 27.75 49.68 29.48 ; 
            RECT 49.36 70.085 49.68 73.615 ; 
            RECT 50.065 12.625 55.35 12.915 ; 
            RECT 50.74 46.88 51.06 66.61 ; 
            RECT 51.36 15.69 51.68 17.42 ; 
            RECT 52.36 46.88 52.68 66.61 ; 
            RECT 53.98 2.035 54.3 3.045 ; 
            RECT 53.98 6.415 54.3 7.425 ; 
            RECT 53.98 10.34 54.3 12.43 ; 
            RECT 53.98 15.69 54.3 17.42 ; 
            RECT 53.98 22.645 54.3 24.375 ; 
            RECT 53.98 27.75 54.3 29.48 ; 
            RECT 53.98 32.905 54.3 36.435 ; 
            RECT 53.98 39.91 54.3 43.44 ; 
            RECT 53.98 46.88 54.3 66.61 ; 
            RECT 53.98 70.085 54.3 73.615 ; 
            RECT 55.19 1.415 55.51 1.735 ; 
            RECT 55.19 3.345 55.51 3.665 ; 
            RECT 55.19 5.795 55.51 6.115 ; 
            RECT 55.19 7.725 55.51 8.045 ; 
            RECT 55.19 12.61 55.51 12.93 ; 
            RECT 55.19 15.06 55.51 15.38 ; 
            RECT 55.19 17.73 55.51 18.05 ; 
            RECT 55.19 24.685 55.51 25.005 ; 
            RECT 55.19 29.79 55.51 30.11 ; 
            RECT 55.19 36.795 55.51 37.115 ; 
            RECT 55.19 43.8 55.51 44.12 ; 
            RECT 55.19 46.25 55.51 46.57 ; 
            RECT 55.19 66.92 55.51 67.24 ; 
            RECT 55.19 74.025 55.51 74.345 ; 
            RECT 56.31 21.19 56.76 75.185 ; 
            RECT 71.86 0.575 72.31 77.035 ; 
        LAYER met2 ;
            RECT 0.16 56.555 0.54 56.935 ; 
            RECT 0.19 56.545 11.685 56.945 ; 
            RECT 3.46 2.025 3.86 6.805 ; 
            RECT 3.46 2.025 55.67 2.425 ; 
            RECT 3.46 6.405 55.67 6.805 ; 
            RECT 11.305 56.555 11.685 56.935 ; 
            RECT 16.12 2.025 55.67 2.425 ; 
            RECT 16.12 2.655 55.67 3.055 ; 
            RECT 16.12 2.655 61.55 3.055 ; 
            RECT 16.12 6.405 55.67 6.805 ; 
            RECT 16.12 6.405 60.35 6.805 ; 
            RECT 16.12 7.035 55.67 7.435 ; 
            RECT 16.12 7.035 61.55 7.435 ; 
            RECT 16.12 33.495 55.67 33.895 ; 
            RECT 16.12 33.495 60.35 33.895 ; 
            RECT 16.12 35.445 55.67 35.845 ; 
            RECT 16.12 35.445 61.55 35.845 ; 
            RECT 16.12 40.5 55.67 40.9 ; 
            RECT 16.12 40.5 60.35 40.9 ; 
            RECT 16.12 42.45 55.67 42.85 ; 
            RECT 16.12 42.45 61.55 42.85 ; 
            RECT 19.055 46.835 60.35 47.235 ; 
            RECT 19.055 46.845 19.435 47.225 ; 
            RECT 19.055 66.255 60.35 66.655 ; 
            RECT 19.055 66.265 19.435 66.645 ; 
            RECT 21.64 28.415 55.67 28.815 ; 
            RECT 21.64 28.415 57.95 28.815 ; 
            RECT 30.88 23.31 55.67 23.71 ; 
            RECT 30.88 23.31 68.75 23.71 ; 
            RECT 31.205 47.535 67.55 47.935 ; 
            RECT 31.205 47.545 31.585 47.925 ; 
            RECT 31.205 65.555 67.55 65.955 ; 
            RECT 31.205 65.565 31.585 65.945 ; 
            RECT 33.38 70.65 55.67 71.05 ; 
            RECT 33.38 70.65 66.35 71.05 ; 
            RECT 33.52 15.855 55.67 16.255 ; 
            RECT 33.52 15.855 62.75 16.255 ; 
            RECT 38.345 48.235 67.55 48.635 ; 
            RECT 38.345 48.245 38.725 48.625 ; 
            RECT 38.345 64.855 67.55 65.255 ; 
            RECT 38.345 64.865 38.725 65.245 ; 
            RECT 38.76 16.855 55.67 17.255 ; 
            RECT 38.76 16.855 59.15 17.255 ; 
            RECT 43.245 56.005 61.55 56.405 ; 
            RECT 43.245 56.015 43.625 56.395 ; 
            RECT 45.88 49.875 55.67 50.275 ; 
            RECT 45.88 49.875 59.15 50.275 ; 
            RECT 47.5 56.545 55.67 56.945 ; 
            RECT 47.5 56.545 57.95 56.945 ; 
            RECT 49.12 63.21 55.67 63.61 ; 
            RECT 49.12 63.21 62.75 63.61 ; 
            RECT 53.98 11.185 55.67 11.585 ; 
            RECT 53.98 11.185 68.75 11.585 ; 
            RECT 53.98 72.65 55.67 73.05 ; 
            RECT 53.98 72.65 57.95 73.05 ; 
            RECT 55.16 1.385 55.54 1.765 ; 
            RECT 55.16 3.315 55.54 3.695 ; 
            RECT 55.16 5.765 55.54 6.145 ; 
            RECT 55.16 7.695 55.54 8.075 ; 
            RECT 55.16 12.58 55.54 12.96 ; 
            RECT 55.16 15.03 55.54 15.41 ; 
            RECT 55.16 17.7 55.54 18.08 ; 
            RECT 55.16 24.655 55.54 25.035 ; 
            RECT 55.16 29.76 55.54 30.14 ; 
            RECT 55.16 36.765 55.54 37.145 ; 
            RECT 55.16 43.77 55.54 44.15 ; 
            RECT 55.16 46.22 55.54 46.6 ; 
            RECT 55.16 66.89 55.54 67.27 ; 
            RECT 55.16 73.995 55.54 74.375 ; 
            RECT 55.19 1.375 55.67 1.775 ; 
            RECT 55.19 1.375 63.95 1.775 ; 
            RECT 55.19 3.305 55.67 3.705 ; 
            RECT 55.19 3.305 67.55 3.705 ; 
            RECT 55.19 5.755 55.67 6.155 ; 
            RECT 55.19 5.755 63.95 6.155 ; 
            RECT 55.19 7.685 55.67 8.085 ; 
            RECT 55.19 7.685 67.55 8.085 ; 
            RECT 55.19 12.57 55.67 12.97 ; 
            RECT 55.19 12.57 63.95 12.97 ; 
            RECT 55.19 15.02 55.67 15.42 ; 
            RECT 55.19 15.02 59.15 15.42 ; 
            RECT 55.19 17.69 55.67 18.09 ; 
            RECT 55.19 17.69 62.75 18.09 ; 
            RECT 55.19 24.645 55.67 25.045 ; 
            RECT 55.19 24.645 68.75 25.045 ; 
            RECT 55.19 29.75 55.67 30.15 ; 
            RECT 55.19 29.75 68.75 30.15 ; 
            RECT 55.19 36.755 55.67 37.155 ; 
            RECT 55.19 36.755 68.75 37.155 ; 
            RECT 55.19 43.76 55.67 44.16 ; 
            RECT 55.19 43.76 68.75 44.16 ; 
            RECT 55.19 46.21 55.67 46.61 ; 
            RECT 55.19 46.21 61.55 46.61 ; 
            RECT 55.19 66.88 55.67 67.28 ; 
            RECT 55.19 66.88 60.35 67.28 ; 
            RECT 55.19 73.985 55.67 74.385 ; 
            RECT 55.19 73.985 66.35 74.385 ; 
            RECT 57.57 28.425 57.95 28.805 ; 
            RECT 57.57 56.555 57.95 56.935 ; 
            RECT 57.57 72.66 57.95 73.04 ; 
            RECT 58.77 15.03 59.15 15.41 ; 
            RECT 58.77 16.865 59.15 17.245 ; 
            RECT 58.77 49.885 59.15 50.265 ; 
            RECT 59.97 6.415 60.35 6.795 ; 
            RECT 59.97 33.505 60.35 33.885 ; 
            RECT 59.97 40.51 60.35 40.89 ; 
            RECT 59.97 46.845 60.35 47.225 ; 
            RECT 59.97 66.265 60.35 66.645 ; 
            RECT 59.97 66.89 60.35 67.27 ; 
            RECT 61.17 2.665 61.55 3.045 ; 
            RECT 61.17 7.045 61.55 7.425 ; 
            RECT 61.17 35.455 61.55 35.835 ; 
            RECT 61.17 42.46 61.55 42.84 ; 
            RECT 61.17 46.22 61.55 46.6 ; 
            RECT 61.17 56.015 61.55 56.395 ; 
            RECT 62.37 15.865 62.75 16.245 ; 
            RECT 62.37 17.7 62.75 18.08 ; 
            RECT 62.37 63.22 62.75 63.6 ; 
            RECT 63.57 1.385 63.95 1.765 ; 
            RECT 63.57 5.765 63.95 6.145 ; 
            RECT 63.57 12.58 63.95 12.96 ; 
            RECT 64.77 7.695 65.15 8.075 ; 
            RECT 64.77 48.245 65.15 48.625 ; 
            RECT 64.77 65.565 65.15 65.945 ; 
            RECT 65.97 70.66 66.35 71.04 ; 
            RECT 65.97 73.995 66.35 74.375 ; 
            RECT 67.17 3.315 67.55 3.695 ; 
            RECT 67.17 47.545 67.55 47.925 ; 
            RECT 67.17 64.865 67.55 65.245 ; 
            RECT 68.37 11.195 68.75 11.575 ; 
            RECT 68.37 23.32 68.75 23.7 ; 
            RECT 68.37 24.655 68.75 25.035 ; 
            RECT 68.37 29.76 68.75 30.14 ; 
            RECT 68.37 36.765 68.75 37.145 ; 
            RECT 68.37 43.77 68.75 44.15 ; 
        LAYER met3 ;
            RECT 11.245 56.495 11.745 56.995 ; 
            RECT 11.245 56.495 12.745 56.995 ; 
            RECT 12.745 50.245 25.745 63.245 ; 
            RECT 18.995 46.785 19.495 47.285 ; 
            RECT 18.995 46.785 19.495 49.405 ; 
            RECT 18.995 64.085 19.495 66.705 ; 
            RECT 18.995 66.205 19.495 66.705 ; 
            RECT 27.745 49.525 42.185 63.965 ; 
            RECT 31.145 47.485 31.645 47.985 ; 
            RECT 31.145 47.485 31.645 48.685 ; 
            RECT 31.145 64.805 31.645 66.005 ; 
            RECT 31.145 65.505 31.645 66.005 ; 
            RECT 38.285 48.185 38.785 48.685 ; 
            RECT 38.285 64.805 38.785 65.305 ; 
            RECT 42.185 55.955 43.685 56.455 ; 
            RECT 43.185 55.955 43.685 56.455 ; 
            RECT 57.46 28.315 58.06 73.15 ; 
            RECT 57.51 28.365 58.01 28.865 ; 
            RECT 57.51 56.495 58.01 56.995 ; 
            RECT 57.51 72.6 58.01 73.1 ; 
            RECT 58.66 14.92 59.26 50.375 ; 
            RECT 58.71 14.97 59.21 15.47 ; 
            RECT 58.71 16.805 59.21 17.305 ; 
            RECT 58.71 49.825 59.21 50.325 ; 
            RECT 59.86 1.925 60.46 67.38 ; 
            RECT 59.91 6.355 60.41 6.855 ; 
            RECT 59.91 33.445 60.41 33.945 ; 
            RECT 59.91 40.45 60.41 40.95 ; 
            RECT 59.91 46.785 60.41 47.285 ; 
            RECT 59.91 66.205 60.41 66.705 ; 
            RECT 59.91 66.83 60.41 67.33 ; 
            RECT 61.06 2.555 61.66 56.505 ; 
            RECT 61.11 2.605 61.61 3.105 ; 
            RECT 61.11 6.985 61.61 7.485 ; 
            RECT 61.11 35.395 61.61 35.895 ; 
            RECT 61.11 42.4 61.61 42.9 ; 
            RECT 61.11 46.16 61.61 46.66 ; 
            RECT 61.11 55.955 61.61 56.455 ; 
            RECT 62.26 15.755 62.86 63.71 ; 
            RECT 62.31 15.805 62.81 16.305 ; 
            RECT 62.31 17.64 62.81 18.14 ; 
            RECT 62.31 63.16 62.81 63.66 ; 
            RECT 63.46 1.275 64.06 20.09 ; 
            RECT 63.51 1.325 64.01 1.825 ; 
            RECT 63.51 5.705 64.01 6.205 ; 
            RECT 63.51 12.52 64.01 13.02 ; 
            RECT 64.66 3.205 65.26 66.055 ; 
            RECT 64.71 7.635 65.21 8.135 ; 
            RECT 64.71 48.185 65.21 48.685 ; 
            RECT 64.71 65.505 65.21 66.005 ; 
            RECT 65.86 70.55 66.46 74.485 ; 
            RECT 65.91 70.6 66.41 71.1 ; 
            RECT 65.91 73.935 66.41 74.435 ; 
            RECT 67.06 3.205 67.66 66.055 ; 
            RECT 67.11 3.255 67.61 3.755 ; 
            RECT 67.11 47.485 67.61 47.985 ; 
            RECT 67.11 64.805 67.61 65.305 ; 
            RECT 68.26 11.085 68.86 44.26 ; 
            RECT 68.31 11.135 68.81 11.635 ; 
            RECT 68.31 23.26 68.81 23.76 ; 
            RECT 68.31 24.595 68.81 25.095 ; 
            RECT 68.31 29.7 68.81 30.2 ; 
            RECT 68.31 36.705 68.81 37.205 ; 
            RECT 68.31 43.71 68.81 44.21 ; 
        LAYER met4 ;
            RECT 13.245 50.745 25.245 62.745 ; 
            RECT 18.995 48.905 19.495 50.745 ; 
            RECT 18.995 62.745 19.495 64.585 ; 
            RECT 28.245 50.025 34.545 56.325 ; 
            RECT 28.245 57.165 34.545 63.465 ; 
            RECT 31.145 48.185 31.645 50.025 ; 
            RECT 31.145 63.465 31.645 65.305 ; 
            RECT 35.385 50.025 41.685 56.325 ; 
            RECT 35.385 57.165 41.685 63.465 ; 
            RECT 38.285 48.185 38.785 50.025 ; 
            RECT 38.285 63.465 38.785 65.305 ; 
    END 
END nq_cmfb 
END LIBRARY 

