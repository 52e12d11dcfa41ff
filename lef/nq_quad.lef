# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_quad
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 54.025 BY 18.37 ;
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 52.225 4.85 52.825 10.85 ; 
        END 
    END OUTN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 53.425 7.515 54.025 13.515 ; 
        END 
    END OUTP 
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 4.85 3.85 5.45 14.52 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 8.985 1.2 9.385 ; 
        END 
    END INN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.775 17.145 50.75 17.595 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 3.6 15.32 48.925 15.77 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.775 0.775 50.75 1.225 ; 
            RECT 1.775 1.225 2.225 17.145 ; 
            RECT 1.775 17.145 50.75 17.595 ; 
            RECT 3.6 2.6 48.925 3.05 ; 
            RECT 3.6 3.05 4.05 15.32 ; 
            RECT 3.6 15.32 48.925 15.77 ; 
            RECT 7.315 3.985 13.655 4.315 ; 
            RECT 7.315 3.985 13.655 8.35 ; 
            RECT 7.315 10.02 13.655 14.385 ; 
            RECT 7.315 14.055 13.655 14.385 ; 
            RECT 13.935 4.62 14.225 8.35 ; 
            RECT 13.935 10.02 14.225 13.75 ; 
            RECT 14.505 8.655 20.275 8.985 ; 
            RECT 14.505 14.055 20.275 14.385 ; 
            RECT 20.555 4.62 20.845 8.35 ; 
            RECT 20.555 10.02 20.845 13.75 ; 
            RECT 21.125 3.985 26.895 4.315 ; 
            RECT 21.125 9.385 26.895 9.715 ; 
            RECT 27.175 4.62 27.465 8.35 ; 
            RECT 27.175 10.02 27.465 13.75 ; 
            RECT 27.745 3.985 33.515 4.315 ; 
            RECT 27.745 9.385 33.515 9.715 ; 
            RECT 33.795 4.62 34.085 8.35 ; 
            RECT 33.795 10.02 34.085 13.75 ; 
            RECT 34.365 8.655 40.135 8.985 ; 
            RECT 34.365 14.055 40.135 14.385 ; 
            RECT 40.415 4.62 40.705 8.35 ; 
            RECT 40.415 10.02 40.705 13.75 ; 
            RECT 40.985 3.985 47.325 4.315 ; 
            RECT 40.985 3.985 47.325 8.35 ; 
            RECT 40.985 10.02 47.325 14.385 ; 
            RECT 40.985 14.055 47.325 14.385 ; 
            RECT 48.475 3.05 48.925 15.32 ; 
            RECT 50.3 1.225 50.75 17.145 ; 
        LAYER met1 ;
            RECT 1.775 0.775 50.75 1.225 ; 
            RECT 1.775 1.225 2.225 17.145 ; 
            RECT 3.6 2.6 48.925 3.05 ; 
            RECT 3.6 3.05 4.05 15.32 ; 
            RECT 4.99 3.99 5.31 4.31 ; 
            RECT 4.99 4.005 33.475 4.295 ; 
            RECT 4.99 14.06 5.31 14.38 ; 
            RECT 4.99 14.075 40.095 14.365 ; 
            RECT 5.99 8.675 40.095 9.695 ; 
            RECT 5.99 9.025 6.31 9.345 ; 
            RECT 7.3 4.72 7.62 8.25 ; 
            RECT 7.3 10.12 7.62 13.65 ; 
            RECT 13.92 4.72 14.24 8.25 ; 
            RECT 13.92 10.12 14.24 13.65 ; 
            RECT 20.54 4.72 20.86 8.25 ; 
            RECT 20.54 10.12 20.86 13.65 ; 
            RECT 27.16 4.72 27.48 8.25 ; 
            RECT 27.16 10.12 27.48 13.65 ; 
            RECT 33.78 4.72 34.1 8.25 ; 
            RECT 33.78 10.12 34.1 13.65 ; 
            RECT 40.4 4.72 40.72 8.25 ; 
            RECT 40.4 10.12 40.72 13.65 ; 
            RECT 47.02 4.72 47.34 8.25 ; 
            RECT 47.02 10.12 47.34 13.65 ; 
            RECT 48.475 3.05 48.925 15.32 ; 
            RECT 48.54 6.325 48.86 6.645 ; 
            RECT 48.54 11.725 48.86 12.045 ; 
            RECT 50.3 1.225 50.75 17.145 ; 
        LAYER met2 ;
            RECT 0 8.985 6.15 9.385 ; 
            RECT 4.96 3.96 5.34 4.34 ; 
            RECT 4.96 14.03 5.34 14.41 ; 
            RECT 5.96 8.995 6.34 9.375 ; 
            RECT 7.3 6.285 49 6.685 ; 
            RECT 7.3 11.685 49 12.085 ; 
            RECT 13.92 7.615 54.025 8.015 ; 
            RECT 13.92 10.35 54.025 10.75 ; 
            RECT 27.16 4.95 54.025 5.35 ; 
            RECT 27.16 13.015 54.025 13.415 ; 
            RECT 48.51 6.295 48.89 6.675 ; 
            RECT 48.51 11.695 48.89 12.075 ; 
        LAYER met3 ;
            RECT 4.9 3.9 5.4 4.4 ; 
            RECT 4.9 13.97 5.4 14.47 ; 
    END 
END nq_quad 
END LIBRARY 

