VERSION 5.8 ; 
MACRO ota_pair
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 29.900 BY 14.800 ;
    PIN INP 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.100 12.650 25.800 12.910 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.620 1.890 20.280 2.150 ; 
        END 
    END INN 
    PIN D1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.160 2.510 5.420 12.290 ; 
                RECT 7.920 2.510 8.180 12.290 ; 
                RECT 21.720 2.510 21.980 12.290 ; 
                RECT 24.480 2.510 24.740 12.290 ; 
            LAYER Metal2 ;
                RECT 3.780 7.045 26.120 7.745 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.680 2.510 10.940 12.290 ; 
                RECT 13.440 2.510 13.700 12.290 ; 
                RECT 16.200 2.510 16.460 12.290 ; 
                RECT 18.960 2.510 19.220 12.290 ; 
            LAYER Metal2 ;
                RECT 3.780 10.380 26.120 11.080 ; 
        END 
    END D2 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.780 2.510 4.040 12.290 ; 
                RECT 6.540 2.510 6.800 12.290 ; 
                RECT 9.300 2.510 9.560 12.290 ; 
                RECT 12.060 2.510 12.320 12.290 ; 
                RECT 14.820 2.510 15.080 12.290 ; 
                RECT 17.580 2.510 17.840 12.290 ; 
                RECT 20.340 2.510 20.600 12.290 ; 
                RECT 23.100 2.510 23.360 12.290 ; 
                RECT 25.860 2.510 26.120 12.290 ; 
            LAYER Metal2 ;
                RECT 3.780 3.715 26.120 4.415 ; 
        END 
    END TAIL 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.890 2.510 2.150 12.290 ; 
                RECT 3.270 2.510 3.530 12.290 ; 
                RECT 1.890 12.650 3.530 12.910 ; 
                RECT 1.890 12.240 2.150 12.910 ; 
                RECT 3.270 12.240 3.530 12.910 ; 
                RECT 26.370 2.510 26.630 12.290 ; 
                RECT 27.750 2.510 28.010 12.290 ; 
                RECT 26.370 12.650 28.010 12.910 ; 
                RECT 26.370 12.240 26.630 12.910 ; 
                RECT 27.750 12.240 28.010 12.910 ; 
                RECT 0.270 0.270 29.630 0.870 ; 
                RECT 0.270 13.930 29.630 14.530 ; 
                RECT 0.270 0.870 0.870 13.930 ; 
                RECT 29.030 0.870 29.630 13.930 ; 
                RECT 0.270 12.650 3.530 12.910 ; 
                RECT 26.370 12.650 29.630 12.910 ; 
        END 
    END VSS 
END ota_pair 
END LIBRARY 

