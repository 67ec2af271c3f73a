VERSION 5.8 ; 
MACRO ota_tail
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 150.920 BY 10.170 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.830 2.575 16.090 7.595 ; 
                RECT 50.510 2.575 50.770 7.595 ; 
                RECT 100.150 2.575 100.410 7.595 ; 
                RECT 134.830 2.575 135.090 7.595 ; 
                RECT 5.100 8.020 145.820 8.280 ; 
            LAYER Metal2 ;
                RECT 1.890 6.745 149.030 7.445 ; 
                RECT 75.260 7.950 75.660 8.350 ; 
            LAYER Metal3 ;
                RECT 75.310 6.945 75.610 8.300 ; 
        END 
    END IBIAS 
    PIN T 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.160 2.575 7.420 7.595 ; 
                RECT 10.050 2.575 10.310 7.595 ; 
                RECT 12.940 2.575 13.200 7.595 ; 
                RECT 18.720 2.575 18.980 7.595 ; 
                RECT 21.610 2.575 21.870 7.595 ; 
                RECT 24.500 2.575 24.760 7.595 ; 
                RECT 27.390 2.575 27.650 7.595 ; 
                RECT 33.170 2.575 33.430 7.595 ; 
                RECT 36.060 2.575 36.320 7.595 ; 
                RECT 38.950 2.575 39.210 7.595 ; 
                RECT 41.840 2.575 42.100 7.595 ; 
                RECT 44.730 2.575 44.990 7.595 ; 
                RECT 47.620 2.575 47.880 7.595 ; 
                RECT 53.400 2.575 53.660 7.595 ; 
                RECT 56.290 2.575 56.550 7.595 ; 
                RECT 59.180 2.575 59.440 7.595 ; 
                RECT 62.070 2.575 62.330 7.595 ; 
                RECT 67.850 2.575 68.110 7.595 ; 
                RECT 70.740 2.575 71.000 7.595 ; 
                RECT 73.630 2.575 73.890 7.595 ; 
                RECT 77.030 2.575 77.290 7.595 ; 
                RECT 79.920 2.575 80.180 7.595 ; 
                RECT 82.810 2.575 83.070 7.595 ; 
                RECT 88.590 2.575 88.850 7.595 ; 
                RECT 91.480 2.575 91.740 7.595 ; 
                RECT 94.370 2.575 94.630 7.595 ; 
                RECT 97.260 2.575 97.520 7.595 ; 
                RECT 103.040 2.575 103.300 7.595 ; 
                RECT 105.930 2.575 106.190 7.595 ; 
                RECT 108.820 2.575 109.080 7.595 ; 
                RECT 111.710 2.575 111.970 7.595 ; 
                RECT 114.600 2.575 114.860 7.595 ; 
                RECT 117.490 2.575 117.750 7.595 ; 
                RECT 123.270 2.575 123.530 7.595 ; 
                RECT 126.160 2.575 126.420 7.595 ; 
                RECT 129.050 2.575 129.310 7.595 ; 
                RECT 131.940 2.575 132.200 7.595 ; 
                RECT 137.720 2.575 137.980 7.595 ; 
                RECT 140.610 2.575 140.870 7.595 ; 
                RECT 143.500 2.575 143.760 7.595 ; 
            LAYER Metal2 ;
                RECT 1.890 4.060 149.030 4.760 ; 
        END 
    END T 
    PIN PB2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 30.280 2.575 30.540 7.595 ; 
                RECT 64.960 2.575 65.220 7.595 ; 
                RECT 76.520 2.575 76.780 7.595 ; 
                RECT 85.700 2.575 85.960 7.595 ; 
                RECT 120.380 2.575 120.640 7.595 ; 
            LAYER Metal2 ;
                RECT 1.890 5.405 149.030 6.105 ; 
        END 
    END PB2 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.890 2.575 2.150 7.595 ; 
                RECT 4.270 2.575 4.530 7.595 ; 
                RECT 1.890 1.890 4.530 2.150 ; 
                RECT 1.890 1.890 2.150 2.625 ; 
                RECT 4.270 1.890 4.530 2.625 ; 
                RECT 4.780 2.575 5.040 7.595 ; 
                RECT 7.670 2.575 7.930 7.595 ; 
                RECT 10.560 2.575 10.820 7.595 ; 
                RECT 13.450 2.575 13.710 7.595 ; 
                RECT 16.340 2.575 16.600 7.595 ; 
                RECT 19.230 2.575 19.490 7.595 ; 
                RECT 22.120 2.575 22.380 7.595 ; 
                RECT 25.010 2.575 25.270 7.595 ; 
                RECT 27.900 2.575 28.160 7.595 ; 
                RECT 30.790 2.575 31.050 7.595 ; 
                RECT 33.680 2.575 33.940 7.595 ; 
                RECT 36.570 2.575 36.830 7.595 ; 
                RECT 39.460 2.575 39.720 7.595 ; 
                RECT 42.350 2.575 42.610 7.595 ; 
                RECT 45.240 2.575 45.500 7.595 ; 
                RECT 48.130 2.575 48.390 7.595 ; 
                RECT 51.020 2.575 51.280 7.595 ; 
                RECT 53.910 2.575 54.170 7.595 ; 
                RECT 56.800 2.575 57.060 7.595 ; 
                RECT 59.690 2.575 59.950 7.595 ; 
                RECT 62.580 2.575 62.840 7.595 ; 
                RECT 65.470 2.575 65.730 7.595 ; 
                RECT 68.360 2.575 68.620 7.595 ; 
                RECT 71.250 2.575 71.510 7.595 ; 
                RECT 74.140 2.575 74.400 7.595 ; 
                RECT 79.410 2.575 79.670 7.595 ; 
                RECT 82.300 2.575 82.560 7.595 ; 
                RECT 85.190 2.575 85.450 7.595 ; 
                RECT 88.080 2.575 88.340 7.595 ; 
                RECT 90.970 2.575 91.230 7.595 ; 
                RECT 93.860 2.575 94.120 7.595 ; 
                RECT 96.750 2.575 97.010 7.595 ; 
                RECT 99.640 2.575 99.900 7.595 ; 
                RECT 102.530 2.575 102.790 7.595 ; 
                RECT 105.420 2.575 105.680 7.595 ; 
                RECT 108.310 2.575 108.570 7.595 ; 
                RECT 111.200 2.575 111.460 7.595 ; 
                RECT 114.090 2.575 114.350 7.595 ; 
                RECT 116.980 2.575 117.240 7.595 ; 
                RECT 119.870 2.575 120.130 7.595 ; 
                RECT 122.760 2.575 123.020 7.595 ; 
                RECT 125.650 2.575 125.910 7.595 ; 
                RECT 128.540 2.575 128.800 7.595 ; 
                RECT 131.430 2.575 131.690 7.595 ; 
                RECT 134.320 2.575 134.580 7.595 ; 
                RECT 137.210 2.575 137.470 7.595 ; 
                RECT 140.100 2.575 140.360 7.595 ; 
                RECT 142.990 2.575 143.250 7.595 ; 
                RECT 145.880 2.575 146.140 7.595 ; 
                RECT 146.390 2.575 146.650 7.595 ; 
                RECT 148.770 2.575 149.030 7.595 ; 
                RECT 146.390 1.890 149.030 2.150 ; 
                RECT 146.390 1.890 146.650 2.625 ; 
                RECT 148.770 1.890 149.030 2.625 ; 
                RECT 0.270 0.270 150.650 0.870 ; 
                RECT 0.270 9.300 150.650 9.900 ; 
                RECT 0.270 0.870 0.870 9.300 ; 
                RECT 150.050 0.870 150.650 9.300 ; 
            LAYER Metal2 ;
                RECT 1.890 2.720 149.030 3.420 ; 
                RECT 0.270 2.720 150.650 3.420 ; 
        END 
    END VSS 
END ota_tail 
END LIBRARY 

