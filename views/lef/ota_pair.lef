VERSION 5.8 ; 
MACRO ota_pair
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 40.940 BY 11.615 ;
    PIN INP 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.100 9.465 36.840 9.725 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.380 1.890 28.560 2.150 ; 
        END 
    END INN 
    PIN D1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.160 2.445 5.420 9.165 ; 
                RECT 7.920 2.445 8.180 9.165 ; 
                RECT 10.680 2.445 10.940 9.165 ; 
                RECT 30.000 2.445 30.260 9.165 ; 
                RECT 32.760 2.445 33.020 9.165 ; 
                RECT 35.520 2.445 35.780 9.165 ; 
            LAYER Metal2 ;
                RECT 3.780 5.455 37.160 6.155 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.440 2.445 13.700 9.165 ; 
                RECT 16.200 2.445 16.460 9.165 ; 
                RECT 18.960 2.445 19.220 9.165 ; 
                RECT 21.720 2.445 21.980 9.165 ; 
                RECT 24.480 2.445 24.740 9.165 ; 
                RECT 27.240 2.445 27.500 9.165 ; 
            LAYER Metal2 ;
                RECT 3.780 7.725 37.160 8.425 ; 
        END 
    END D2 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.780 2.445 4.040 9.165 ; 
                RECT 6.540 2.445 6.800 9.165 ; 
                RECT 9.300 2.445 9.560 9.165 ; 
                RECT 12.060 2.445 12.320 9.165 ; 
                RECT 14.820 2.445 15.080 9.165 ; 
                RECT 17.580 2.445 17.840 9.165 ; 
                RECT 20.340 2.445 20.600 9.165 ; 
                RECT 23.100 2.445 23.360 9.165 ; 
                RECT 25.860 2.445 26.120 9.165 ; 
                RECT 28.620 2.445 28.880 9.165 ; 
                RECT 31.380 2.445 31.640 9.165 ; 
                RECT 34.140 2.445 34.400 9.165 ; 
                RECT 36.900 2.445 37.160 9.165 ; 
            LAYER Metal2 ;
                RECT 3.780 3.185 37.160 3.885 ; 
        END 
    END TAIL 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.890 2.445 2.150 9.165 ; 
                RECT 3.270 2.445 3.530 9.165 ; 
                RECT 1.890 9.465 3.530 9.725 ; 
                RECT 1.890 9.115 2.150 9.725 ; 
                RECT 3.270 9.115 3.530 9.725 ; 
                RECT 37.410 2.445 37.670 9.165 ; 
                RECT 38.790 2.445 39.050 9.165 ; 
                RECT 37.410 9.465 39.050 9.725 ; 
                RECT 37.410 9.115 37.670 9.725 ; 
                RECT 38.790 9.115 39.050 9.725 ; 
                RECT 0.270 0.270 40.670 0.870 ; 
                RECT 0.270 10.745 40.670 11.345 ; 
                RECT 0.270 0.870 0.870 10.745 ; 
                RECT 40.070 0.870 40.670 10.745 ; 
                RECT 0.270 9.465 3.530 9.725 ; 
                RECT 37.410 9.465 40.670 9.725 ; 
        END 
    END VSS 
END ota_pair 
END LIBRARY 

