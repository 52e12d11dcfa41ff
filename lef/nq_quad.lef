# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_quad
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 55.425 BY 29.7 ;
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 53.625 7.815 54.225 19.215 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 54.825 10.48 55.425 21.88 ; 
        END 
    END OUTP 
    PIN PG 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 5.05 13.215 5.65 16.48 ; 
        END 
    END PG 
    PIN PCAS 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.85 4.08 4.45 25.615 ; 
        END 
    END PCAS 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 6.25 6.45 6.85 23.25 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.25 6.45 7.85 23.25 ; 
        END 
    END INN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.775 28.475 52.15 28.925 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 2.6 26.65 50.325 27.1 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.775 0.775 52.15 1.225 ; 
            RECT 0.775 1.225 1.225 28.475 ; 
            RECT 0.775 28.475 52.15 28.925 ; 
            RECT 2.6 2.6 50.325 3.05 ; 
            RECT 2.6 3.05 3.05 26.65 ; 
            RECT 2.6 26.65 50.325 27.1 ; 
            RECT 8.715 6.95 15.055 7.28 ; 
            RECT 8.715 6.95 15.055 11.315 ; 
            RECT 8.715 12.985 15.055 17.35 ; 
            RECT 8.715 17.02 15.055 17.35 ; 
            RECT 8.715 18.385 15.055 22.75 ; 
            RECT 8.715 22.42 15.055 22.75 ; 
            RECT 15.335 7.585 15.625 11.315 ; 
            RECT 15.335 12.985 15.625 16.715 ; 
            RECT 15.335 18.385 15.625 22.115 ; 
            RECT 15.905 6.95 21.675 7.28 ; 
            RECT 15.905 17.02 21.675 17.35 ; 
            RECT 15.905 22.42 21.675 22.75 ; 
            RECT 21.955 7.585 22.245 11.315 ; 
            RECT 21.955 12.985 22.245 16.715 ; 
            RECT 21.955 18.385 22.245 22.115 ; 
            RECT 22.525 11.62 28.295 11.95 ; 
            RECT 22.525 12.35 28.295 12.68 ; 
            RECT 22.525 17.75 28.295 18.08 ; 
            RECT 25.265 4.205 25.555 5.895 ; 
            RECT 25.265 23.805 25.555 25.495 ; 
            RECT 25.835 6.22 31.605 6.55 ; 
            RECT 25.835 23.15 31.605 23.48 ; 
            RECT 28.575 7.585 28.865 11.315 ; 
            RECT 28.575 12.985 28.865 16.715 ; 
            RECT 28.575 18.385 28.865 22.115 ; 
            RECT 29.145 11.62 34.915 11.95 ; 
            RECT 29.145 12.35 34.915 12.68 ; 
            RECT 29.145 17.75 34.915 18.08 ; 
            RECT 31.885 4.205 32.175 5.895 ; 
            RECT 31.885 23.805 32.175 25.495 ; 
            RECT 35.195 7.585 35.485 11.315 ; 
            RECT 35.195 12.985 35.485 16.715 ; 
            RECT 35.195 18.385 35.485 22.115 ; 
            RECT 35.765 6.95 41.535 7.28 ; 
            RECT 35.765 17.02 41.535 17.35 ; 
            RECT 35.765 22.42 41.535 22.75 ; 
            RECT 41.815 7.585 42.105 11.315 ; 
            RECT 41.815 12.985 42.105 16.715 ; 
            RECT 41.815 18.385 42.105 22.115 ; 
            RECT 42.385 6.95 48.725 7.28 ; 
            RECT 42.385 6.95 48.725 11.315 ; 
            RECT 42.385 12.35 48.725 12.68 ; 
            RECT 42.385 12.35 48.725 16.715 ; 
            RECT 42.385 18.385 48.725 22.75 ; 
            RECT 42.385 22.42 48.725 22.75 ; 
            RECT 49.875 3.05 50.325 26.65 ; 
            RECT 51.7 1.225 52.15 28.475 ; 
        LAYER met1 ;
            RECT 0.775 0.775 52.15 1.225 ; 
            RECT 0.775 1.225 1.225 28.475 ; 
            RECT 2.6 2.6 50.325 3.05 ; 
            RECT 2.6 3.05 3.05 26.65 ; 
            RECT 6.39 6.24 41.495 7.26 ; 
            RECT 6.39 11.625 6.71 11.945 ; 
            RECT 6.39 11.64 41.495 11.93 ; 
            RECT 6.39 12.37 41.495 12.66 ; 
            RECT 6.39 17.025 6.71 17.345 ; 
            RECT 6.39 17.04 41.495 17.33 ; 
            RECT 6.39 17.77 41.495 18.06 ; 
            RECT 6.39 22.44 41.495 23.46 ; 
            RECT 6.39 22.79 6.71 23.11 ; 
            RECT 7.39 6.59 7.71 6.91 ; 
            RECT 7.39 12.355 7.71 12.675 ; 
            RECT 7.39 17.755 7.71 18.075 ; 
            RECT 8.7 7.685 9.02 11.215 ; 
            RECT 8.7 13.085 9.02 16.615 ; 
            RECT 8.7 18.485 9.02 22.015 ; 
            RECT 15.32 7.685 15.64 11.215 ; 
            RECT 15.32 13.085 15.64 16.615 ; 
            RECT 15.32 18.485 15.64 22.015 ; 
            RECT 21.94 7.685 22.26 11.215 ; 
            RECT 21.94 13.085 22.26 16.615 ; 
            RECT 21.94 18.485 22.26 22.015 ; 
            RECT 25.25 4.185 25.57 5.915 ; 
            RECT 25.25 23.785 25.57 25.515 ; 
            RECT 28.56 7.685 28.88 11.215 ; 
            RECT 28.56 13.085 28.88 16.615 ; 
            RECT 28.56 18.485 28.88 22.015 ; 
            RECT 31.87 4.185 32.19 5.915 ; 
            RECT 31.87 23.785 32.19 25.515 ; 
            RECT 35.18 7.685 35.5 11.215 ; 
            RECT 35.18 13.085 35.5 16.615 ; 
            RECT 35.18 18.485 35.5 22.015 ; 
            RECT 41.8 7.685 42.12 11.215 ; 
            RECT 41.8 13.085 42.12 16.615 ; 
            RECT 41.8 18.485 42.12 22.015 ; 
            RECT 48.42 7.685 48.74 11.215 ; 
            RECT 48.42 13.085 48.74 16.615 ; 
            RECT 48.42 18.485 48.74 22.015 ; 
            RECT 49.875 3.05 50.325 26.65 ; 
            RECT 49.94 4.41 50.26 5.69 ; 
            RECT 49.94 8.81 50.26 10.09 ; 
            RECT 49.94 14.21 50.26 15.49 ; 
            RECT 49.94 19.61 50.26 20.89 ; 
            RECT 49.94 24.01 50.26 25.29 ; 
            RECT 51.7 1.225 52.15 28.475 ; 
        LAYER met2 ;
            RECT 3.85 4.18 32.19 4.58 ; 
            RECT 3.85 5.515 32.19 5.915 ; 
            RECT 3.85 23.78 32.19 24.18 ; 
            RECT 3.85 25.115 32.19 25.515 ; 
            RECT 5.05 13.315 42.12 13.715 ; 
            RECT 5.05 15.98 42.12 16.38 ; 
            RECT 6.36 11.595 6.74 11.975 ; 
            RECT 6.36 16.995 6.74 17.375 ; 
            RECT 6.36 22.76 6.74 23.14 ; 
            RECT 7.36 6.56 7.74 6.94 ; 
            RECT 7.36 12.325 7.74 12.705 ; 
            RECT 7.36 17.725 7.74 18.105 ; 
            RECT 8.7 9.25 50.4 9.65 ; 
            RECT 8.7 14.65 50.4 15.05 ; 
            RECT 8.7 20.05 50.4 20.45 ; 
            RECT 15.32 10.58 55.425 10.98 ; 
            RECT 15.32 18.715 55.425 19.115 ; 
            RECT 25.25 4.85 50.4 5.25 ; 
            RECT 25.25 24.45 50.4 24.85 ; 
            RECT 28.56 7.915 55.425 8.315 ; 
            RECT 28.56 21.38 55.425 21.78 ; 
            RECT 49.94 4.41 50.26 5.69 ; 
            RECT 49.94 8.81 50.26 10.09 ; 
            RECT 49.94 14.21 50.26 15.49 ; 
            RECT 49.94 19.61 50.26 20.89 ; 
            RECT 49.94 24.01 50.26 25.29 ; 
        LAYER met3 ;
            RECT 6.3 11.535 6.8 12.035 ; 
            RECT 6.3 16.935 6.8 17.435 ; 
            RECT 6.3 22.7 6.8 23.2 ; 
            RECT 7.3 6.5 7.8 7 ; 
            RECT 7.3 12.265 7.8 12.765 ; 
            RECT 7.3 17.665 7.8 18.165 ; 
    END 
END nq_quad 
END LIBRARY 

