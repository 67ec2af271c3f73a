VERSION 5.8 ; 
MACRO fuse_bit
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 111.320 BY 24.880 ;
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
                RECT 86.990 12.240 87.250 15.900 ; 
                RECT 88.750 12.240 89.010 15.900 ; 
                RECT 82.680 14.090 82.940 16.050 ; 
                RECT 93.060 14.090 93.320 16.050 ; 
                RECT 78.140 14.090 78.400 16.050 ; 
                RECT 80.600 14.090 80.860 16.050 ; 
                RECT 95.140 15.100 95.400 16.040 ; 
                RECT 98.600 15.100 98.860 16.040 ; 
                RECT 99.300 12.240 99.560 15.900 ; 
                RECT 101.760 12.240 102.020 15.900 ; 
                RECT 102.460 14.090 102.720 16.050 ; 
                RECT 104.040 12.240 104.300 15.900 ; 
                RECT 108.420 12.240 108.680 15.900 ; 
                RECT 80.460 18.300 80.720 21.960 ; 
                RECT 81.840 18.300 82.100 21.960 ; 
                RECT 80.460 22.380 82.100 22.640 ; 
                RECT 80.460 21.910 80.720 22.640 ; 
                RECT 81.840 21.910 82.100 22.640 ; 
                RECT 93.900 18.300 94.160 21.960 ; 
                RECT 95.280 18.300 95.540 21.960 ; 
                RECT 93.900 22.380 95.540 22.640 ; 
                RECT 93.900 21.910 94.160 22.640 ; 
                RECT 95.280 21.910 95.540 22.640 ; 
                RECT 76.120 10.070 110.700 10.670 ; 
                RECT 76.120 23.660 110.700 24.260 ; 
                RECT 76.120 10.670 76.720 23.660 ; 
                RECT 110.100 10.670 110.700 23.660 ; 
                RECT 76.120 22.380 82.100 22.640 ; 
                RECT 93.900 22.380 110.700 22.640 ; 
                RECT 86.990 10.070 87.250 15.900 ; 
                RECT 88.750 10.070 89.010 15.900 ; 
                RECT 82.680 10.070 82.940 16.050 ; 
                RECT 93.060 10.070 93.320 16.050 ; 
                RECT 78.140 10.070 78.400 16.050 ; 
                RECT 80.600 10.070 80.860 16.050 ; 
                RECT 95.140 10.070 95.400 16.040 ; 
                RECT 98.600 10.070 98.860 16.040 ; 
                RECT 99.300 10.070 99.560 15.900 ; 
                RECT 101.760 10.070 102.020 15.900 ; 
                RECT 102.460 10.070 102.720 16.050 ; 
                RECT 104.040 10.070 104.300 15.900 ; 
                RECT 108.420 10.070 108.680 15.900 ; 
                RECT 70.880 17.050 76.120 19.050 ; 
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
                RECT 82.680 3.080 82.940 4.020 ; 
                RECT 93.060 3.080 93.320 4.020 ; 
                RECT 83.380 3.080 83.640 4.020 ; 
                RECT 92.360 3.080 92.620 4.020 ; 
                RECT 84.960 2.070 85.220 4.030 ; 
                RECT 90.780 2.070 91.040 4.030 ; 
                RECT 87.520 3.080 87.780 4.020 ; 
                RECT 88.220 3.080 88.480 4.020 ; 
                RECT 78.140 2.070 78.400 4.030 ; 
                RECT 95.140 2.070 95.400 4.030 ; 
                RECT 99.300 2.070 99.560 4.030 ; 
                RECT 102.460 3.080 102.720 4.020 ; 
                RECT 76.520 0.270 105.220 0.870 ; 
                RECT 76.520 5.580 105.220 6.180 ; 
                RECT 76.520 0.870 77.120 5.580 ; 
                RECT 104.620 0.870 105.220 5.580 ; 
                RECT 82.680 0.270 82.940 4.020 ; 
                RECT 93.060 0.270 93.320 4.020 ; 
                RECT 83.380 0.270 83.640 4.020 ; 
                RECT 92.360 0.270 92.620 4.020 ; 
                RECT 84.960 0.270 85.220 4.030 ; 
                RECT 90.780 0.270 91.040 4.030 ; 
                RECT 87.520 0.270 87.780 4.020 ; 
                RECT 88.220 0.270 88.480 4.020 ; 
                RECT 78.140 0.270 78.400 4.030 ; 
                RECT 95.140 0.270 95.400 4.030 ; 
                RECT 99.300 0.270 99.560 4.030 ; 
                RECT 102.460 0.270 102.720 4.020 ; 
                RECT 63.585 2.225 76.520 4.225 ; 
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
    PIN F 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.095 2.560 33.355 7.240 ; 
                RECT 38.145 2.560 38.405 7.240 ; 
                RECT 82.670 22.380 93.330 22.640 ; 
            LAYER Metal2 ;
                RECT 31.705 3.640 39.795 4.160 ; 
                RECT 82.970 22.310 83.370 22.710 ; 
            LAYER Metal3 ;
                RECT 32.600 3.750 32.900 10.750 ; 
                RECT 82.970 22.310 83.370 22.710 ; 
                RECT 72.150 0.000 72.450 10.750 ; 
                RECT 72.150 10.450 72.450 22.660 ; 
            LAYER Metal4 ;
                RECT 32.600 10.450 71.500 10.750 ; 
                RECT 83.020 22.360 83.320 22.660 ; 
                RECT 75.500 22.360 83.320 22.660 ; 
                RECT 70.500 10.450 72.450 10.750 ; 
                RECT 72.150 22.360 76.150 22.660 ; 
        END 
    END F 
    PIN READ 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.415 7.650 38.085 7.910 ; 
                RECT 78.460 16.320 78.960 16.580 ; 
                RECT 78.460 4.300 78.960 4.560 ; 
                RECT 78.120 16.320 78.960 16.580 ; 
                RECT 78.120 4.300 78.960 4.560 ; 
            LAYER Metal2 ;
                RECT 35.550 7.580 35.950 7.980 ; 
                RECT 78.070 16.250 78.470 16.650 ; 
                RECT 78.070 4.230 78.470 4.630 ; 
            LAYER Metal3 ;
                RECT 35.600 7.630 35.900 11.450 ; 
                RECT 78.120 4.280 78.420 16.600 ; 
                RECT 72.950 0.000 73.250 11.450 ; 
                RECT 72.950 8.055 73.250 11.450 ; 
            LAYER Metal4 ;
                RECT 35.600 11.150 71.500 11.450 ; 
                RECT 78.120 8.055 78.420 8.355 ; 
                RECT 75.500 8.055 78.420 8.355 ; 
                RECT 70.500 11.150 73.250 11.450 ; 
                RECT 72.950 8.055 76.150 8.355 ; 
        END 
    END READ 
    PIN CLK 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 80.040 16.320 80.540 16.580 ; 
                RECT 80.040 4.300 80.540 4.560 ; 
                RECT 79.700 16.320 80.540 16.580 ; 
                RECT 79.700 4.300 80.540 4.560 ; 
            LAYER Metal2 ;
                RECT 79.650 16.250 80.050 16.650 ; 
                RECT 79.650 4.230 80.050 4.630 ; 
            LAYER Metal3 ;
                RECT 79.700 4.280 80.000 16.600 ; 
                RECT 74.550 0.000 74.850 7.335 ; 
            LAYER Metal4 ;
                RECT 79.700 7.035 80.000 7.335 ; 
                RECT 75.500 7.035 80.000 7.335 ; 
                RECT 74.550 7.035 76.150 7.335 ; 
        END 
    END CLK 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 103.340 14.090 103.600 16.050 ; 
                RECT 103.340 3.080 103.600 4.020 ; 
            LAYER Metal2 ;
                RECT 103.270 15.450 103.670 15.850 ; 
                RECT 103.270 3.420 103.670 3.820 ; 
            LAYER Metal3 ;
                RECT 103.320 3.470 103.620 15.800 ; 
            LAYER Metal4 ;
                RECT 103.320 7.035 103.620 7.335 ; 
                RECT 103.320 7.035 111.320 7.335 ; 
        END 
    END Q 
    OBS 
        LAYER Metal1 ;
            RECT 33.975 2.560 34.235 7.240 ; 
            RECT 34.485 2.560 34.745 7.240 ; 
            RECT 35.365 2.560 35.625 7.240 ; 
            RECT 35.875 2.560 36.135 7.240 ; 
            RECT 36.755 2.560 37.015 7.240 ; 
            RECT 37.265 2.560 37.525 7.240 ; 
            RECT 48.185 1.500 50.185 1.800 ; 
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
            RECT 87.870 12.240 88.130 15.900 ; 
            RECT 87.310 16.320 88.690 16.580 ; 
            RECT 81.800 14.090 82.060 16.050 ; 
            RECT 82.120 16.320 82.620 16.580 ; 
            RECT 93.940 14.090 94.200 16.050 ; 
            RECT 93.380 16.320 93.880 16.580 ; 
            RECT 85.540 12.240 85.800 15.900 ; 
            RECT 86.420 12.240 86.680 15.900 ; 
            RECT 85.860 16.320 86.360 16.580 ; 
            RECT 89.320 12.240 89.580 15.900 ; 
            RECT 90.200 12.240 90.460 15.900 ; 
            RECT 89.640 16.320 90.140 16.580 ; 
            RECT 79.020 14.090 79.280 16.050 ; 
            RECT 79.720 14.090 79.980 16.050 ; 
            RECT 96.520 15.100 96.780 16.040 ; 
            RECT 95.460 16.320 96.460 16.580 ; 
            RECT 97.220 15.100 97.480 16.040 ; 
            RECT 97.540 16.320 98.540 16.580 ; 
            RECT 100.180 12.240 100.440 15.900 ; 
            RECT 99.620 16.320 100.120 16.580 ; 
            RECT 100.880 12.240 101.140 15.900 ; 
            RECT 101.200 16.320 101.700 16.580 ; 
            RECT 102.780 16.320 103.280 16.580 ; 
            RECT 104.360 16.320 108.360 16.580 ; 
            RECT 82.350 18.300 82.610 21.960 ; 
            RECT 83.730 18.300 83.990 21.960 ; 
            RECT 85.110 18.300 85.370 21.960 ; 
            RECT 86.490 18.300 86.750 21.960 ; 
            RECT 87.870 18.300 88.130 21.960 ; 
            RECT 89.250 18.300 89.510 21.960 ; 
            RECT 90.630 18.300 90.890 21.960 ; 
            RECT 92.010 18.300 92.270 21.960 ; 
            RECT 93.390 18.300 93.650 21.960 ; 
            RECT 85.430 17.620 90.570 17.880 ; 
            RECT 81.800 3.080 82.060 4.020 ; 
            RECT 82.120 4.300 82.620 4.560 ; 
            RECT 93.940 3.080 94.200 4.020 ; 
            RECT 93.380 4.300 93.880 4.560 ; 
            RECT 84.260 3.080 84.520 4.020 ; 
            RECT 83.700 4.300 84.200 4.560 ; 
            RECT 91.480 3.080 91.740 4.020 ; 
            RECT 91.800 4.300 92.300 4.560 ; 
            RECT 85.840 2.070 86.100 4.030 ; 
            RECT 85.280 4.300 85.780 4.560 ; 
            RECT 89.900 2.070 90.160 4.030 ; 
            RECT 90.220 4.300 90.720 4.560 ; 
            RECT 86.640 3.080 86.900 4.020 ; 
            RECT 86.960 4.300 87.460 4.560 ; 
            RECT 89.100 3.080 89.360 4.020 ; 
            RECT 88.540 4.300 89.040 4.560 ; 
            RECT 79.020 2.070 79.280 4.030 ; 
            RECT 79.720 2.070 79.980 4.030 ; 
            RECT 80.600 2.070 80.860 4.030 ; 
            RECT 96.020 2.070 96.280 4.030 ; 
            RECT 95.460 4.300 95.960 4.560 ; 
            RECT 97.220 2.070 97.480 4.030 ; 
            RECT 98.100 2.070 98.360 4.030 ; 
            RECT 97.540 4.300 98.040 4.560 ; 
            RECT 100.180 2.070 100.440 4.030 ; 
            RECT 99.620 4.300 100.120 4.560 ; 
            RECT 100.880 2.070 101.140 4.030 ; 
            RECT 101.760 2.070 102.020 4.030 ; 
            RECT 101.200 4.300 101.700 4.560 ; 
            RECT 102.780 4.300 103.280 4.560 ; 
            RECT 86.970 16.320 88.690 16.580 ; 
            RECT 87.310 16.320 89.030 16.580 ; 
            RECT 82.120 16.320 82.960 16.580 ; 
            RECT 93.040 16.320 93.880 16.580 ; 
            RECT 84.940 16.320 86.360 16.580 ; 
            RECT 89.640 16.320 91.060 16.580 ; 
            RECT 95.120 16.320 96.460 16.580 ; 
            RECT 97.200 16.320 98.540 16.580 ; 
            RECT 99.280 16.320 100.120 16.580 ; 
            RECT 100.860 16.320 101.700 16.580 ; 
            RECT 102.440 16.320 103.280 16.580 ; 
            RECT 104.360 16.320 108.360 16.580 ; 
            RECT 82.120 4.300 82.960 4.560 ; 
            RECT 93.040 4.300 93.880 4.560 ; 
            RECT 83.360 4.300 84.200 4.560 ; 
            RECT 91.800 4.300 92.640 4.560 ; 
            RECT 84.940 4.300 85.780 4.560 ; 
            RECT 90.220 4.300 91.060 4.560 ; 
            RECT 86.960 4.300 87.460 4.560 ; 
            RECT 88.540 4.300 89.040 4.560 ; 
            RECT 95.120 4.300 95.960 4.560 ; 
            RECT 97.200 4.300 98.040 4.560 ; 
            RECT 99.280 4.300 100.120 4.560 ; 
            RECT 100.860 4.300 101.700 4.560 ; 
            RECT 102.440 4.300 103.280 4.560 ; 
            RECT 79.020 14.090 79.980 14.390 ; 
            RECT 96.520 15.100 97.480 15.400 ; 
            RECT 100.180 12.240 101.140 12.540 ; 
            RECT 79.020 2.070 79.980 2.370 ; 
            RECT 85.840 3.080 86.900 3.380 ; 
            RECT 89.100 3.080 90.160 3.380 ; 
            RECT 96.020 2.070 97.480 2.370 ; 
            RECT 100.180 2.070 101.140 2.370 ; 
        LAYER Metal2 ;
            RECT 31.705 4.640 39.795 5.160 ; 
            RECT 31.705 5.640 39.795 6.160 ; 
            RECT 31.705 6.640 39.795 7.160 ; 
            RECT 2.640 17.075 68.860 17.775 ; 
            RECT 2.640 18.325 68.860 19.025 ; 
            RECT 48.985 1.450 49.385 1.850 ; 
            RECT 82.350 18.445 93.650 19.145 ; 
            RECT 82.350 19.775 93.650 20.475 ; 
            RECT 82.350 21.110 93.650 21.810 ; 
            RECT 86.920 16.250 87.320 16.650 ; 
            RECT 88.680 16.250 89.080 16.650 ; 
            RECT 78.950 15.450 79.350 15.850 ; 
            RECT 83.310 4.230 83.710 4.630 ; 
            RECT 92.290 4.230 92.690 4.630 ; 
            RECT 86.920 4.230 87.320 4.630 ; 
            RECT 88.680 4.230 89.080 4.630 ; 
            RECT 80.530 3.430 80.930 3.830 ; 
            RECT 82.610 16.250 83.010 16.650 ; 
            RECT 85.470 15.300 85.870 15.700 ; 
            RECT 90.710 16.250 91.110 16.650 ; 
            RECT 82.610 4.230 83.010 4.630 ; 
            RECT 85.770 3.430 86.170 3.830 ; 
            RECT 90.710 4.230 91.110 4.630 ; 
            RECT 92.990 16.250 93.390 16.650 ; 
            RECT 84.890 16.250 85.290 16.650 ; 
            RECT 90.130 15.300 90.530 15.700 ; 
            RECT 92.990 4.230 93.390 4.630 ; 
            RECT 84.890 4.230 85.290 4.630 ; 
            RECT 89.830 3.430 90.230 3.830 ; 
            RECT 95.070 16.250 95.470 16.650 ; 
            RECT 100.110 15.300 100.510 15.700 ; 
            RECT 102.390 16.250 102.790 16.650 ; 
            RECT 106.160 16.250 106.560 16.650 ; 
            RECT 95.070 4.230 95.470 4.630 ; 
            RECT 101.690 3.430 102.090 3.830 ; 
            RECT 102.390 4.230 102.790 4.630 ; 
            RECT 96.450 15.440 96.850 15.840 ; 
            RECT 99.230 16.250 99.630 16.650 ; 
            RECT 98.030 3.430 98.430 3.830 ; 
            RECT 99.230 4.230 99.630 4.630 ; 
            RECT 85.700 17.550 86.100 17.950 ; 
            RECT 81.730 15.450 82.130 15.850 ; 
            RECT 100.810 16.250 101.210 16.650 ; 
            RECT 81.730 3.420 82.130 3.820 ; 
            RECT 100.810 4.230 101.210 4.630 ; 
            RECT 93.870 15.450 94.270 15.850 ; 
            RECT 97.150 16.250 97.550 16.650 ; 
            RECT 93.870 3.420 94.270 3.820 ; 
            RECT 97.150 4.230 97.550 4.630 ; 
            RECT 87.800 15.300 88.200 15.700 ; 
            RECT 86.350 15.300 86.750 15.700 ; 
            RECT 84.190 3.420 84.590 3.820 ; 
            RECT 89.250 15.300 89.650 15.700 ; 
            RECT 91.410 3.420 91.810 3.820 ; 
        LAYER Metal3 ;
            RECT 34.100 5.750 34.400 18.825 ; 
            RECT 37.100 5.750 37.400 18.825 ; 
            RECT 38.600 1.500 38.900 12.150 ; 
            RECT 48.985 1.450 49.385 1.850 ; 
            RECT 79.000 8.565 79.300 15.800 ; 
            RECT 80.580 3.480 80.880 8.865 ; 
            RECT 83.360 4.280 83.660 8.865 ; 
            RECT 86.970 4.280 87.270 16.600 ; 
            RECT 88.730 4.280 89.030 16.600 ; 
            RECT 92.340 4.280 92.640 8.865 ; 
            RECT 82.660 4.280 82.960 16.600 ; 
            RECT 85.520 8.055 85.820 15.650 ; 
            RECT 85.820 3.480 86.120 8.355 ; 
            RECT 90.760 4.280 91.060 16.600 ; 
            RECT 85.520 8.055 86.120 8.355 ; 
            RECT 84.940 4.280 85.240 16.600 ; 
            RECT 89.880 3.480 90.180 7.335 ; 
            RECT 90.180 7.035 90.480 15.650 ; 
            RECT 93.040 4.280 93.340 16.600 ; 
            RECT 89.880 7.035 90.480 7.335 ; 
            RECT 95.120 4.280 95.420 16.600 ; 
            RECT 100.160 8.565 100.460 15.650 ; 
            RECT 101.740 3.480 102.040 8.865 ; 
            RECT 102.440 4.280 102.740 16.600 ; 
            RECT 106.210 8.565 106.510 16.600 ; 
            RECT 96.500 8.055 96.800 15.790 ; 
            RECT 98.080 3.480 98.380 8.355 ; 
            RECT 99.280 4.280 99.580 16.600 ; 
            RECT 85.700 17.550 86.100 17.950 ; 
            RECT 81.780 3.470 82.080 15.800 ; 
            RECT 100.860 4.280 101.160 16.600 ; 
            RECT 93.920 3.470 94.220 15.800 ; 
            RECT 97.200 4.280 97.500 16.600 ; 
            RECT 87.850 15.350 88.150 18.945 ; 
            RECT 84.240 3.470 84.540 7.845 ; 
            RECT 86.400 7.545 86.700 21.610 ; 
            RECT 89.300 7.545 89.600 21.610 ; 
            RECT 91.460 3.470 91.760 7.845 ; 
            RECT 73.750 11.850 74.050 17.900 ; 
        LAYER Metal4 ;
            RECT 38.600 1.500 49.335 1.800 ; 
            RECT 38.600 11.850 71.500 12.150 ; 
            RECT 79.000 8.565 92.640 8.865 ; 
            RECT 82.660 8.055 91.060 8.355 ; 
            RECT 84.940 7.035 93.340 7.335 ; 
            RECT 95.120 8.565 106.510 8.865 ; 
            RECT 96.500 8.055 99.580 8.355 ; 
            RECT 85.750 17.600 86.050 17.900 ; 
            RECT 81.780 9.075 101.160 9.375 ; 
            RECT 93.920 7.545 97.500 7.845 ; 
            RECT 84.240 7.545 86.700 7.845 ; 
            RECT 89.300 7.545 91.760 7.845 ; 
            RECT 84.940 6.525 93.340 6.825 ; 
            RECT 75.500 17.600 86.050 17.900 ; 
            RECT 70.500 11.850 74.050 12.150 ; 
            RECT 73.750 17.600 76.150 17.900 ; 
    END 
END fuse_bit 
END LIBRARY 

