# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_quad
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 53.025 BY 18.37 ;
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 51.225 4.85 51.825 10.85 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 52.425 7.515 53.025 13.515 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.85 3.85 4.45 14.52 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 4.85 3.85 5.45 14.52 ; 
        END 
    END INN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.775 17.145 49.75 17.595 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 2.6 15.32 47.925 15.77 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.775 0.775 49.75 1.225 ; 
            RECT 0.775 1.225 1.225 17.145 ; 
            RECT 0.775 17.145 49.75 17.595 ; 
            RECT 2.6 2.6 47.925 3.05 ; 
            RECT 2.6 3.05 3.05 15.32 ; 
            RECT 2.6 15.32 47.925 15.77 ; 
            RECT 6.315 3.985 12.655 4.315 ; 
            RECT 6.315 3.985 12.655 8.35 ; 
            RECT 6.315 10.02 12.655 14.385 ; 
            RECT 6.315 14.055 12.655 14.385 ; 
            RECT 12.935 4.62 13.225 8.35 ; 
            RECT 12.935 10.02 13.225 13.75 ; 
            RECT 13.505 3.985 19.275 4.315 ; 
            RECT 13.505 14.055 19.275 14.385 ; 
            RECT 19.555 4.62 19.845 8.35 ; 
            RECT 19.555 10.02 19.845 13.75 ; 
            RECT 20.125 8.655 25.895 8.985 ; 
            RECT 20.125 9.385 25.895 9.715 ; 
            RECT 26.175 4.62 26.465 8.35 ; 
            RECT 26.175 10.02 26.465 13.75 ; 
            RECT 26.745 8.655 32.515 8.985 ; 
            RECT 26.745 9.385 32.515 9.715 ; 
            RECT 32.795 4.62 33.085 8.35 ; 
            RECT 32.795 10.02 33.085 13.75 ; 
            RECT 33.365 3.985 39.135 4.315 ; 
            RECT 33.365 14.055 39.135 14.385 ; 
            RECT 39.415 4.62 39.705 8.35 ; 
            RECT 39.415 10.02 39.705 13.75 ; 
            RECT 39.985 3.985 46.325 4.315 ; 
            RECT 39.985 3.985 46.325 8.35 ; 
            RECT 39.985 10.02 46.325 14.385 ; 
            RECT 39.985 14.055 46.325 14.385 ; 
            RECT 47.475 3.05 47.925 15.32 ; 
            RECT 49.3 1.225 49.75 17.145 ; 
        LAYER met1 ;
            RECT 0.775 0.775 49.75 1.225 ; 
            RECT 0.775 1.225 1.225 17.145 ; 
            RECT 2.6 2.6 47.925 3.05 ; 
            RECT 2.6 3.05 3.05 15.32 ; 
            RECT 3.99 4.005 39.095 4.295 ; 
            RECT 3.99 8.66 4.31 8.98 ; 
            RECT 3.99 8.675 39.095 8.965 ; 
            RECT 3.99 9.405 39.095 9.695 ; 
            RECT 3.99 14.06 4.31 14.38 ; 
            RECT 3.99 14.075 39.095 14.365 ; 
            RECT 4.99 3.99 5.31 4.31 ; 
            RECT 4.99 9.39 5.31 9.71 ; 
            RECT 6.3 4.72 6.62 8.25 ; 
            RECT 6.3 10.12 6.62 13.65 ; 
            RECT 12.92 4.72 13.24 8.25 ; 
            RECT 12.92 10.12 13.24 13.65 ; 
            RECT 19.54 4.72 19.86 8.25 ; 
            RECT 19.54 10.12 19.86 13.65 ; 
            RECT 26.16 4.72 26.48 8.25 ; 
            RECT 26.16 10.12 26.48 13.65 ; 
            RECT 32.78 4.72 33.1 8.25 ; 
            RECT 32.78 10.12 33.1 13.65 ; 
            RECT 39.4 4.72 39.72 8.25 ; 
            RECT 39.4 10.12 39.72 13.65 ; 
            RECT 46.02 4.72 46.34 8.25 ; 
            RECT 46.02 10.12 46.34 13.65 ; 
            RECT 47.475 3.05 47.925 15.32 ; 
            RECT 47.54 5.845 47.86 7.125 ; 
            RECT 47.54 11.245 47.86 12.525 ; 
            RECT 49.3 1.225 49.75 17.145 ; 
        LAYER met2 ;
            RECT 3.96 8.63 4.34 9.01 ; 
            RECT 3.96 14.03 4.34 14.41 ; 
            RECT 4.96 3.96 5.34 4.34 ; 
            RECT 4.96 9.36 5.34 9.74 ; 
            RECT 6.3 6.285 48 6.685 ; 
            RECT 6.3 11.685 48 12.085 ; 
            RECT 12.92 7.615 53.025 8.015 ; 
            RECT 12.92 10.35 53.025 10.75 ; 
            RECT 26.16 4.95 53.025 5.35 ; 
            RECT 26.16 13.015 53.025 13.415 ; 
            RECT 47.54 5.845 47.86 7.125 ; 
            RECT 47.54 11.245 47.86 12.525 ; 
        LAYER met3 ;
            RECT 3.9 8.57 4.4 9.07 ; 
            RECT 3.9 13.97 4.4 14.47 ; 
            RECT 4.9 3.9 5.4 4.4 ; 
            RECT 4.9 9.3 5.4 9.8 ; 
    END 
END nq_quad 
END LIBRARY 

