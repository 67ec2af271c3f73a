VERSION 5.8 ; 
MACRO fuse_read
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 71.500 BY 23.300 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.640 15.710 2.900 20.390 ; 
                RECT 5.020 15.710 5.280 20.390 ; 
                RECT 2.640 15.040 5.280 15.300 ; 
                RECT 2.640 15.040 2.900 15.760 ; 
                RECT 5.020 15.040 5.280 15.760 ; 
                RECT 5.530 15.710 5.790 20.390 ; 
                RECT 8.420 15.710 8.680 20.390 ; 
                RECT 11.310 15.710 11.570 20.390 ; 
                RECT 14.200 15.710 14.460 20.390 ; 
                RECT 17.090 15.710 17.350 20.390 ; 
                RECT 19.980 15.710 20.240 20.390 ; 
                RECT 22.870 15.710 23.130 20.390 ; 
                RECT 25.760 15.710 26.020 20.390 ; 
                RECT 28.650 15.710 28.910 20.390 ; 
                RECT 31.540 15.710 31.800 20.390 ; 
                RECT 34.430 15.710 34.690 20.390 ; 
                RECT 39.700 15.710 39.960 20.390 ; 
                RECT 42.590 15.710 42.850 20.390 ; 
                RECT 45.480 15.710 45.740 20.390 ; 
                RECT 48.370 15.710 48.630 20.390 ; 
                RECT 51.260 15.710 51.520 20.390 ; 
                RECT 54.150 15.710 54.410 20.390 ; 
                RECT 57.040 15.710 57.300 20.390 ; 
                RECT 59.930 15.710 60.190 20.390 ; 
                RECT 62.820 15.710 63.080 20.390 ; 
                RECT 65.710 15.710 65.970 20.390 ; 
                RECT 66.220 15.710 66.480 20.390 ; 
                RECT 68.600 15.710 68.860 20.390 ; 
                RECT 66.220 15.040 68.860 15.300 ; 
                RECT 66.220 15.040 66.480 15.760 ; 
                RECT 68.600 15.040 68.860 15.760 ; 
                RECT 0.620 13.420 70.880 14.020 ; 
                RECT 0.620 22.080 70.880 22.680 ; 
                RECT 0.620 14.020 1.220 22.080 ; 
                RECT 70.280 14.020 70.880 22.080 ; 
            LAYER Metal2 ;
                RECT 2.640 15.825 68.860 16.525 ; 
                RECT 0.620 15.825 70.880 16.525 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 31.705 2.560 31.965 7.240 ; 
                RECT 32.585 2.560 32.845 7.240 ; 
                RECT 31.705 1.890 32.845 2.150 ; 
                RECT 31.705 1.890 31.965 2.610 ; 
                RECT 32.585 1.890 32.845 2.610 ; 
                RECT 38.655 2.560 38.915 7.240 ; 
                RECT 39.535 2.560 39.795 7.240 ; 
                RECT 38.655 1.890 39.795 2.150 ; 
                RECT 38.655 1.890 38.915 2.610 ; 
                RECT 39.535 1.890 39.795 2.610 ; 
                RECT 30.085 0.270 41.415 0.870 ; 
                RECT 30.085 8.930 41.415 9.530 ; 
                RECT 30.085 0.870 30.685 8.930 ; 
                RECT 40.815 0.870 41.415 8.930 ; 
                RECT 57.185 1.500 59.185 1.800 ; 
                RECT 45.185 1.500 47.185 1.800 ; 
                RECT 45.185 6.820 47.185 7.120 ; 
                RECT 60.185 1.500 62.185 1.800 ; 
                RECT 60.185 6.820 62.185 7.120 ; 
                RECT 43.785 0.100 63.585 0.700 ; 
                RECT 43.785 7.920 63.585 8.520 ; 
                RECT 43.785 0.700 44.385 7.920 ; 
                RECT 62.985 0.700 63.585 7.920 ; 
                RECT 43.785 1.500 47.185 1.800 ; 
                RECT 60.185 1.500 63.585 1.800 ; 
                RECT 43.785 6.820 47.185 7.120 ; 
                RECT 60.185 6.820 63.585 7.120 ; 
                RECT 57.185 1.500 63.585 1.800 ; 
                RECT 41.415 0.870 43.785 2.870 ; 
            LAYER Metal2 ;
                RECT 31.705 2.640 39.795 3.160 ; 
                RECT 30.085 2.640 41.415 3.160 ; 
        END 
    END VSS 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 36.810 15.710 37.070 20.390 ; 
                RECT 5.850 20.800 65.650 21.060 ; 
            LAYER Metal2 ;
                RECT 2.640 19.575 68.860 20.275 ; 
                RECT 35.550 20.730 35.950 21.130 ; 
                RECT 6.350 20.730 6.750 21.130 ; 
            LAYER Metal3 ;
                RECT 35.600 19.775 35.900 21.080 ; 
                RECT 6.400 20.780 6.700 21.910 ; 
            LAYER Metal4 ;
                RECT 0.000 21.610 6.700 21.910 ; 
        END 
    END IBIAS 
    PIN READ 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.415 7.650 38.085 7.910 ; 
            LAYER Metal2 ;
                RECT 35.550 7.580 35.950 7.980 ; 
            LAYER Metal3 ;
                RECT 35.600 7.630 35.900 11.450 ; 
            LAYER Metal4 ;
                RECT 35.600 11.150 71.500 11.450 ; 
        END 
    END READ 
    PIN F 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.095 2.560 33.355 7.240 ; 
                RECT 38.145 2.560 38.405 7.240 ; 
            LAYER Metal2 ;
                RECT 31.705 3.640 39.795 4.160 ; 
            LAYER Metal3 ;
                RECT 32.600 3.750 32.900 10.750 ; 
            LAYER Metal4 ;
                RECT 32.600 10.450 71.500 10.750 ; 
        END 
    END F 
    PIN REF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 34.485 2.560 34.745 7.240 ; 
                RECT 36.755 2.560 37.015 7.240 ; 
                RECT 48.185 1.500 50.185 1.800 ; 
            LAYER Metal2 ;
                RECT 31.705 4.640 39.795 5.160 ; 
                RECT 48.985 1.450 49.385 1.850 ; 
            LAYER Metal3 ;
                RECT 38.600 1.500 38.900 12.150 ; 
                RECT 48.985 1.450 49.385 1.850 ; 
            LAYER Metal4 ;
                RECT 38.600 1.500 49.335 1.800 ; 
                RECT 38.600 11.850 71.500 12.150 ; 
        END 
    END REF 
    OBS 
        LAYER Metal1 ;
            RECT 33.975 2.560 34.235 7.240 ; 
            RECT 35.365 2.560 35.625 7.240 ; 
            RECT 35.875 2.560 36.135 7.240 ; 
            RECT 37.265 2.560 37.525 7.240 ; 
            RECT 48.185 6.820 50.185 7.120 ; 
            RECT 51.185 1.500 53.185 1.800 ; 
            RECT 51.185 6.820 53.185 7.120 ; 
            RECT 54.185 1.500 56.185 1.800 ; 
            RECT 54.185 6.820 56.185 7.120 ; 
            RECT 57.185 6.820 59.185 7.120 ; 
            RECT 48.185 6.820 53.185 7.120 ; 
            RECT 51.185 1.500 56.185 1.800 ; 
            RECT 54.185 6.820 59.185 7.120 ; 
            RECT 7.910 15.710 8.170 20.390 ; 
            RECT 10.800 15.710 11.060 20.390 ; 
            RECT 13.690 15.710 13.950 20.390 ; 
            RECT 16.580 15.710 16.840 20.390 ; 
            RECT 19.470 15.710 19.730 20.390 ; 
            RECT 22.360 15.710 22.620 20.390 ; 
            RECT 25.250 15.710 25.510 20.390 ; 
            RECT 28.140 15.710 28.400 20.390 ; 
            RECT 31.030 15.710 31.290 20.390 ; 
            RECT 33.920 15.710 34.180 20.390 ; 
            RECT 37.320 15.710 37.580 20.390 ; 
            RECT 40.210 15.710 40.470 20.390 ; 
            RECT 43.100 15.710 43.360 20.390 ; 
            RECT 45.990 15.710 46.250 20.390 ; 
            RECT 48.880 15.710 49.140 20.390 ; 
            RECT 51.770 15.710 52.030 20.390 ; 
            RECT 54.660 15.710 54.920 20.390 ; 
            RECT 57.550 15.710 57.810 20.390 ; 
            RECT 60.440 15.710 60.700 20.390 ; 
            RECT 63.330 15.710 63.590 20.390 ; 
        LAYER Metal2 ;
            RECT 31.705 5.640 39.795 6.160 ; 
            RECT 31.705 6.640 39.795 7.160 ; 
            RECT 2.640 17.075 68.860 17.775 ; 
            RECT 2.640 18.325 68.860 19.025 ; 
        LAYER Metal3 ;
            RECT 34.100 5.750 34.400 18.825 ; 
            RECT 37.100 5.750 37.400 18.825 ; 
    END 
END fuse_read 
END LIBRARY 

