VERSION 5.8 ; 
MACRO fuse_bit
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.260 BY 24.880 ;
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
                RECT 94.930 15.790 95.190 16.050 ; 
                RECT 99.690 15.790 99.950 16.050 ; 
                RECT 90.620 14.090 90.880 16.050 ; 
                RECT 104.000 14.090 104.260 16.050 ; 
                RECT 78.140 14.090 78.400 16.050 ; 
                RECT 82.200 14.090 82.460 16.050 ; 
                RECT 85.380 14.090 85.640 16.050 ; 
                RECT 86.080 14.090 86.340 16.050 ; 
                RECT 88.540 14.090 88.800 16.050 ; 
                RECT 106.080 15.100 106.340 16.040 ; 
                RECT 109.540 15.100 109.800 16.040 ; 
                RECT 110.240 12.240 110.500 15.900 ; 
                RECT 112.700 12.240 112.960 15.900 ; 
                RECT 113.400 14.090 113.660 16.050 ; 
                RECT 114.980 12.240 115.240 15.900 ; 
                RECT 119.360 12.240 119.620 15.900 ; 
                RECT 89.900 18.300 90.160 21.960 ; 
                RECT 91.280 18.300 91.540 21.960 ; 
                RECT 89.900 22.380 91.540 22.640 ; 
                RECT 89.900 21.910 90.160 22.640 ; 
                RECT 91.280 21.910 91.540 22.640 ; 
                RECT 103.340 18.300 103.600 21.960 ; 
                RECT 104.720 18.300 104.980 21.960 ; 
                RECT 103.340 22.380 104.980 22.640 ; 
                RECT 103.340 21.910 103.600 22.640 ; 
                RECT 104.720 21.910 104.980 22.640 ; 
                RECT 76.120 10.070 121.640 10.670 ; 
                RECT 76.120 23.660 121.640 24.260 ; 
                RECT 76.120 10.670 76.720 23.660 ; 
                RECT 121.040 10.670 121.640 23.660 ; 
                RECT 76.120 22.380 91.540 22.640 ; 
                RECT 103.340 22.380 121.640 22.640 ; 
                RECT 94.930 10.070 95.190 16.050 ; 
                RECT 99.690 10.070 99.950 16.050 ; 
                RECT 90.620 10.070 90.880 16.050 ; 
                RECT 104.000 10.070 104.260 16.050 ; 
                RECT 78.140 10.070 78.400 16.050 ; 
                RECT 82.200 10.070 82.460 16.050 ; 
                RECT 85.380 10.070 85.640 16.050 ; 
                RECT 86.080 10.070 86.340 16.050 ; 
                RECT 88.540 10.070 88.800 16.050 ; 
                RECT 106.080 10.070 106.340 16.040 ; 
                RECT 109.540 10.070 109.800 16.040 ; 
                RECT 110.240 10.070 110.500 15.900 ; 
                RECT 112.700 10.070 112.960 15.900 ; 
                RECT 113.400 10.070 113.660 16.050 ; 
                RECT 114.980 10.070 115.240 15.900 ; 
                RECT 119.360 10.070 119.620 15.900 ; 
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
                RECT 90.620 3.080 90.880 4.020 ; 
                RECT 104.000 3.080 104.260 4.020 ; 
                RECT 91.320 3.080 91.580 4.020 ; 
                RECT 103.300 3.080 103.560 4.020 ; 
                RECT 92.900 2.070 93.160 4.030 ; 
                RECT 101.720 2.070 101.980 4.030 ; 
                RECT 96.960 3.080 97.220 4.020 ; 
                RECT 97.660 3.080 97.920 4.020 ; 
                RECT 78.140 3.080 78.400 4.020 ; 
                RECT 81.320 3.080 81.580 4.020 ; 
                RECT 85.380 3.080 85.640 4.020 ; 
                RECT 86.080 2.070 86.340 4.030 ; 
                RECT 106.080 2.070 106.340 4.030 ; 
                RECT 110.240 2.070 110.500 4.030 ; 
                RECT 113.400 3.080 113.660 4.020 ; 
                RECT 76.520 0.270 116.160 0.870 ; 
                RECT 76.520 5.580 116.160 6.180 ; 
                RECT 76.520 0.870 77.120 5.580 ; 
                RECT 115.560 0.870 116.160 5.580 ; 
                RECT 90.620 0.270 90.880 4.020 ; 
                RECT 104.000 0.270 104.260 4.020 ; 
                RECT 91.320 0.270 91.580 4.020 ; 
                RECT 103.300 0.270 103.560 4.020 ; 
                RECT 92.900 0.270 93.160 4.030 ; 
                RECT 101.720 0.270 101.980 4.030 ; 
                RECT 96.960 0.270 97.220 4.020 ; 
                RECT 97.660 0.270 97.920 4.020 ; 
                RECT 78.140 0.270 78.400 4.020 ; 
                RECT 81.320 0.270 81.580 4.020 ; 
                RECT 85.380 0.270 85.640 4.020 ; 
                RECT 86.080 0.270 86.340 4.030 ; 
                RECT 106.080 0.270 106.340 4.030 ; 
                RECT 110.240 0.270 110.500 4.030 ; 
                RECT 113.400 0.270 113.660 4.020 ; 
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
                RECT 92.110 22.380 102.770 22.640 ; 
            LAYER Metal2 ;
                RECT 31.705 3.640 39.795 4.160 ; 
                RECT 92.410 22.310 92.810 22.710 ; 
            LAYER Metal3 ;
                RECT 32.600 3.750 32.900 10.750 ; 
                RECT 92.410 22.310 92.810 22.710 ; 
                RECT 72.150 0.000 72.450 10.750 ; 
                RECT 72.150 10.450 72.450 22.660 ; 
            LAYER Metal4 ;
                RECT 32.600 10.450 71.500 10.750 ; 
                RECT 92.460 22.360 92.760 22.660 ; 
                RECT 75.500 22.360 92.760 22.660 ; 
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
                RECT 82.920 14.090 83.180 16.050 ; 
                RECT 80.600 3.080 80.860 4.020 ; 
            LAYER Metal2 ;
                RECT 35.550 7.580 35.950 7.980 ; 
                RECT 82.850 15.450 83.250 15.850 ; 
                RECT 80.530 3.420 80.930 3.820 ; 
            LAYER Metal3 ;
                RECT 35.600 7.630 35.900 11.450 ; 
                RECT 80.580 3.470 80.880 8.355 ; 
                RECT 82.900 8.055 83.200 15.800 ; 
                RECT 72.950 0.000 73.250 11.450 ; 
                RECT 72.950 8.055 73.250 11.450 ; 
            LAYER Metal4 ;
                RECT 35.600 11.150 71.500 11.450 ; 
                RECT 80.580 8.055 83.200 8.355 ; 
                RECT 75.500 8.055 83.200 8.355 ; 
                RECT 70.500 11.150 73.250 11.450 ; 
                RECT 72.950 8.055 76.150 8.355 ; 
        END 
    END READ 
    PIN CLK 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 78.460 16.320 78.960 16.580 ; 
                RECT 83.240 16.320 83.740 16.580 ; 
                RECT 87.980 16.320 88.480 16.580 ; 
                RECT 78.460 4.300 78.960 4.560 ; 
                RECT 83.240 4.300 83.740 4.560 ; 
                RECT 87.980 4.300 88.480 4.560 ; 
                RECT 78.120 16.320 78.960 16.580 ; 
                RECT 82.370 16.320 83.740 16.580 ; 
                RECT 87.640 16.320 88.480 16.580 ; 
                RECT 78.120 4.300 78.960 4.560 ; 
                RECT 82.370 4.300 83.740 4.560 ; 
                RECT 87.640 4.300 88.480 4.560 ; 
            LAYER Metal2 ;
                RECT 78.070 16.250 78.470 16.650 ; 
                RECT 82.320 16.250 82.720 16.650 ; 
                RECT 87.590 16.250 87.990 16.650 ; 
                RECT 78.070 4.230 78.470 4.630 ; 
                RECT 82.320 4.230 82.720 4.630 ; 
                RECT 87.590 4.230 87.990 4.630 ; 
            LAYER Metal3 ;
                RECT 78.120 4.280 78.420 16.600 ; 
                RECT 82.370 4.280 82.670 16.600 ; 
                RECT 87.640 4.280 87.940 16.600 ; 
                RECT 74.550 0.000 74.850 7.335 ; 
            LAYER Metal4 ;
                RECT 78.120 7.035 87.940 7.335 ; 
                RECT 75.500 7.035 87.940 7.335 ; 
                RECT 74.550 7.035 76.150 7.335 ; 
        END 
    END CLK 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 114.280 14.090 114.540 16.050 ; 
                RECT 114.280 3.080 114.540 4.020 ; 
            LAYER Metal2 ;
                RECT 114.210 15.450 114.610 15.850 ; 
                RECT 114.210 3.420 114.610 3.820 ; 
            LAYER Metal3 ;
                RECT 114.260 3.470 114.560 15.800 ; 
            LAYER Metal4 ;
                RECT 114.260 7.035 114.560 7.335 ; 
                RECT 114.260 7.035 122.260 7.335 ; 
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
            RECT 97.310 15.790 97.570 16.050 ; 
            RECT 95.250 16.320 99.630 16.580 ; 
            RECT 89.740 14.090 90.000 16.050 ; 
            RECT 90.060 16.320 90.560 16.580 ; 
            RECT 104.880 14.090 105.140 16.050 ; 
            RECT 104.320 16.320 104.820 16.580 ; 
            RECT 93.480 12.240 93.740 15.900 ; 
            RECT 94.360 12.240 94.620 15.900 ; 
            RECT 93.800 16.320 94.300 16.580 ; 
            RECT 100.260 12.240 100.520 15.900 ; 
            RECT 101.140 12.240 101.400 15.900 ; 
            RECT 100.580 16.320 101.080 16.580 ; 
            RECT 79.020 14.090 79.280 16.050 ; 
            RECT 79.720 14.090 79.980 16.050 ; 
            RECT 80.600 14.090 80.860 16.050 ; 
            RECT 80.040 16.320 80.540 16.580 ; 
            RECT 81.320 14.090 81.580 16.050 ; 
            RECT 81.640 16.320 82.140 16.580 ; 
            RECT 83.800 14.090 84.060 16.050 ; 
            RECT 84.500 14.090 84.760 16.050 ; 
            RECT 84.820 16.320 85.320 16.580 ; 
            RECT 86.960 14.090 87.220 16.050 ; 
            RECT 86.400 16.320 86.900 16.580 ; 
            RECT 87.660 14.090 87.920 16.050 ; 
            RECT 107.460 15.100 107.720 16.040 ; 
            RECT 106.400 16.320 107.400 16.580 ; 
            RECT 108.160 15.100 108.420 16.040 ; 
            RECT 108.480 16.320 109.480 16.580 ; 
            RECT 111.120 12.240 111.380 15.900 ; 
            RECT 110.560 16.320 111.060 16.580 ; 
            RECT 111.820 12.240 112.080 15.900 ; 
            RECT 112.140 16.320 112.640 16.580 ; 
            RECT 113.720 16.320 114.220 16.580 ; 
            RECT 115.300 16.320 119.300 16.580 ; 
            RECT 91.790 18.300 92.050 21.960 ; 
            RECT 93.170 18.300 93.430 21.960 ; 
            RECT 94.550 18.300 94.810 21.960 ; 
            RECT 95.930 18.300 96.190 21.960 ; 
            RECT 97.310 18.300 97.570 21.960 ; 
            RECT 98.690 18.300 98.950 21.960 ; 
            RECT 100.070 18.300 100.330 21.960 ; 
            RECT 101.450 18.300 101.710 21.960 ; 
            RECT 102.830 18.300 103.090 21.960 ; 
            RECT 94.870 17.620 100.010 17.880 ; 
            RECT 89.740 3.080 90.000 4.020 ; 
            RECT 90.060 4.300 90.560 4.560 ; 
            RECT 104.880 3.080 105.140 4.020 ; 
            RECT 104.320 4.300 104.820 4.560 ; 
            RECT 92.200 3.080 92.460 4.020 ; 
            RECT 91.640 4.300 92.140 4.560 ; 
            RECT 102.420 3.080 102.680 4.020 ; 
            RECT 102.740 4.300 103.240 4.560 ; 
            RECT 93.780 2.070 94.040 4.030 ; 
            RECT 93.220 4.300 93.720 4.560 ; 
            RECT 100.840 2.070 101.100 4.030 ; 
            RECT 101.160 4.300 101.660 4.560 ; 
            RECT 96.080 3.080 96.340 4.020 ; 
            RECT 96.400 4.300 96.900 4.560 ; 
            RECT 98.540 3.080 98.800 4.020 ; 
            RECT 97.980 4.300 98.480 4.560 ; 
            RECT 79.020 3.080 79.280 4.020 ; 
            RECT 79.720 3.080 79.980 4.020 ; 
            RECT 80.040 4.300 80.540 4.560 ; 
            RECT 82.200 3.080 82.460 4.020 ; 
            RECT 81.640 4.300 82.140 4.560 ; 
            RECT 82.920 3.080 83.180 4.020 ; 
            RECT 83.800 3.080 84.060 4.020 ; 
            RECT 84.500 3.080 84.760 4.020 ; 
            RECT 84.820 4.300 85.320 4.560 ; 
            RECT 86.960 2.070 87.220 4.030 ; 
            RECT 86.400 4.300 86.900 4.560 ; 
            RECT 87.660 2.070 87.920 4.030 ; 
            RECT 88.540 2.070 88.800 4.030 ; 
            RECT 106.960 2.070 107.220 4.030 ; 
            RECT 106.400 4.300 106.900 4.560 ; 
            RECT 108.160 2.070 108.420 4.030 ; 
            RECT 109.040 2.070 109.300 4.030 ; 
            RECT 108.480 4.300 108.980 4.560 ; 
            RECT 111.120 2.070 111.380 4.030 ; 
            RECT 110.560 4.300 111.060 4.560 ; 
            RECT 111.820 2.070 112.080 4.030 ; 
            RECT 112.700 2.070 112.960 4.030 ; 
            RECT 112.140 4.300 112.640 4.560 ; 
            RECT 113.720 4.300 114.220 4.560 ; 
            RECT 95.250 16.320 99.630 16.580 ; 
            RECT 95.250 16.320 99.630 16.580 ; 
            RECT 90.060 16.320 90.900 16.580 ; 
            RECT 103.980 16.320 104.820 16.580 ; 
            RECT 92.880 16.320 94.300 16.580 ; 
            RECT 100.580 16.320 102.000 16.580 ; 
            RECT 80.040 16.320 81.410 16.580 ; 
            RECT 81.640 16.320 82.140 16.580 ; 
            RECT 84.820 16.320 85.660 16.580 ; 
            RECT 86.060 16.320 86.900 16.580 ; 
            RECT 106.060 16.320 107.400 16.580 ; 
            RECT 108.140 16.320 109.480 16.580 ; 
            RECT 110.220 16.320 111.060 16.580 ; 
            RECT 111.800 16.320 112.640 16.580 ; 
            RECT 113.380 16.320 114.220 16.580 ; 
            RECT 115.300 16.320 119.300 16.580 ; 
            RECT 90.060 4.300 90.900 4.560 ; 
            RECT 103.980 4.300 104.820 4.560 ; 
            RECT 91.300 4.300 92.140 4.560 ; 
            RECT 102.740 4.300 103.580 4.560 ; 
            RECT 92.880 4.300 93.720 4.560 ; 
            RECT 101.160 4.300 102.000 4.560 ; 
            RECT 96.400 4.300 96.900 4.560 ; 
            RECT 97.980 4.300 98.480 4.560 ; 
            RECT 80.040 4.300 81.410 4.560 ; 
            RECT 81.640 4.300 82.140 4.560 ; 
            RECT 84.820 4.300 85.660 4.560 ; 
            RECT 86.060 4.300 86.900 4.560 ; 
            RECT 106.060 4.300 106.900 4.560 ; 
            RECT 108.140 4.300 108.980 4.560 ; 
            RECT 110.220 4.300 111.060 4.560 ; 
            RECT 111.800 4.300 112.640 4.560 ; 
            RECT 113.380 4.300 114.220 4.560 ; 
            RECT 80.600 14.090 81.580 14.390 ; 
            RECT 82.200 3.080 83.180 3.380 ; 
            RECT 86.960 14.090 87.920 14.390 ; 
            RECT 107.460 15.100 108.420 15.400 ; 
            RECT 111.120 12.240 112.080 12.540 ; 
            RECT 86.960 2.070 87.920 2.370 ; 
            RECT 93.780 3.080 96.340 3.380 ; 
            RECT 98.540 3.080 101.100 3.380 ; 
            RECT 106.960 2.070 108.420 2.370 ; 
            RECT 111.120 2.070 112.080 2.370 ; 
            RECT 97.240 15.720 97.640 16.120 ; 
        LAYER Metal2 ;
            RECT 31.705 4.640 39.795 5.160 ; 
            RECT 31.705 5.640 39.795 6.160 ; 
            RECT 31.705 6.640 39.795 7.160 ; 
            RECT 2.640 17.075 68.860 17.775 ; 
            RECT 2.640 18.325 68.860 19.025 ; 
            RECT 48.985 1.450 49.385 1.850 ; 
            RECT 91.790 18.445 103.090 19.145 ; 
            RECT 91.790 19.775 103.090 20.475 ; 
            RECT 91.790 21.110 103.090 21.810 ; 
            RECT 78.950 15.450 79.350 15.850 ; 
            RECT 81.060 16.250 81.460 16.650 ; 
            RECT 78.950 3.420 79.350 3.820 ; 
            RECT 81.060 4.230 81.460 4.630 ; 
            RECT 96.360 16.250 96.760 16.650 ; 
            RECT 98.120 16.250 98.520 16.650 ; 
            RECT 86.890 15.450 87.290 15.850 ; 
            RECT 91.250 4.230 91.650 4.630 ; 
            RECT 103.230 4.230 103.630 4.630 ; 
            RECT 96.360 4.230 96.760 4.630 ; 
            RECT 98.120 4.230 98.520 4.630 ; 
            RECT 88.470 3.430 88.870 3.830 ; 
            RECT 90.550 16.250 90.950 16.650 ; 
            RECT 93.410 15.300 93.810 15.700 ; 
            RECT 101.650 16.250 102.050 16.650 ; 
            RECT 90.550 4.230 90.950 4.630 ; 
            RECT 93.710 3.430 94.110 3.830 ; 
            RECT 101.650 4.230 102.050 4.630 ; 
            RECT 103.930 16.250 104.330 16.650 ; 
            RECT 92.830 16.250 93.230 16.650 ; 
            RECT 101.070 15.300 101.470 15.700 ; 
            RECT 103.930 4.230 104.330 4.630 ; 
            RECT 92.830 4.230 93.230 4.630 ; 
            RECT 100.770 3.430 101.170 3.830 ; 
            RECT 106.010 16.250 106.410 16.650 ; 
            RECT 111.050 15.300 111.450 15.700 ; 
            RECT 113.330 16.250 113.730 16.650 ; 
            RECT 117.100 16.250 117.500 16.650 ; 
            RECT 106.010 4.230 106.410 4.630 ; 
            RECT 112.630 3.430 113.030 3.830 ; 
            RECT 113.330 4.230 113.730 4.630 ; 
            RECT 107.390 15.440 107.790 15.840 ; 
            RECT 110.170 16.250 110.570 16.650 ; 
            RECT 108.970 3.430 109.370 3.830 ; 
            RECT 110.170 4.230 110.570 4.630 ; 
            RECT 95.170 17.550 95.570 17.950 ; 
            RECT 79.650 15.450 80.050 15.850 ; 
            RECT 83.730 15.450 84.130 15.850 ; 
            RECT 85.310 16.250 85.710 16.650 ; 
            RECT 86.010 16.250 86.410 16.650 ; 
            RECT 79.650 3.420 80.050 3.820 ; 
            RECT 83.730 3.420 84.130 3.820 ; 
            RECT 85.310 4.230 85.710 4.630 ; 
            RECT 86.010 4.230 86.410 4.630 ; 
            RECT 81.690 16.250 82.090 16.650 ; 
            RECT 84.430 15.450 84.830 15.850 ; 
            RECT 81.690 4.230 82.090 4.630 ; 
            RECT 84.430 3.420 84.830 3.820 ; 
            RECT 89.670 15.450 90.070 15.850 ; 
            RECT 111.750 16.250 112.150 16.650 ; 
            RECT 89.670 3.420 90.070 3.820 ; 
            RECT 111.750 4.230 112.150 4.630 ; 
            RECT 104.810 15.450 105.210 15.850 ; 
            RECT 108.090 16.250 108.490 16.650 ; 
            RECT 104.810 3.420 105.210 3.820 ; 
            RECT 108.090 4.230 108.490 4.630 ; 
            RECT 97.240 15.720 97.640 16.120 ; 
            RECT 94.290 15.300 94.690 15.700 ; 
            RECT 92.130 3.420 92.530 3.820 ; 
            RECT 100.190 15.300 100.590 15.700 ; 
            RECT 102.350 3.420 102.750 3.820 ; 
        LAYER Metal3 ;
            RECT 34.100 5.750 34.400 18.825 ; 
            RECT 37.100 5.750 37.400 18.825 ; 
            RECT 38.600 1.500 38.900 12.150 ; 
            RECT 48.985 1.450 49.385 1.850 ; 
            RECT 79.000 3.470 79.300 15.800 ; 
            RECT 81.110 4.280 81.410 16.600 ; 
            RECT 86.940 8.565 87.240 15.800 ; 
            RECT 88.520 3.480 88.820 8.865 ; 
            RECT 91.300 4.280 91.600 8.865 ; 
            RECT 96.410 4.280 96.710 16.600 ; 
            RECT 98.170 4.280 98.470 16.600 ; 
            RECT 103.280 4.280 103.580 8.865 ; 
            RECT 90.600 4.280 90.900 16.600 ; 
            RECT 93.460 8.055 93.760 15.650 ; 
            RECT 93.760 3.480 94.060 8.355 ; 
            RECT 101.700 4.280 102.000 16.600 ; 
            RECT 93.460 8.055 94.060 8.355 ; 
            RECT 92.880 4.280 93.180 16.600 ; 
            RECT 100.820 3.480 101.120 7.335 ; 
            RECT 101.120 7.035 101.420 15.650 ; 
            RECT 103.980 4.280 104.280 16.600 ; 
            RECT 100.820 7.035 101.420 7.335 ; 
            RECT 106.060 4.280 106.360 16.600 ; 
            RECT 111.100 8.565 111.400 15.650 ; 
            RECT 112.680 3.480 112.980 8.865 ; 
            RECT 113.380 4.280 113.680 16.600 ; 
            RECT 117.150 8.565 117.450 16.600 ; 
            RECT 107.440 8.055 107.740 15.790 ; 
            RECT 109.020 3.480 109.320 8.355 ; 
            RECT 110.220 4.280 110.520 16.600 ; 
            RECT 95.170 17.550 95.570 17.950 ; 
            RECT 79.700 3.470 80.000 15.800 ; 
            RECT 83.780 3.470 84.080 15.800 ; 
            RECT 85.360 4.280 85.660 16.600 ; 
            RECT 86.060 4.280 86.360 16.600 ; 
            RECT 81.740 4.280 82.040 16.600 ; 
            RECT 84.480 3.470 84.780 15.800 ; 
            RECT 89.720 3.470 90.020 15.800 ; 
            RECT 111.800 4.280 112.100 16.600 ; 
            RECT 104.860 3.470 105.160 15.800 ; 
            RECT 108.140 4.280 108.440 16.600 ; 
            RECT 97.290 15.770 97.590 18.945 ; 
            RECT 92.180 3.470 92.480 7.845 ; 
            RECT 94.340 7.545 94.640 21.610 ; 
            RECT 100.240 7.545 100.540 21.610 ; 
            RECT 102.400 3.470 102.700 7.845 ; 
            RECT 73.750 11.850 74.050 17.900 ; 
        LAYER Metal4 ;
            RECT 38.600 1.500 49.335 1.800 ; 
            RECT 38.600 11.850 71.500 12.150 ; 
            RECT 79.000 9.075 81.410 9.375 ; 
            RECT 86.940 8.565 103.580 8.865 ; 
            RECT 90.600 8.055 102.000 8.355 ; 
            RECT 92.880 7.035 104.280 7.335 ; 
            RECT 106.060 8.565 117.450 8.865 ; 
            RECT 107.440 8.055 110.520 8.355 ; 
            RECT 95.220 17.600 95.520 17.900 ; 
            RECT 79.700 8.565 86.360 8.865 ; 
            RECT 81.740 9.075 84.780 9.375 ; 
            RECT 89.720 9.075 112.100 9.375 ; 
            RECT 104.860 7.545 108.440 7.845 ; 
            RECT 92.180 7.545 94.640 7.845 ; 
            RECT 100.240 7.545 102.700 7.845 ; 
            RECT 92.880 6.525 104.280 6.825 ; 
            RECT 75.500 17.600 95.520 17.900 ; 
            RECT 70.500 11.850 74.050 12.150 ; 
            RECT 73.750 17.600 76.150 17.900 ; 
    END 
END fuse_bit 
END LIBRARY 

