# Written by nqgen from its cell description; do not edit.
VERSION 5.8 ; 
MACRO nq_cmfb
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 72.545 BY 77.72 ;
    PIN CMT 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 62.315 38.345 62.915 39.545 ; 
        END 
    END CMT 
    PIN VC 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 63.515 18.945 64.115 20.145 ; 
        END 
    END VC 
    PIN OUTP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 64.715 40.69 65.315 41.89 ; 
        END 
    END OUTP 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 65.915 73.34 66.515 74.54 ; 
        END 
    END IBIAS 
    PIN OUTN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 67.115 40.69 67.715 41.89 ; 
        END 
    END OUTN 
    PIN TRACK 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 68.315 66.235 68.915 67.435 ; 
        END 
    END TRACK 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 2.03 75.24 56.815 75.69 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 77.09 72.365 77.54 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 72.365 0.63 ; 
            RECT 0.18 0.63 0.63 77.09 ; 
            RECT 0.18 77.09 72.365 77.54 ; 
            RECT 0.63 5.065 71.915 5.515 ; 
            RECT 0.63 10.185 71.915 10.635 ; 
            RECT 0.63 14.565 71.915 15.015 ; 
            RECT 0.63 18.945 71.915 19.395 ; 
            RECT 2.03 20.795 56.815 21.245 ; 
            RECT 2.03 21.245 2.48 75.24 ; 
            RECT 2.03 75.24 56.815 75.69 ; 
            RECT 2.48 43.915 56.365 44.365 ; 
            RECT 2.48 49.02 56.365 49.47 ; 
            RECT 2.48 54.125 56.365 54.575 ; 
            RECT 2.48 61.13 56.365 61.58 ; 
            RECT 2.48 68.135 56.365 68.585 ; 
            RECT 3.57 10.41 3.86 12.6 ; 
            RECT 3.57 12.095 15.97 13.73 ; 
            RECT 3.57 13.4 15.97 13.73 ; 
            RECT 3.57 14.79 3.86 16.98 ; 
            RECT 3.57 16.475 15.97 18.11 ; 
            RECT 3.57 17.78 15.97 18.11 ; 
            RECT 3.57 54.35 3.86 57.845 ; 
            RECT 3.57 55.395 15.97 55.725 ; 
            RECT 3.57 55.395 15.97 59.71 ; 
            RECT 3.57 61.355 3.86 64.85 ; 
            RECT 3.57 62.4 15.97 62.73 ; 
            RECT 3.57 62.4 15.97 66.715 ; 
            RECT 16.19 12.095 16.48 13.105 ; 
            RECT 16.19 16.475 16.48 17.485 ; 
            RECT 16.19 55.98 16.48 59.71 ; 
            RECT 16.19 62.985 16.48 66.715 ; 
            RECT 16.7 11.47 28.59 11.8 ; 
            RECT 16.7 17.78 28.59 18.11 ; 
            RECT 16.7 59.965 28.59 60.295 ; 
            RECT 16.7 66.97 28.59 67.3 ; 
            RECT 17.09 49.245 17.38 51.79 ; 
            RECT 17.09 50.29 21.41 50.62 ; 
            RECT 17.09 50.29 21.41 52.635 ; 
            RECT 21.71 50.945 22 52.635 ; 
            RECT 22.3 52.96 26.03 53.29 ; 
            RECT 26.33 44.14 26.62 46.685 ; 
            RECT 26.33 45.185 30.65 45.515 ; 
            RECT 26.33 45.185 30.65 47.53 ; 
            RECT 26.33 49.245 26.62 51.79 ; 
            RECT 26.33 50.945 26.62 52.635 ; 
            RECT 26.92 52.96 30.65 53.29 ; 
            RECT 28.81 10.41 29.1 12.6 ; 
            RECT 28.81 12.095 29.1 13.105 ; 
            RECT 28.81 14.79 29.1 16.98 ; 
            RECT 28.81 16.475 29.1 17.485 ; 
            RECT 28.81 54.35 29.1 57.845 ; 
            RECT 28.81 55.98 29.1 59.71 ; 
            RECT 28.81 61.355 29.1 64.85 ; 
            RECT 28.81 62.985 29.1 66.715 ; 
            RECT 28.83 68.36 29.12 71.905 ; 
            RECT 28.83 69.405 33.15 69.735 ; 
            RECT 28.83 69.405 33.15 73.77 ; 
            RECT 29.32 13.4 41.21 13.73 ; 
            RECT 29.32 15.85 41.21 16.18 ; 
            RECT 29.32 59.965 41.21 60.295 ; 
            RECT 29.32 66.97 41.21 67.3 ; 
            RECT 30.95 45.84 31.24 47.53 ; 
            RECT 30.95 50.945 31.24 52.635 ; 
            RECT 30.97 5.29 31.26 7.85 ; 
            RECT 30.97 7.005 33.27 9.35 ; 
            RECT 30.97 9.02 33.27 9.35 ; 
            RECT 31.54 47.855 35.27 48.185 ; 
            RECT 31.54 52.96 35.27 53.29 ; 
            RECT 33.45 70.04 33.74 73.77 ; 
            RECT 33.59 7.005 33.88 8.695 ; 
            RECT 34.04 74.075 37.77 74.405 ; 
            RECT 34.2 9.02 35.89 9.35 ; 
            RECT 35.57 44.14 35.86 46.685 ; 
            RECT 35.57 45.84 35.86 47.53 ; 
            RECT 35.57 49.245 35.86 51.79 ; 
            RECT 35.57 50.945 35.86 52.635 ; 
            RECT 36.16 47.855 39.89 48.185 ; 
            RECT 36.16 52.96 39.89 53.29 ; 
            RECT 36.21 5.29 36.5 7.85 ; 
            RECT 36.21 7.005 36.5 8.695 ; 
            RECT 36.82 6.35 38.51 6.68 ; 
            RECT 38.07 68.36 38.36 71.905 ; 
            RECT 38.07 70.04 38.36 73.77 ; 
            RECT 38.66 74.075 42.39 74.405 ; 
            RECT 38.83 7.005 39.12 8.695 ; 
            RECT 39.44 7.005 41.74 9.35 ; 
            RECT 39.44 9.02 41.74 9.35 ; 
            RECT 40.19 45.84 40.48 47.53 ; 
            RECT 40.19 50.945 40.48 52.635 ; 
            RECT 40.78 47.855 44.51 48.185 ; 
            RECT 40.78 52.96 44.51 53.29 ; 
            RECT 41.43 12.095 41.72 13.105 ; 
            RECT 41.43 16.475 41.72 17.485 ; 
            RECT 41.43 55.98 41.72 59.71 ; 
            RECT 41.43 62.985 41.72 66.715 ; 
            RECT 41.45 5.29 41.74 7.85 ; 
            RECT 41.94 12.095 54.34 13.73 ; 
            RECT 41.94 13.4 54.34 13.73 ; 
            RECT 41.94 16.475 54.34 18.11 ; 
            RECT 41.94 17.78 54.34 18.11 ; 
            RECT 41.94 55.395 54.34 55.725 ; 
            RECT 41.94 55.395 54.34 59.71 ; 
            RECT 41.94 62.4 54.34 62.73 ; 
            RECT 41.94 62.4 54.34 66.715 ; 
            RECT 42.69 70.04 42.98 73.77 ; 
            RECT 43.28 69.405 47.6 69.735 ; 
            RECT 43.28 69.405 47.6 73.77 ; 
            RECT 43.57 5.29 43.86 7.85 ; 
            RECT 43.57 7.005 45.87 9.35 ; 
            RECT 43.57 9.02 45.87 9.35 ; 
            RECT 44.33 21.02 44.62 32.58 ; 
            RECT 44.33 22.725 45.62 43.08 ; 
            RECT 44.33 42.75 45.62 43.08 ; 
            RECT 44.81 44.14 45.1 46.685 ; 
            RECT 44.81 45.84 45.1 47.53 ; 
            RECT 44.81 49.245 45.1 51.79 ; 
            RECT 44.81 50.945 45.1 52.635 ; 
            RECT 45.4 47.855 49.13 48.185 ; 
            RECT 45.4 52.96 49.13 53.29 ; 
            RECT 45.95 22.725 46.24 42.435 ; 
            RECT 46.19 7.005 46.48 8.695 ; 
            RECT 46.57 42.75 47.24 43.08 ; 
            RECT 46.8 6.35 48.49 6.68 ; 
            RECT 47.31 68.36 47.6 71.905 ; 
            RECT 47.57 22.725 47.86 42.435 ; 
            RECT 48.19 22.08 48.86 22.41 ; 
            RECT 48.81 5.29 49.1 7.85 ; 
            RECT 48.81 7.005 49.1 8.695 ; 
            RECT 49.19 22.725 49.48 42.435 ; 
            RECT 49.42 9.02 51.11 9.35 ; 
            RECT 49.43 0.405 49.72 2.68 ; 
            RECT 49.43 1.665 49.72 3.695 ; 
            RECT 49.43 45.84 49.72 47.53 ; 
            RECT 49.43 50.945 49.72 52.635 ; 
            RECT 49.43 68.36 49.72 71.905 ; 
            RECT 49.43 70.04 49.72 73.77 ; 
            RECT 49.81 22.08 50.48 22.41 ; 
            RECT 50.02 3.9 53.75 4.23 ; 
            RECT 50.02 45.185 54.34 45.515 ; 
            RECT 50.02 45.185 54.34 47.53 ; 
            RECT 50.02 50.29 54.34 50.62 ; 
            RECT 50.02 50.29 54.34 52.635 ; 
            RECT 50.02 74.075 53.75 74.405 ; 
            RECT 50.81 22.725 51.1 42.435 ; 
            RECT 51.43 7.005 51.72 8.695 ; 
            RECT 51.43 42.75 52.1 43.08 ; 
            RECT 52.04 7.005 54.34 9.35 ; 
            RECT 52.04 9.02 54.34 9.35 ; 
            RECT 52.43 22.725 52.72 42.435 ; 
            RECT 53.05 22.725 54.34 43.08 ; 
            RECT 53.05 42.75 54.34 43.08 ; 
            RECT 54.05 1.665 54.34 3.695 ; 
            RECT 54.05 5.29 54.34 7.85 ; 
            RECT 54.05 10.41 54.34 12.6 ; 
            RECT 54.05 14.79 54.34 16.98 ; 
            RECT 54.05 21.02 54.34 32.58 ; 
            RECT 54.05 44.14 54.34 46.685 ; 
            RECT 54.05 49.245 54.34 51.79 ; 
            RECT 54.05 54.35 54.34 57.845 ; 
            RECT 54.05 61.355 54.34 64.85 ; 
            RECT 54.05 70.04 54.34 73.77 ; 
            RECT 56.365 21.245 56.815 75.24 ; 
            RECT 71.915 0.63 72.365 77.09 ; 
        LAYER met1 ;
            RECT 0.18 0.18 72.365 0.63 ; 
            RECT 0.18 0.63 0.63 77.09 ; 
            RECT 0.245 32.42 0.565 32.74 ; 
            RECT 0.63 5.065 71.915 5.515 ; 
            RECT 0.63 10.185 71.915 10.635 ; 
            RECT 0.63 14.565 71.915 15.015 ; 
            RECT 0.63 18.945 71.915 19.395 ; 
            RECT 2.03 20.795 56.815 21.245 ; 
            RECT 2.03 21.245 2.48 75.24 ; 
            RECT 2.48 43.915 56.365 44.365 ; 
            RECT 2.48 49.02 56.365 49.47 ; 
            RECT 2.48 54.125 56.365 54.575 ; 
            RECT 2.48 61.13 56.365 61.58 ; 
            RECT 2.48 68.135 56.365 68.585 ; 
            RECT 3.555 12.095 3.875 13.105 ; 
            RECT 3.555 16.475 3.875 17.485 ; 
            RECT 3.555 56.08 3.875 59.61 ; 
            RECT 3.555 63.085 3.875 66.615 ; 
            RECT 16.175 12.095 16.495 13.105 ; 
            RECT 16.175 16.475 16.495 17.485 ; 
            RECT 16.175 56.08 16.495 59.61 ; 
            RECT 16.175 63.085 16.495 66.615 ; 
            RECT 16.74 11.49 55.405 11.78 ; 
            RECT 16.74 13.42 55.405 13.71 ; 
            RECT 16.74 17.8 55.405 18.09 ; 
            RECT 16.74 59.985 55.405 60.275 ; 
            RECT 16.74 66.99 55.405 67.28 ; 
            RECT 17.075 50.925 17.395 52.655 ; 
            RECT 21.695 50.925 22.015 52.655 ; 
            RECT 22.4 52.98 55.405 53.27 ; 
            RECT 26.315 45.82 26.635 47.55 ; 
            RECT 26.315 50.925 26.635 52.655 ; 
            RECT 28.795 12.095 29.115 13.105 ; 
            RECT 28.795 16.475 29.115 17.485 ; 
            RECT 28.795 56.08 29.115 59.61 ; 
            RECT 28.795 63.085 29.115 66.615 ; 
            RECT 28.815 70.14 29.135 73.67 ; 
            RECT 29.36 15.87 55.405 16.16 ; 
            RECT 30.935 45.82 31.255 47.55 ; 
            RECT 30.935 50.925 31.255 52.655 ; 
            RECT 30.955 6.985 31.275 8.715 ; 
            RECT 31.64 47.875 55.405 48.165 ; 
            RECT 33.435 70.14 33.755 73.67 ; 
            RECT 33.575 6.985 33.895 8.715 ; 
            RECT 34.14 74.095 55.405 74.385 ; 
            RECT 34.18 9.04 55.405 9.33 ; 
            RECT 35.555 45.82 35.875 47.55 ; 
            RECT 35.555 50.925 35.875 52.655 ; 
            RECT 36.195 6.985 36.515 8.715 ; 
            RECT 36.8 6.37 55.405 6.66 ; 
            RECT 38.055 70.14 38.375 73.67 ; 
            RECT 38.815 6.985 39.135 8.715 ; 
            RECT 40.175 45.82 40.495 47.55 ; 
            RECT 40.175 50.925 40.495 52.655 ; 
            RECT 41.415 12.095 41.735 13.105 ; 
            RECT 41.415 16.475 41.735 17.485 ; 
            RECT 41.415 56.08 41.735 59.61 ; 
            RECT 41.415 63.085 41.735 66.615 ; 
            RECT 41.435 6.985 41.755 8.715 ; 
            RECT 42.675 70.14 42.995 73.67 ; 
            RECT 43.555 6.985 43.875 8.715 ; 
            RECT 44.315 22.715 44.635 42.445 ; 
            RECT 44.795 45.82 45.115 47.55 ; 
            RECT 44.795 50.925 45.115 52.655 ; 
            RECT 45.935 22.715 46.255 42.445 ; 
            RECT 46.175 6.985 46.495 8.715 ; 
            RECT 46.58 42.77 55.405 43.06 ; 
            RECT 47.295 70.14 47.615 73.67 ; 
            RECT 47.555 22.715 47.875 42.445 ; 
            RECT 48.2 22.1 55.405 22.39 ; 
            RECT 48.795 6.985 49.115 8.715 ; 
            RECT 49.175 22.715 49.495 42.445 ; 
            RECT 49.415 1.635 49.735 3.725 ; 
            RECT 49.415 45.82 49.735 47.55 ; 
            RECT 49.415 50.925 49.735 52.655 ; 
            RECT 49.415 70.14 49.735 73.67 ; 
            RECT 50.12 3.92 55.405 4.21 ; 
            RECT 50.795 22.715 51.115 42.445 ; 
            RECT 51.415 6.985 51.735 8.715 ; 
            RECT 52.415 22.715 52.735 42.445 ; 
            RECT 54.035 1.635 54.355 3.725 ; 
            RECT 54.035 6.985 54.355 8.715 ; 
            RECT 54.035 12.095 54.355 13.105 ; 
            RECT 54.035 16.475 54.355 17.485 ; 
            RECT 54.035 22.715 54.355 42.445 ; 
            RECT 54.035 45.82 54.355 47.55 ; 
            RECT 54.035 50.925 54.355 52.655 ; 
            RECT 54.035 56.08 54.355 59.61 ; 
            RECT 54.035 63.085 54.355 66.615 ; 
            RECT 54.035 70.14 54.355 73.67 ; 
            RECT 55.245 3.905 55.565 4.225 ; 
            RECT 55.245 6.355 55.565 6.675 ; 
            RECT 55.245 9.025 55.565 9.345 ; 
            RECT 55.245 11.475 55.565 11.795 ; 
            RECT 55.245 13.405 55.565 13.725 ; 
            RECT 55.245 15.855 55.565 16.175 ; 
            RECT 55.245 17.785 55.565 18.105 ; 
            RECT 55.245 22.085 55.565 22.405 ; 
            RECT 55.245 42.755 55.565 43.075 ; 
            RECT 55.245 47.86 55.565 48.18 ; 
            RECT 55.245 52.965 55.565 53.285 ; 
            RECT 55.245 59.97 55.565 60.29 ; 
            RECT 55.245 66.975 55.565 67.295 ; 
            RECT 55.245 74.08 55.565 74.4 ; 
            RECT 56.365 21.245 56.815 75.24 ; 
            RECT 71.915 0.63 72.365 77.09 ; 
        LAYER met2 ;
            RECT 0.215 32.39 0.595 32.77 ; 
            RECT 0.245 32.38 11.74 32.78 ; 
            RECT 3.515 12.085 3.915 16.865 ; 
            RECT 3.515 12.085 55.725 12.485 ; 
            RECT 3.515 16.465 55.725 16.865 ; 
            RECT 11.36 32.39 11.74 32.77 ; 
            RECT 16.175 12.085 55.725 12.485 ; 
            RECT 16.175 12.715 55.725 13.115 ; 
            RECT 16.175 12.715 61.605 13.115 ; 
            RECT 16.175 16.465 55.725 16.865 ; 
            RECT 16.175 16.465 60.405 16.865 ; 
            RECT 16.175 17.095 55.725 17.495 ; 
            RECT 16.175 17.095 61.605 17.495 ; 
            RECT 16.175 56.67 55.725 57.07 ; 
            RECT 16.175 56.67 60.405 57.07 ; 
            RECT 16.175 58.62 55.725 59.02 ; 
            RECT 16.175 58.62 61.605 59.02 ; 
            RECT 16.175 63.675 55.725 64.075 ; 
            RECT 16.175 63.675 60.405 64.075 ; 
            RECT 16.175 65.625 55.725 66.025 ; 
            RECT 16.175 65.625 61.605 66.025 ; 
            RECT 19.11 22.67 60.405 23.07 ; 
            RECT 19.11 22.68 19.49 23.06 ; 
            RECT 19.11 42.09 60.405 42.49 ; 
            RECT 19.11 42.1 19.49 42.48 ; 
            RECT 21.695 51.59 55.725 51.99 ; 
            RECT 21.695 51.59 58.005 51.99 ; 
            RECT 30.935 46.485 55.725 46.885 ; 
            RECT 30.935 46.485 68.805 46.885 ; 
            RECT 31.26 23.37 67.605 23.77 ; 
            RECT 31.26 23.38 31.64 23.76 ; 
            RECT 31.26 41.39 67.605 41.79 ; 
            RECT 31.26 41.4 31.64 41.78 ; 
            RECT 33.435 70.705 55.725 71.105 ; 
            RECT 33.435 70.705 66.405 71.105 ; 
            RECT 33.575 7.15 55.725 7.55 ; 
            RECT 33.575 7.15 62.805 7.55 ; 
            RECT 38.4 24.07 67.605 24.47 ; 
            RECT 38.4 24.08 38.78 24.46 ; 
            RECT 38.4 40.69 67.605 41.09 ; 
            RECT 38.4 40.7 38.78 41.08 ; 
            RECT 38.815 8.15 55.725 8.55 ; 
            RECT 38.815 8.15 59.205 8.55 ; 
            RECT 43.3 31.84 61.605 32.24 ; 
            RECT 43.3 31.85 43.68 32.23 ; 
            RECT 45.935 25.71 55.725 26.11 ; 
            RECT 45.935 25.71 59.205 26.11 ; 
            RECT 47.555 32.38 55.725 32.78 ; 
            RECT 47.555 32.38 58.005 32.78 ; 
            RECT 49.175 39.045 55.725 39.445 ; 
            RECT 49.175 39.045 62.805 39.445 ; 
            RECT 54.035 2.48 55.725 2.88 ; 
            RECT 54.035 2.48 68.805 2.88 ; 
            RECT 54.035 72.705 55.725 73.105 ; 
            RECT 54.035 72.705 58.005 73.105 ; 
            RECT 55.215 3.875 55.595 4.255 ; 
            RECT 55.215 6.325 55.595 6.705 ; 
            RECT 55.215 8.995 55.595 9.375 ; 
            RECT 55.215 11.445 55.595 11.825 ; 
            RECT 55.215 13.375 55.595 13.755 ; 
            RECT 55.215 15.825 55.595 16.205 ; 
            RECT 55.215 17.755 55.595 18.135 ; 
            RECT 55.215 22.055 55.595 22.435 ; 
            RECT 55.215 42.725 55.595 43.105 ; 
            RECT 55.215 47.83 55.595 48.21 ; 
            RECT 55.215 52.935 55.595 53.315 ; 
            RECT 55.215 59.94 55.595 60.32 ; 
            RECT 55.215 66.945 55.595 67.325 ; 
            RECT 55.215 74.05 55.595 74.43 ; 
            RECT 55.245 3.865 55.725 4.265 ; 
            RECT 55.245 3.865 64.005 4.265 ; 
            RECT 55.245 6.315 55.725 6.715 ; 
            RECT 55.245 6.315 59.205 6.715 ; 
            RECT 55.245 8.985 55.725 9.385 ; 
            RECT 55.245 8.985 62.805 9.385 ; 
            RECT 55.245 11.435 55.725 11.835 ; 
            RECT 55.245 11.435 64.005 11.835 ; 
            RECT 55.245 13.365 55.725 13.765 ; 
            RECT 55.245 13.365 67.605 13.765 ; 
            RECT 55.245 15.815 55.725 16.215 ; 
            RECT 55.245 15.815 64.005 16.215 ; 
            RECT 55.245 17.745 55.725 18.145 ; 
            RECT 55.245 17.745 67.605 18.145 ; 
            RECT 55.245 22.045 55.725 22.445 ; 
            RECT 55.245 22.045 61.605 22.445 ; 
            RECT 55.245 42.715 55.725 43.115 ; 
            RECT 55.245 42.715 60.405 43.115 ; 
            RECT 55.245 47.82 55.725 48.22 ; 
            RECT 55.245 47.82 68.805 48.22 ; 
            RECT 55.245 52.925 55.725 53.325 ; 
            RECT 55.245 52.925 68.805 53.325 ; 
            RECT 55.245 59.93 55.725 60.33 ; 
            RECT 55.245 59.93 68.805 60.33 ; 
            RECT 55.245 66.935 55.725 67.335 ; 
            RECT 55.245 66.935 68.805 67.335 ; 
            RECT 55.245 74.04 55.725 74.44 ; 
            RECT 55.245 74.04 66.405 74.44 ; 
            RECT 57.625 32.39 58.005 32.77 ; 
            RECT 57.625 51.6 58.005 51.98 ; 
            RECT 57.625 72.715 58.005 73.095 ; 
            RECT 58.825 6.325 59.205 6.705 ; 
            RECT 58.825 8.16 59.205 8.54 ; 
            RECT 58.825 25.72 59.205 26.1 ; 
            RECT 60.025 16.475 60.405 16.855 ; 
            RECT 60.025 22.68 60.405 23.06 ; 
            RECT 60.025 42.1 60.405 42.48 ; 
            RECT 60.025 42.725 60.405 43.105 ; 
            RECT 60.025 56.68 60.405 57.06 ; 
            RECT 60.025 63.685 60.405 64.065 ; 
            RECT 61.225 12.725 61.605 13.105 ; 
            RECT 61.225 17.105 61.605 17.485 ; 
            RECT 61.225 22.055 61.605 22.435 ; 
            RECT 61.225 31.85 61.605 32.23 ; 
            RECT 61.225 58.63 61.605 59.01 ; 
            RECT 61.225 65.635 61.605 66.015 ; 
            RECT 62.425 7.16 62.805 7.54 ; 
            RECT 62.425 8.995 62.805 9.375 ; 
            RECT 62.425 39.055 62.805 39.435 ; 
            RECT 63.625 3.875 64.005 4.255 ; 
            RECT 63.625 11.445 64.005 11.825 ; 
            RECT 63.625 15.825 64.005 16.205 ; 
            RECT 64.825 13.375 65.205 13.755 ; 
            RECT 64.825 24.08 65.205 24.46 ; 
            RECT 64.825 41.4 65.205 41.78 ; 
            RECT 66.025 70.715 66.405 71.095 ; 
            RECT 66.025 74.05 66.405 74.43 ; 
            RECT 67.225 17.755 67.605 18.135 ; 
            RECT 67.225 23.38 67.605 23.76 ; 
            RECT 67.225 40.7 67.605 41.08 ; 
            RECT 68.425 2.49 68.805 2.87 ; 
            RECT 68.425 46.495 68.805 46.875 ; 
            RECT 68.425 47.83 68.805 48.21 ; 
            RECT 68.425 52.935 68.805 53.315 ; 
            RECT 68.425 59.94 68.805 60.32 ; 
            RECT 68.425 66.945 68.805 67.325 ; 
        LAYER met3 ;
            RECT 11.3 32.33 11.8 32.83 ; 
            RECT 11.3 32.33 12.8 32.83 ; 
            RECT 12.8 26.08 25.8 39.08 ; 
            RECT 19.05 22.62 19.55 23.12 ; 
            RECT 19.05 22.62 19.55 25.24 ; 
            RECT 19.05 39.92 19.55 42.54 ; 
            RECT 19.05 42.04 19.55 42.54 ; 
            RECT 27.8 25.36 42.24 39.8 ; 
            RECT 31.2 23.32 31.7 23.82 ; 
            RECT 31.2 23.32 31.7 24.52 ; 
            RECT 31.2 40.64 31.7 41.84 ; 
            RECT 31.2 41.34 31.7 41.84 ; 
            RECT 38.34 24.02 38.84 24.52 ; 
            RECT 38.34 40.64 38.84 41.14 ; 
            RECT 42.24 31.79 43.74 32.29 ; 
            RECT 43.24 31.79 43.74 32.29 ; 
            RECT 57.515 32.28 58.115 73.205 ; 
            RECT 57.565 32.33 58.065 32.83 ; 
            RECT 57.565 51.54 58.065 52.04 ; 
            RECT 57.565 72.655 58.065 73.155 ; 
            RECT 58.715 6.215 59.315 26.21 ; 
            RECT 58.765 6.265 59.265 6.765 ; 
            RECT 58.765 8.1 59.265 8.6 ; 
            RECT 58.765 25.66 59.265 26.16 ; 
            RECT 59.915 11.985 60.515 64.175 ; 
            RECT 59.965 16.415 60.465 16.915 ; 
            RECT 59.965 22.62 60.465 23.12 ; 
            RECT 59.965 42.04 60.465 42.54 ; 
            RECT 59.965 42.665 60.465 43.165 ; 
            RECT 59.965 56.62 60.465 57.12 ; 
            RECT 59.965 63.625 60.465 64.125 ; 
            RECT 61.115 12.615 61.715 66.125 ; 
            RECT 61.165 12.665 61.665 13.165 ; 
            RECT 61.165 17.045 61.665 17.545 ; 
            RECT 61.165 21.995 61.665 22.495 ; 
            RECT 61.165 31.79 61.665 32.29 ; 
            RECT 61.165 58.57 61.665 59.07 ; 
            RECT 61.165 65.575 61.665 66.075 ; 
            RECT 62.315 7.05 62.915 39.545 ; 
            RECT 62.365 7.1 62.865 7.6 ; 
            RECT 62.365 8.935 62.865 9.435 ; 
            RECT 62.365 38.995 62.865 39.495 ; 
            RECT 63.515 3.765 64.115 20.145 ; 
            RECT 63.565 3.815 64.065 4.315 ; 
            RECT 63.565 11.385 64.065 11.885 ; 
            RECT 63.565 15.765 64.065 16.265 ; 
            RECT 64.715 13.265 65.315 41.89 ; 
            RECT 64.765 13.315 65.265 13.815 ; 
            RECT 64.765 24.02 65.265 24.52 ; 
            RECT 64.765 41.34 65.265 41.84 ; 
            RECT 65.915 70.605 66.515 74.54 ; 
            RECT 65.965 70.655 66.465 71.155 ; 
            RECT 65.965 73.99 66.465 74.49 ; 
            RECT 67.115 13.265 67.715 41.89 ; 
            RECT 67.165 17.695 67.665 18.195 ; 
            RECT 67.165 23.32 67.665 23.82 ; 
            RECT 67.165 40.64 67.665 41.14 ; 
            RECT 68.315 2.38 68.915 67.435 ; 
            RECT 68.365 2.43 68.865 2.93 ; 
            RECT 68.365 46.435 68.865 46.935 ; 
            RECT 68.365 47.77 68.865 48.27 ; 
            RECT 68.365 52.875 68.865 53.375 ; 
            RECT 68.365 59.88 68.865 60.38 ; 
            RECT 68.365 66.885 68.865 67.385 ; 
        LAYER met4 ;
            RECT 13.3 26.58 25.3 38.58 ; 
            RECT 19.05 24.74 19.55 26.58 ; 
            RECT 19.05 38.58 19.55 40.42 ; 
            RECT 28.3 25.86 34.6 32.16 ; 
            RECT 28.3 33 34.6 39.3 ; 
            RECT 31.2 24.02 31.7 25.86 ; 
            RECT 31.2 39.3 31.7 41.14 ; 
            RECT 35.44 25.86 41.74 32.16 ; 
            RECT 35.44 33 41.74 39.3 ; 
            RECT 38.34 24.02 38.84 25.86 ; 
            RECT 38.34 39.3 38.84 41.14 ; 
    END 
END nq_cmfb 
END LIBRARY 

