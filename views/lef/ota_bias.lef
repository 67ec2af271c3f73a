VERSION 5.8 ; 
MACRO ota_bias
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 73.360 BY 21.935 ;
    PIN PB1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.850 10.570 24.510 10.830 ; 
                RECT 12.905 12.420 13.165 19.140 ; 
                RECT 14.795 12.420 15.055 19.140 ; 
                RECT 15.305 12.420 15.565 19.140 ; 
                RECT 17.195 12.420 17.455 19.140 ; 
                RECT 36.860 1.500 37.860 1.800 ; 
            LAYER Metal2 ;
                RECT 9.635 17.980 20.725 18.680 ; 
                RECT 14.980 10.500 15.380 10.900 ; 
                RECT 37.160 1.450 37.560 1.850 ; 
                RECT 23.810 10.500 24.210 10.900 ; 
            LAYER Metal3 ;
                RECT 15.030 10.550 15.330 18.480 ; 
                RECT 37.210 1.500 37.510 10.850 ; 
                RECT 23.810 10.500 24.210 10.900 ; 
            LAYER Metal4 ;
                RECT 23.860 10.550 37.510 10.850 ; 
        END 
    END PB1 
    PIN PB2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.845 19.435 18.515 19.695 ; 
                RECT 68.860 10.950 69.860 11.250 ; 
            LAYER Metal2 ;
                RECT 69.160 10.900 69.560 11.300 ; 
                RECT 17.815 19.365 18.215 19.765 ; 
            LAYER Metal3 ;
                RECT 69.210 10.950 69.510 19.715 ; 
                RECT 17.815 19.365 18.215 19.765 ; 
            LAYER Metal4 ;
                RECT 17.865 19.415 69.510 19.715 ; 
        END 
    END PB2 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.530 2.770 5.790 10.170 ; 
                RECT 10.290 2.770 10.550 10.170 ; 
                RECT 15.050 2.770 15.310 10.170 ; 
                RECT 19.810 2.770 20.070 10.170 ; 
                RECT 24.570 2.770 24.830 10.170 ; 
                RECT 2.640 2.770 2.900 10.170 ; 
                RECT 5.020 2.770 5.280 10.170 ; 
                RECT 2.640 10.570 5.280 10.830 ; 
                RECT 2.640 10.120 2.900 10.830 ; 
                RECT 5.020 10.120 5.280 10.830 ; 
                RECT 25.080 2.770 25.340 10.170 ; 
                RECT 27.460 2.770 27.720 10.170 ; 
                RECT 25.080 10.570 27.720 10.830 ; 
                RECT 25.080 10.120 25.340 10.830 ; 
                RECT 27.460 10.120 27.720 10.830 ; 
                RECT 9.635 12.420 9.895 19.140 ; 
                RECT 11.015 12.420 11.275 19.140 ; 
                RECT 9.635 11.870 11.275 12.130 ; 
                RECT 9.635 11.870 9.895 12.470 ; 
                RECT 11.015 11.870 11.275 12.470 ; 
                RECT 19.085 12.420 19.345 19.140 ; 
                RECT 20.465 12.420 20.725 19.140 ; 
                RECT 19.085 11.870 20.725 12.130 ; 
                RECT 19.085 11.870 19.345 12.470 ; 
                RECT 20.465 11.870 20.725 12.470 ; 
                RECT 0.620 0.620 29.740 1.220 ; 
                RECT 0.620 20.715 29.740 21.315 ; 
                RECT 0.620 1.220 1.220 20.715 ; 
                RECT 29.140 1.220 29.740 20.715 ; 
                RECT 0.620 10.570 5.280 10.830 ; 
                RECT 25.080 10.570 29.740 10.830 ; 
            LAYER Metal2 ;
                RECT 5.530 3.550 24.830 4.250 ; 
                RECT 9.635 12.880 20.725 13.580 ; 
                RECT 0.620 3.550 29.740 4.250 ; 
                RECT 0.620 12.880 29.740 13.580 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 34.860 1.500 35.860 1.800 ; 
                RECT 34.860 10.950 35.860 11.250 ; 
                RECT 70.860 1.500 71.860 1.800 ; 
                RECT 70.860 10.950 71.860 11.250 ; 
                RECT 33.460 0.100 73.260 0.700 ; 
                RECT 33.460 12.050 73.260 12.650 ; 
                RECT 33.460 0.700 34.060 12.050 ; 
                RECT 72.660 0.700 73.260 12.050 ; 
                RECT 33.460 1.500 35.860 1.800 ; 
                RECT 70.860 1.500 73.260 1.800 ; 
                RECT 33.460 10.950 35.860 11.250 ; 
                RECT 70.860 10.950 73.260 11.250 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 7.910 2.770 8.170 10.170 ; 
            RECT 12.670 2.770 12.930 10.170 ; 
            RECT 17.430 2.770 17.690 10.170 ; 
            RECT 22.190 2.770 22.450 10.170 ; 
            RECT 11.525 12.420 11.785 19.140 ; 
            RECT 13.415 12.420 13.675 19.140 ; 
            RECT 16.685 12.420 16.945 19.140 ; 
            RECT 18.575 12.420 18.835 19.140 ; 
            RECT 36.860 10.950 37.860 11.250 ; 
            RECT 38.860 1.500 39.860 1.800 ; 
            RECT 38.860 10.950 39.860 11.250 ; 
            RECT 40.860 1.500 41.860 1.800 ; 
            RECT 40.860 10.950 41.860 11.250 ; 
            RECT 42.860 1.500 43.860 1.800 ; 
            RECT 42.860 10.950 43.860 11.250 ; 
            RECT 44.860 1.500 45.860 1.800 ; 
            RECT 44.860 10.950 45.860 11.250 ; 
            RECT 46.860 1.500 47.860 1.800 ; 
            RECT 46.860 10.950 47.860 11.250 ; 
            RECT 48.860 1.500 49.860 1.800 ; 
            RECT 48.860 10.950 49.860 11.250 ; 
            RECT 50.860 1.500 51.860 1.800 ; 
            RECT 50.860 10.950 51.860 11.250 ; 
            RECT 52.860 1.500 53.860 1.800 ; 
            RECT 52.860 10.950 53.860 11.250 ; 
            RECT 54.860 1.500 55.860 1.800 ; 
            RECT 54.860 10.950 55.860 11.250 ; 
            RECT 56.860 1.500 57.860 1.800 ; 
            RECT 56.860 10.950 57.860 11.250 ; 
            RECT 58.860 1.500 59.860 1.800 ; 
            RECT 58.860 10.950 59.860 11.250 ; 
            RECT 60.860 1.500 61.860 1.800 ; 
            RECT 60.860 10.950 61.860 11.250 ; 
            RECT 62.860 1.500 63.860 1.800 ; 
            RECT 62.860 10.950 63.860 11.250 ; 
            RECT 64.860 1.500 65.860 1.800 ; 
            RECT 64.860 10.950 65.860 11.250 ; 
            RECT 66.860 1.500 67.860 1.800 ; 
            RECT 66.860 10.950 67.860 11.250 ; 
            RECT 68.860 1.500 69.860 1.800 ; 
            RECT 36.860 10.950 39.860 11.250 ; 
            RECT 38.860 1.500 41.860 1.800 ; 
            RECT 40.860 10.950 43.860 11.250 ; 
            RECT 42.860 1.500 45.860 1.800 ; 
            RECT 44.860 10.950 47.860 11.250 ; 
            RECT 46.860 1.500 49.860 1.800 ; 
            RECT 48.860 10.950 51.860 11.250 ; 
            RECT 50.860 1.500 53.860 1.800 ; 
            RECT 52.860 10.950 55.860 11.250 ; 
            RECT 54.860 1.500 57.860 1.800 ; 
            RECT 56.860 10.950 59.860 11.250 ; 
            RECT 58.860 1.500 61.860 1.800 ; 
            RECT 60.860 10.950 63.860 11.250 ; 
            RECT 62.860 1.500 65.860 1.800 ; 
            RECT 64.860 10.950 67.860 11.250 ; 
            RECT 66.860 1.500 69.860 1.800 ; 
        LAYER Metal2 ;
            RECT 5.530 6.115 24.830 6.815 ; 
            RECT 5.530 8.685 24.830 9.385 ; 
            RECT 9.635 14.580 20.725 15.280 ; 
            RECT 9.635 16.280 20.725 16.980 ; 
        LAYER Metal3 ;
            RECT 13.530 6.315 13.830 16.780 ; 
            RECT 16.530 6.315 16.830 16.780 ; 
    END 
END ota_bias 
END LIBRARY 

