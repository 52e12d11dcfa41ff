# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_quad
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 52.825 BY 16.17 ;
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 51.025 4.665 51.625 9.565 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 52.225 6.6 52.825 11.5 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 4.85 3.85 5.45 12.32 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 7.885 1.2 8.285 ; 
        END 
    END INN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.775 14.945 49.55 15.395 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 3.6 13.12 47.725 13.57 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.775 0.775 49.55 1.225 ; 
            RECT 1.775 1.225 2.225 14.945 ; 
            RECT 1.775 14.945 49.55 15.395 ; 
            RECT 3.6 2.6 47.725 3.05 ; 
            RECT 3.6 3.05 4.05 13.12 ; 
            RECT 3.6 13.12 47.725 13.57 ; 
            RECT 7.315 3.985 13.385 4.315 ; 
            RECT 7.315 3.985 13.385 7.29 ; 
            RECT 7.315 8.88 13.385 12.185 ; 
            RECT 7.315 11.855 13.385 12.185 ; 
            RECT 13.735 4.58 14.025 7.29 ; 
            RECT 13.735 8.88 14.025 11.59 ; 
            RECT 14.375 7.555 19.805 7.885 ; 
            RECT 14.375 11.855 19.805 12.185 ; 
            RECT 20.155 4.58 20.445 7.29 ; 
            RECT 20.155 8.88 20.445 11.59 ; 
            RECT 20.795 3.985 26.225 4.315 ; 
            RECT 20.795 8.285 26.225 8.615 ; 
            RECT 26.575 4.58 26.865 7.29 ; 
            RECT 26.575 8.88 26.865 11.59 ; 
            RECT 27.215 3.985 32.645 4.315 ; 
            RECT 27.215 8.285 32.645 8.615 ; 
            RECT 32.995 4.58 33.285 7.29 ; 
            RECT 32.995 8.88 33.285 11.59 ; 
            RECT 33.635 7.555 39.065 7.885 ; 
            RECT 33.635 11.855 39.065 12.185 ; 
            RECT 39.415 4.58 39.705 7.29 ; 
            RECT 39.415 8.88 39.705 11.59 ; 
            RECT 40.055 3.985 46.125 4.315 ; 
            RECT 40.055 3.985 46.125 7.29 ; 
            RECT 40.055 8.88 46.125 12.185 ; 
            RECT 40.055 11.855 46.125 12.185 ; 
            RECT 47.275 3.05 47.725 13.12 ; 
            RECT 49.1 1.225 49.55 14.945 ; 
        LAYER met1 ;
            RECT 1.775 0.775 49.55 1.225 ; 
            RECT 1.775 1.225 2.225 14.945 ; 
            RECT 3.6 2.6 47.725 3.05 ; 
            RECT 3.6 3.05 4.05 13.12 ; 
            RECT 4.99 3.99 5.31 4.31 ; 
            RECT 4.99 4.005 32.595 4.295 ; 
            RECT 4.99 11.86 5.31 12.18 ; 
            RECT 4.99 11.875 39.015 12.165 ; 
            RECT 5.99 7.575 39.015 8.595 ; 
            RECT 5.99 7.925 6.31 8.245 ; 
            RECT 7.3 4.53 7.62 7.34 ; 
            RECT 7.3 8.83 7.62 11.64 ; 
            RECT 13.72 4.53 14.04 7.34 ; 
            RECT 13.72 8.83 14.04 11.64 ; 
            RECT 20.14 4.53 20.46 7.34 ; 
            RECT 20.14 8.83 20.46 11.64 ; 
            RECT 26.56 4.53 26.88 7.34 ; 
            RECT 26.56 8.83 26.88 11.64 ; 
            RECT 32.98 4.53 33.3 7.34 ; 
            RECT 32.98 8.83 33.3 11.64 ; 
            RECT 39.4 4.53 39.72 7.34 ; 
            RECT 39.4 8.83 39.72 11.64 ; 
            RECT 45.82 4.53 46.14 7.34 ; 
            RECT 45.82 8.83 46.14 11.64 ; 
            RECT 47.275 3.05 47.725 13.12 ; 
            RECT 47.34 5.775 47.66 6.095 ; 
            RECT 47.34 10.075 47.66 10.395 ; 
            RECT 49.1 1.225 49.55 14.945 ; 
        LAYER met2 ;
            RECT 0 7.885 6.15 8.285 ; 
            RECT 4.96 3.96 5.34 4.34 ; 
            RECT 4.96 11.83 5.34 12.21 ; 
            RECT 5.96 7.895 6.34 8.275 ; 
            RECT 7.3 5.735 47.8 6.135 ; 
            RECT 7.3 10.035 47.8 10.435 ; 
            RECT 13.72 6.7 52.825 7.1 ; 
            RECT 13.72 9.065 51.625 9.465 ; 
            RECT 26.56 4.765 51.625 5.165 ; 
            RECT 26.56 11 52.825 11.4 ; 
            RECT 47.31 5.745 47.69 6.125 ; 
            RECT 47.31 10.045 47.69 10.425 ; 
        LAYER met3 ;
            RECT 4.9 3.9 5.4 4.4 ; 
            RECT 4.9 11.77 5.4 12.27 ; 
    END 
END nq_quad 
END LIBRARY 

