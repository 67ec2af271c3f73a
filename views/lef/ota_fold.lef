VERSION 5.8 ; 
MACRO ota_fold
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 163.640 BY 15.370 ;
    PIN G 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.850 12.870 157.790 13.130 ; 
        END 
    END G 
    PIN D4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.910 2.730 8.170 12.510 ; 
                RECT 17.430 2.730 17.690 12.510 ; 
                RECT 26.950 2.730 27.210 12.510 ; 
                RECT 36.470 2.730 36.730 12.510 ; 
                RECT 45.990 2.730 46.250 12.510 ; 
                RECT 55.510 2.730 55.770 12.510 ; 
                RECT 65.030 2.730 65.290 12.510 ; 
                RECT 74.550 2.730 74.810 12.510 ; 
                RECT 88.830 2.730 89.090 12.510 ; 
                RECT 98.350 2.730 98.610 12.510 ; 
                RECT 107.870 2.730 108.130 12.510 ; 
                RECT 117.390 2.730 117.650 12.510 ; 
                RECT 126.910 2.730 127.170 12.510 ; 
                RECT 136.430 2.730 136.690 12.510 ; 
                RECT 145.950 2.730 146.210 12.510 ; 
                RECT 155.470 2.730 155.730 12.510 ; 
            LAYER Metal2 ;
                RECT 5.530 7.265 158.110 7.965 ; 
        END 
    END D4 
    PIN D5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.670 2.730 12.930 12.510 ; 
                RECT 22.190 2.730 22.450 12.510 ; 
                RECT 31.710 2.730 31.970 12.510 ; 
                RECT 41.230 2.730 41.490 12.510 ; 
                RECT 50.750 2.730 51.010 12.510 ; 
                RECT 60.270 2.730 60.530 12.510 ; 
                RECT 69.790 2.730 70.050 12.510 ; 
                RECT 79.310 2.730 79.570 12.510 ; 
                RECT 84.070 2.730 84.330 12.510 ; 
                RECT 93.590 2.730 93.850 12.510 ; 
                RECT 103.110 2.730 103.370 12.510 ; 
                RECT 112.630 2.730 112.890 12.510 ; 
                RECT 122.150 2.730 122.410 12.510 ; 
                RECT 131.670 2.730 131.930 12.510 ; 
                RECT 141.190 2.730 141.450 12.510 ; 
                RECT 150.710 2.730 150.970 12.510 ; 
            LAYER Metal2 ;
                RECT 5.530 10.600 158.110 11.300 ; 
        END 
    END D5 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.530 2.730 5.790 12.510 ; 
                RECT 10.290 2.730 10.550 12.510 ; 
                RECT 15.050 2.730 15.310 12.510 ; 
                RECT 19.810 2.730 20.070 12.510 ; 
                RECT 24.570 2.730 24.830 12.510 ; 
                RECT 29.330 2.730 29.590 12.510 ; 
                RECT 34.090 2.730 34.350 12.510 ; 
                RECT 38.850 2.730 39.110 12.510 ; 
                RECT 43.610 2.730 43.870 12.510 ; 
                RECT 48.370 2.730 48.630 12.510 ; 
                RECT 53.130 2.730 53.390 12.510 ; 
                RECT 57.890 2.730 58.150 12.510 ; 
                RECT 62.650 2.730 62.910 12.510 ; 
                RECT 67.410 2.730 67.670 12.510 ; 
                RECT 72.170 2.730 72.430 12.510 ; 
                RECT 76.930 2.730 77.190 12.510 ; 
                RECT 81.690 2.730 81.950 12.510 ; 
                RECT 86.450 2.730 86.710 12.510 ; 
                RECT 91.210 2.730 91.470 12.510 ; 
                RECT 95.970 2.730 96.230 12.510 ; 
                RECT 100.730 2.730 100.990 12.510 ; 
                RECT 105.490 2.730 105.750 12.510 ; 
                RECT 110.250 2.730 110.510 12.510 ; 
                RECT 115.010 2.730 115.270 12.510 ; 
                RECT 119.770 2.730 120.030 12.510 ; 
                RECT 124.530 2.730 124.790 12.510 ; 
                RECT 129.290 2.730 129.550 12.510 ; 
                RECT 134.050 2.730 134.310 12.510 ; 
                RECT 138.810 2.730 139.070 12.510 ; 
                RECT 143.570 2.730 143.830 12.510 ; 
                RECT 148.330 2.730 148.590 12.510 ; 
                RECT 153.090 2.730 153.350 12.510 ; 
                RECT 157.850 2.730 158.110 12.510 ; 
                RECT 2.640 2.730 2.900 12.510 ; 
                RECT 5.020 2.730 5.280 12.510 ; 
                RECT 2.640 12.870 5.280 13.130 ; 
                RECT 2.640 12.460 2.900 13.130 ; 
                RECT 5.020 12.460 5.280 13.130 ; 
                RECT 158.360 2.730 158.620 12.510 ; 
                RECT 160.740 2.730 161.000 12.510 ; 
                RECT 158.360 12.870 161.000 13.130 ; 
                RECT 158.360 12.460 158.620 13.130 ; 
                RECT 160.740 12.460 161.000 13.130 ; 
                RECT 0.620 0.620 163.020 1.220 ; 
                RECT 0.620 14.150 163.020 14.750 ; 
                RECT 0.620 1.220 1.220 14.150 ; 
                RECT 162.420 1.220 163.020 14.150 ; 
                RECT 0.620 12.870 5.280 13.130 ; 
                RECT 158.360 12.870 163.020 13.130 ; 
            LAYER Metal2 ;
                RECT 5.530 3.935 158.110 4.635 ; 
                RECT 0.620 3.935 163.020 4.635 ; 
        END 
    END VDD 
END ota_fold 
END LIBRARY 

