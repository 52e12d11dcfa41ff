# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_quad
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 55.425 BY 30.1 ;
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 53.625 24.12 54.225 25.32 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 54.825 23.12 55.425 25.32 ; 
        END 
    END OUTP 
    PIN PG 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 5.05 13.415 5.65 16.68 ; 
        END 
    END PG 
    PIN PCAS 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.85 4.08 4.45 26.015 ; 
        END 
    END PCAS 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 6.25 6.5 6.85 23.6 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.25 6.5 7.85 23.6 ; 
        END 
    END INN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.775 28.875 52.15 29.325 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 2.6 27.05 50.325 27.5 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.775 0.775 52.15 1.225 ; 
            RECT 0.775 1.225 1.225 28.875 ; 
            RECT 0.775 28.875 52.15 29.325 ; 
            RECT 2.6 2.6 50.325 3.05 ; 
            RECT 2.6 3.05 3.05 27.05 ; 
            RECT 2.6 27.05 50.325 27.5 ; 
            RECT 8.715 7.05 15.055 7.38 ; 
            RECT 8.715 7.05 15.055 11.415 ; 
            RECT 8.715 13.185 15.055 17.55 ; 
            RECT 8.715 17.22 15.055 17.55 ; 
            RECT 8.715 18.685 15.055 23.05 ; 
            RECT 8.715 22.72 15.055 23.05 ; 
            RECT 15.335 7.685 15.625 11.415 ; 
            RECT 15.335 13.185 15.625 16.915 ; 
            RECT 15.335 18.685 15.625 22.415 ; 
            RECT 15.905 7.05 21.675 7.38 ; 
            RECT 15.905 17.22 21.675 17.55 ; 
            RECT 15.905 22.72 21.675 23.05 ; 
            RECT 21.955 7.685 22.245 11.415 ; 
            RECT 21.955 13.185 22.245 16.915 ; 
            RECT 21.955 18.685 22.245 22.415 ; 
            RECT 22.525 11.72 28.295 12.05 ; 
            RECT 22.525 12.55 28.295 12.88 ; 
            RECT 22.525 18.05 28.295 18.38 ; 
            RECT 25.265 4.205 25.555 5.895 ; 
            RECT 25.265 24.205 25.555 25.895 ; 
            RECT 25.835 6.22 31.605 6.55 ; 
            RECT 25.835 23.55 31.605 23.88 ; 
            RECT 28.575 7.685 28.865 11.415 ; 
            RECT 28.575 13.185 28.865 16.915 ; 
            RECT 28.575 18.685 28.865 22.415 ; 
            RECT 29.145 11.72 34.915 12.05 ; 
            RECT 29.145 12.55 34.915 12.88 ; 
            RECT 29.145 18.05 34.915 18.38 ; 
            RECT 31.885 4.205 32.175 5.895 ; 
            RECT 31.885 24.205 32.175 25.895 ; 
            RECT 35.195 7.685 35.485 11.415 ; 
            RECT 35.195 13.185 35.485 16.915 ; 
            RECT 35.195 18.685 35.485 22.415 ; 
            RECT 35.765 7.05 41.535 7.38 ; 
            RECT 35.765 17.22 41.535 17.55 ; 
            RECT 35.765 22.72 41.535 23.05 ; 
            RECT 41.815 7.685 42.105 11.415 ; 
            RECT 41.815 13.185 42.105 16.915 ; 
            RECT 41.815 18.685 42.105 22.415 ; 
            RECT 42.385 7.05 48.725 7.38 ; 
            RECT 42.385 7.05 48.725 11.415 ; 
            RECT 42.385 12.55 48.725 12.88 ; 
            RECT 42.385 12.55 48.725 16.915 ; 
            RECT 42.385 18.685 48.725 23.05 ; 
            RECT 42.385 22.72 48.725 23.05 ; 
            RECT 49.875 3.05 50.325 27.05 ; 
            RECT 51.7 1.225 52.15 28.875 ; 
        LAYER met1 ;
            RECT 0.775 0.775 52.15 1.225 ; 
            RECT 0.775 1.225 1.225 28.875 ; 
            RECT 2.6 2.6 50.325 3.05 ; 
            RECT 2.6 3.05 3.05 27.05 ; 
            RECT 2.6 12.23 41.495 12.37 ; 
            RECT 2.6 17.73 41.495 17.87 ; 
            RECT 6.39 6.24 41.495 7.36 ; 
            RECT 6.39 11.725 6.71 12.045 ; 
            RECT 6.39 11.74 41.495 12.03 ; 
            RECT 6.39 12.57 41.495 12.86 ; 
            RECT 6.39 17.225 6.71 17.545 ; 
            RECT 6.39 17.24 41.495 17.53 ; 
            RECT 6.39 18.07 41.495 18.36 ; 
            RECT 6.39 22.74 41.495 23.86 ; 
            RECT 6.39 23.14 6.71 23.46 ; 
            RECT 7.39 6.64 7.71 6.96 ; 
            RECT 7.39 12.555 7.71 12.875 ; 
            RECT 7.39 18.055 7.71 18.375 ; 
            RECT 8.7 7.785 9.02 11.315 ; 
            RECT 8.7 13.285 9.02 16.815 ; 
            RECT 8.7 18.785 9.02 22.315 ; 
            RECT 15.32 7.785 15.64 11.315 ; 
            RECT 15.32 13.285 15.64 16.815 ; 
            RECT 15.32 18.785 15.64 22.315 ; 
            RECT 21.94 7.785 22.26 11.315 ; 
            RECT 21.94 13.285 22.26 16.815 ; 
            RECT 21.94 18.785 22.26 22.315 ; 
            RECT 25.25 4.185 25.57 5.915 ; 
            RECT 25.25 24.185 25.57 25.915 ; 
            RECT 28.56 7.785 28.88 11.315 ; 
            RECT 28.56 13.285 28.88 16.815 ; 
            RECT 28.56 18.785 28.88 22.315 ; 
            RECT 31.87 4.185 32.19 5.915 ; 
            RECT 31.87 24.185 32.19 25.915 ; 
            RECT 35.18 7.785 35.5 11.315 ; 
            RECT 35.18 13.285 35.5 16.815 ; 
            RECT 35.18 18.785 35.5 22.315 ; 
            RECT 41.8 7.785 42.12 11.315 ; 
            RECT 41.8 13.285 42.12 16.815 ; 
            RECT 41.8 18.785 42.12 22.315 ; 
            RECT 48.42 7.785 48.74 11.315 ; 
            RECT 48.42 13.285 48.74 16.815 ; 
            RECT 48.42 18.785 48.74 22.315 ; 
            RECT 49.875 3.05 50.325 27.05 ; 
            RECT 49.94 4.41 50.26 5.69 ; 
            RECT 49.94 8.91 50.26 10.19 ; 
            RECT 49.94 14.41 50.26 15.69 ; 
            RECT 49.94 19.91 50.26 21.19 ; 
            RECT 49.94 24.41 50.26 25.69 ; 
            RECT 51.7 1.225 52.15 28.875 ; 
        LAYER met2 ;
            RECT 3.85 4.18 32.19 4.58 ; 
            RECT 3.85 5.515 32.19 5.915 ; 
            RECT 3.85 24.18 32.19 24.58 ; 
            RECT 3.85 25.515 32.19 25.915 ; 
            RECT 5.05 13.515 42.12 13.915 ; 
            RECT 5.05 16.18 42.12 16.58 ; 
            RECT 6.36 11.695 6.74 12.075 ; 
            RECT 6.36 17.195 6.74 17.575 ; 
            RECT 6.36 23.11 6.74 23.49 ; 
            RECT 7.36 6.61 7.74 6.99 ; 
            RECT 7.36 12.525 7.74 12.905 ; 
            RECT 7.36 18.025 7.74 18.405 ; 
            RECT 8.7 9.35 50.4 9.75 ; 
            RECT 8.7 14.85 50.4 15.25 ; 
            RECT 8.7 20.35 50.4 20.75 ; 
            RECT 15.32 10.68 55.425 11.08 ; 
            RECT 15.32 19.015 55.425 19.415 ; 
            RECT 25.25 4.85 50.4 5.25 ; 
            RECT 25.25 24.85 50.4 25.25 ; 
            RECT 28.56 8.015 55.425 8.415 ; 
            RECT 28.56 21.68 55.425 22.08 ; 
            RECT 49.94 4.41 50.26 5.69 ; 
            RECT 49.94 8.91 50.26 10.19 ; 
            RECT 49.94 14.41 50.26 15.69 ; 
            RECT 49.94 19.91 50.26 21.19 ; 
            RECT 49.94 24.41 50.26 25.69 ; 
            RECT 53.725 22.22 54.125 24.62 ; 
            RECT 53.725 22.22 55.325 22.62 ; 
            RECT 53.735 24.23 54.115 24.61 ; 
            RECT 54.935 22.23 55.315 22.61 ; 
        LAYER met3 ;
            RECT 6.3 11.635 6.8 12.135 ; 
            RECT 6.3 17.135 6.8 17.635 ; 
            RECT 6.3 23.05 6.8 23.55 ; 
            RECT 7.3 6.55 7.8 7.05 ; 
            RECT 7.3 12.465 7.8 12.965 ; 
            RECT 7.3 17.965 7.8 18.465 ; 
            RECT 53.625 10.58 54.225 23.72 ; 
            RECT 53.625 23.12 55.425 23.72 ; 
            RECT 53.675 24.17 54.175 24.67 ; 
            RECT 54.825 7.915 55.425 22.72 ; 
            RECT 54.875 22.17 55.375 22.67 ; 
    END 
END nq_quad 
END LIBRARY 

