VERSION 5.8 ; 
MACRO fuse_bit
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 114.320 BY 24.880 ;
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
                RECT 86.990 15.790 87.250 16.050 ; 
                RECT 91.750 15.790 92.010 16.050 ; 
                RECT 82.680 14.090 82.940 16.050 ; 
                RECT 96.060 14.090 96.320 16.050 ; 
                RECT 78.140 14.090 78.400 16.050 ; 
                RECT 80.600 14.090 80.860 16.050 ; 
                RECT 98.140 15.100 98.400 16.040 ; 
                RECT 101.600 15.100 101.860 16.040 ; 
                RECT 102.300 12.240 102.560 15.900 ; 
                RECT 104.760 12.240 105.020 15.900 ; 
                RECT 105.460 14.090 105.720 16.050 ; 
                RECT 107.040 12.240 107.300 15.900 ; 
                RECT 111.420 12.240 111.680 15.900 ; 
                RECT 81.960 18.300 82.220 21.960 ; 
                RECT 83.340 18.300 83.600 21.960 ; 
                RECT 81.960 22.380 83.600 22.640 ; 
                RECT 81.960 21.910 82.220 22.640 ; 
                RECT 83.340 21.910 83.600 22.640 ; 
                RECT 95.400 18.300 95.660 21.960 ; 
                RECT 96.780 18.300 97.040 21.960 ; 
                RECT 95.400 22.380 97.040 22.640 ; 
                RECT 95.400 21.910 95.660 22.640 ; 
                RECT 96.780 21.910 97.040 22.640 ; 
                RECT 76.120 10.070 113.700 10.670 ; 
                RECT 76.120 23.660 113.700 24.260 ; 
                RECT 76.120 10.670 76.720 23.660 ; 
                RECT 113.100 10.670 113.700 23.660 ; 
                RECT 76.120 22.380 83.600 22.640 ; 
                RECT 95.400 22.380 113.700 22.640 ; 
                RECT 86.990 10.070 87.250 16.050 ; 
                RECT 91.750 10.070 92.010 16.050 ; 
                RECT 82.680 10.070 82.940 16.050 ; 
                RECT 96.060 10.070 96.320 16.050 ; 
                RECT 78.140 10.070 78.400 16.050 ; 
                RECT 80.600 10.070 80.860 16.050 ; 
                RECT 98.140 10.070 98.400 16.040 ; 
                RECT 101.600 10.070 101.860 16.040 ; 
                RECT 102.300 10.070 102.560 15.900 ; 
                RECT 104.760 10.070 105.020 15.900 ; 
                RECT 105.460 10.070 105.720 16.050 ; 
                RECT 107.040 10.070 107.300 15.900 ; 
                RECT 111.420 10.070 111.680 15.900 ; 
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
                RECT 96.060 3.080 96.320 4.020 ; 
                RECT 83.380 3.080 83.640 4.020 ; 
                RECT 95.360 3.080 95.620 4.020 ; 
                RECT 84.960 2.070 85.220 4.030 ; 
                RECT 93.780 2.070 94.040 4.030 ; 
                RECT 89.020 3.080 89.280 4.020 ; 
                RECT 89.720 3.080 89.980 4.020 ; 
                RECT 78.140 2.070 78.400 4.030 ; 
                RECT 98.140 2.070 98.400 4.030 ; 
                RECT 102.300 2.070 102.560 4.030 ; 
                RECT 105.460 3.080 105.720 4.020 ; 
                RECT 76.520 0.270 108.220 0.870 ; 
                RECT 76.520 5.580 108.220 6.180 ; 
                RECT 76.520 0.870 77.120 5.580 ; 
                RECT 107.620 0.870 108.220 5.580 ; 
                RECT 82.680 0.270 82.940 4.020 ; 
                RECT 96.060 0.270 96.320 4.020 ; 
                RECT 83.380 0.270 83.640 4.020 ; 
                RECT 95.360 0.270 95.620 4.020 ; 
                RECT 84.960 0.270 85.220 4.030 ; 
                RECT 93.780 0.270 94.040 4.030 ; 
                RECT 89.020 0.270 89.280 4.020 ; 
                RECT 89.720 0.270 89.980 4.020 ; 
                RECT 78.140 0.270 78.400 4.030 ; 
                RECT 98.140 0.270 98.400 4.030 ; 
                RECT 102.300 0.270 102.560 4.030 ; 
                RECT 105.460 0.270 105.720 4.020 ; 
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
                RECT 84.170 22.380 94.830 22.640 ; 
            LAYER Metal2 ;
                RECT 31.705 3.640 39.795 4.160 ; 
                RECT 84.470 22.310 84.870 22.710 ; 
            LAYER Metal3 ;
                RECT 32.600 3.750 32.900 10.750 ; 
                RECT 84.470 22.310 84.870 22.710 ; 
                RECT 72.150 0.000 72.450 10.750 ; 
                RECT 72.150 10.450 72.450 22.660 ; 
            LAYER Metal4 ;
                RECT 32.600 10.450 71.500 10.750 ; 
                RECT 84.520 22.360 84.820 22.660 ; 
                RECT 75.500 22.360 84.820 22.660 ; 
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
                RECT 106.340 14.090 106.600 16.050 ; 
                RECT 106.340 3.080 106.600 4.020 ; 
            LAYER Metal2 ;
                RECT 106.270 15.450 106.670 15.850 ; 
                RECT 106.270 3.420 106.670 3.820 ; 
            LAYER Metal3 ;
                RECT 106.320 3.470 106.620 15.800 ; 
            LAYER Metal4 ;
                RECT 106.320 7.035 106.620 7.335 ; 
                RECT 106.320 7.035 114.320 7.335 ; 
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
            RECT 89.370 15.790 89.630 16.050 ; 
            RECT 87.310 16.320 91.690 16.580 ; 
            RECT 81.800 14.090 82.060 16.050 ; 
            RECT 82.120 16.320 82.620 16.580 ; 
            RECT 96.940 14.090 97.200 16.050 ; 
            RECT 96.380 16.320 96.880 16.580 ; 
            RECT 85.540 12.240 85.800 15.900 ; 
            RECT 86.420 12.240 86.680 15.900 ; 
            RECT 85.860 16.320 86.360 16.580 ; 
            RECT 92.320 12.240 92.580 15.900 ; 
            RECT 93.200 12.240 93.460 15.900 ; 
            RECT 92.640 16.320 93.140 16.580 ; 
            RECT 79.020 14.090 79.280 16.050 ; 
            RECT 79.720 14.090 79.980 16.050 ; 
            RECT 99.520 15.100 99.780 16.040 ; 
            RECT 98.460 16.320 99.460 16.580 ; 
            RECT 100.220 15.100 100.480 16.040 ; 
            RECT 100.540 16.320 101.540 16.580 ; 
            RECT 103.180 12.240 103.440 15.900 ; 
            RECT 102.620 16.320 103.120 16.580 ; 
            RECT 103.880 12.240 104.140 15.900 ; 
            RECT 104.200 16.320 104.700 16.580 ; 
            RECT 105.780 16.320 106.280 16.580 ; 
            RECT 107.360 16.320 111.360 16.580 ; 
            RECT 83.850 18.300 84.110 21.960 ; 
            RECT 85.230 18.300 85.490 21.960 ; 
            RECT 86.610 18.300 86.870 21.960 ; 
            RECT 87.990 18.300 88.250 21.960 ; 
            RECT 89.370 18.300 89.630 21.960 ; 
            RECT 90.750 18.300 91.010 21.960 ; 
            RECT 92.130 18.300 92.390 21.960 ; 
            RECT 93.510 18.300 93.770 21.960 ; 
            RECT 94.890 18.300 95.150 21.960 ; 
            RECT 86.930 17.620 92.070 17.880 ; 
            RECT 81.800 3.080 82.060 4.020 ; 
            RECT 82.120 4.300 82.620 4.560 ; 
            RECT 96.940 3.080 97.200 4.020 ; 
            RECT 96.380 4.300 96.880 4.560 ; 
            RECT 84.260 3.080 84.520 4.020 ; 
            RECT 83.700 4.300 84.200 4.560 ; 
            RECT 94.480 3.080 94.740 4.020 ; 
            RECT 94.800 4.300 95.300 4.560 ; 
            RECT 85.840 2.070 86.100 4.030 ; 
            RECT 85.280 4.300 85.780 4.560 ; 
            RECT 92.900 2.070 93.160 4.030 ; 
            RECT 93.220 4.300 93.720 4.560 ; 
            RECT 88.140 3.080 88.400 4.020 ; 
            RECT 88.460 4.300 88.960 4.560 ; 
            RECT 90.600 3.080 90.860 4.020 ; 
            RECT 90.040 4.300 90.540 4.560 ; 
            RECT 79.020 2.070 79.280 4.030 ; 
            RECT 79.720 2.070 79.980 4.030 ; 
            RECT 80.600 2.070 80.860 4.030 ; 
            RECT 99.020 2.070 99.280 4.030 ; 
            RECT 98.460 4.300 98.960 4.560 ; 
            RECT 100.220 2.070 100.480 4.030 ; 
            RECT 101.100 2.070 101.360 4.030 ; 
            RECT 100.540 4.300 101.040 4.560 ; 
            RECT 103.180 2.070 103.440 4.030 ; 
            RECT 102.620 4.300 103.120 4.560 ; 
            RECT 103.880 2.070 104.140 4.030 ; 
            RECT 104.760 2.070 105.020 4.030 ; 
            RECT 104.200 4.300 104.700 4.560 ; 
            RECT 105.780 4.300 106.280 4.560 ; 
            RECT 87.310 16.320 91.690 16.580 ; 
            RECT 87.310 16.320 91.690 16.580 ; 
            RECT 82.120 16.320 82.960 16.580 ; 
            RECT 96.040 16.320 96.880 16.580 ; 
            RECT 84.940 16.320 86.360 16.580 ; 
            RECT 92.640 16.320 94.060 16.580 ; 
            RECT 98.120 16.320 99.460 16.580 ; 
            RECT 100.200 16.320 101.540 16.580 ; 
            RECT 102.280 16.320 103.120 16.580 ; 
            RECT 103.860 16.320 104.700 16.580 ; 
            RECT 105.440 16.320 106.280 16.580 ; 
            RECT 107.360 16.320 111.360 16.580 ; 
            RECT 82.120 4.300 82.960 4.560 ; 
            RECT 96.040 4.300 96.880 4.560 ; 
            RECT 83.360 4.300 84.200 4.560 ; 
            RECT 94.800 4.300 95.640 4.560 ; 
            RECT 84.940 4.300 85.780 4.560 ; 
            RECT 93.220 4.300 94.060 4.560 ; 
            RECT 88.460 4.300 88.960 4.560 ; 
            RECT 90.040 4.300 90.540 4.560 ; 
            RECT 98.120 4.300 98.960 4.560 ; 
            RECT 100.200 4.300 101.040 4.560 ; 
            RECT 102.280 4.300 103.120 4.560 ; 
            RECT 103.860 4.300 104.700 4.560 ; 
            RECT 105.440 4.300 106.280 4.560 ; 
            RECT 79.020 14.090 79.980 14.390 ; 
            RECT 99.520 15.100 100.480 15.400 ; 
            RECT 103.180 12.240 104.140 12.540 ; 
            RECT 79.020 2.070 79.980 2.370 ; 
            RECT 85.840 3.080 88.400 3.380 ; 
            RECT 90.600 3.080 93.160 3.380 ; 
            RECT 99.020 2.070 100.480 2.370 ; 
            RECT 103.180 2.070 104.140 2.370 ; 
            RECT 89.300 15.720 89.700 16.120 ; 
        LAYER Metal2 ;
            RECT 31.705 4.640 39.795 5.160 ; 
            RECT 31.705 5.640 39.795 6.160 ; 
            RECT 31.705 6.640 39.795 7.160 ; 
            RECT 2.640 17.075 68.860 17.775 ; 
            RECT 2.640 18.325 68.860 19.025 ; 
            RECT 48.985 1.450 49.385 1.850 ; 
            RECT 83.850 18.445 95.150 19.145 ; 
            RECT 83.850 19.775 95.150 20.475 ; 
            RECT 83.850 21.110 95.150 21.810 ; 
            RECT 88.420 16.250 88.820 16.650 ; 
            RECT 90.180 16.250 90.580 16.650 ; 
            RECT 78.950 15.450 79.350 15.850 ; 
            RECT 83.310 4.230 83.710 4.630 ; 
            RECT 95.290 4.230 95.690 4.630 ; 
            RECT 88.420 4.230 88.820 4.630 ; 
            RECT 90.180 4.230 90.580 4.630 ; 
            RECT 80.530 3.430 80.930 3.830 ; 
            RECT 82.610 16.250 83.010 16.650 ; 
            RECT 85.470 15.300 85.870 15.700 ; 
            RECT 93.710 16.250 94.110 16.650 ; 
            RECT 82.610 4.230 83.010 4.630 ; 
            RECT 85.770 3.430 86.170 3.830 ; 
            RECT 93.710 4.230 94.110 4.630 ; 
            RECT 95.990 16.250 96.390 16.650 ; 
            RECT 84.890 16.250 85.290 16.650 ; 
            RECT 93.130 15.300 93.530 15.700 ; 
            RECT 95.990 4.230 96.390 4.630 ; 
            RECT 84.890 4.230 85.290 4.630 ; 
            RECT 92.830 3.430 93.230 3.830 ; 
            RECT 98.070 16.250 98.470 16.650 ; 
            RECT 103.110 15.300 103.510 15.700 ; 
            RECT 105.390 16.250 105.790 16.650 ; 
            RECT 109.160 16.250 109.560 16.650 ; 
            RECT 98.070 4.230 98.470 4.630 ; 
            RECT 104.690 3.430 105.090 3.830 ; 
            RECT 105.390 4.230 105.790 4.630 ; 
            RECT 99.450 15.440 99.850 15.840 ; 
            RECT 102.230 16.250 102.630 16.650 ; 
            RECT 101.030 3.430 101.430 3.830 ; 
            RECT 102.230 4.230 102.630 4.630 ; 
            RECT 87.230 17.550 87.630 17.950 ; 
            RECT 81.730 15.450 82.130 15.850 ; 
            RECT 103.810 16.250 104.210 16.650 ; 
            RECT 81.730 3.420 82.130 3.820 ; 
            RECT 103.810 4.230 104.210 4.630 ; 
            RECT 96.870 15.450 97.270 15.850 ; 
            RECT 100.150 16.250 100.550 16.650 ; 
            RECT 96.870 3.420 97.270 3.820 ; 
            RECT 100.150 4.230 100.550 4.630 ; 
            RECT 89.300 15.720 89.700 16.120 ; 
            RECT 86.350 15.300 86.750 15.700 ; 
            RECT 84.190 3.420 84.590 3.820 ; 
            RECT 92.250 15.300 92.650 15.700 ; 
            RECT 94.410 3.420 94.810 3.820 ; 
        LAYER Metal3 ;
            RECT 34.100 5.750 34.400 18.825 ; 
            RECT 37.100 5.750 37.400 18.825 ; 
            RECT 38.600 1.500 38.900 12.150 ; 
            RECT 48.985 1.450 49.385 1.850 ; 
            RECT 79.000 8.565 79.300 15.800 ; 
            RECT 80.580 3.480 80.880 8.865 ; 
            RECT 83.360 4.280 83.660 8.865 ; 
            RECT 88.470 4.280 88.770 16.600 ; 
            RECT 90.230 4.280 90.530 16.600 ; 
            RECT 95.340 4.280 95.640 8.865 ; 
            RECT 82.660 4.280 82.960 16.600 ; 
            RECT 85.520 8.055 85.820 15.650 ; 
            RECT 85.820 3.480 86.120 8.355 ; 
            RECT 93.760 4.280 94.060 16.600 ; 
            RECT 85.520 8.055 86.120 8.355 ; 
            RECT 84.940 4.280 85.240 16.600 ; 
            RECT 92.880 3.480 93.180 7.335 ; 
            RECT 93.180 7.035 93.480 15.650 ; 
            RECT 96.040 4.280 96.340 16.600 ; 
            RECT 92.880 7.035 93.480 7.335 ; 
            RECT 98.120 4.280 98.420 16.600 ; 
            RECT 103.160 8.565 103.460 15.650 ; 
            RECT 104.740 3.480 105.040 8.865 ; 
            RECT 105.440 4.280 105.740 16.600 ; 
            RECT 109.210 8.565 109.510 16.600 ; 
            RECT 99.500 8.055 99.800 15.790 ; 
            RECT 101.080 3.480 101.380 8.355 ; 
            RECT 102.280 4.280 102.580 16.600 ; 
            RECT 87.230 17.550 87.630 17.950 ; 
            RECT 81.780 3.470 82.080 15.800 ; 
            RECT 103.860 4.280 104.160 16.600 ; 
            RECT 96.920 3.470 97.220 15.800 ; 
            RECT 100.200 4.280 100.500 16.600 ; 
            RECT 89.350 15.770 89.650 18.945 ; 
            RECT 84.240 3.470 84.540 7.845 ; 
            RECT 86.400 7.545 86.700 21.610 ; 
            RECT 92.300 7.545 92.600 21.610 ; 
            RECT 94.460 3.470 94.760 7.845 ; 
            RECT 73.750 11.850 74.050 17.900 ; 
        LAYER Metal4 ;
            RECT 38.600 1.500 49.335 1.800 ; 
            RECT 38.600 11.850 71.500 12.150 ; 
            RECT 79.000 8.565 95.640 8.865 ; 
            RECT 82.660 8.055 94.060 8.355 ; 
            RECT 84.940 7.035 96.340 7.335 ; 
            RECT 98.120 8.565 109.510 8.865 ; 
            RECT 99.500 8.055 102.580 8.355 ; 
            RECT 87.280 17.600 87.580 17.900 ; 
            RECT 81.780 9.075 104.160 9.375 ; 
            RECT 96.920 7.545 100.500 7.845 ; 
            RECT 84.240 7.545 86.700 7.845 ; 
            RECT 92.300 7.545 94.760 7.845 ; 
            RECT 84.940 6.525 96.340 6.825 ; 
            RECT 75.500 17.600 87.580 17.900 ; 
            RECT 70.500 11.850 74.050 12.150 ; 
            RECT 73.750 17.600 76.150 17.900 ; 
    END 
END fuse_bit 
END LIBRARY 

