VERSION 5.8 ; 
MACRO fuse_comparator
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 46.760 BY 24.880 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 19.430 15.790 19.690 16.050 ; 
                RECT 24.190 15.790 24.450 16.050 ; 
                RECT 15.120 14.090 15.380 16.050 ; 
                RECT 28.500 14.090 28.760 16.050 ; 
                RECT 2.640 14.090 2.900 16.050 ; 
                RECT 6.700 14.090 6.960 16.050 ; 
                RECT 9.880 14.090 10.140 16.050 ; 
                RECT 10.580 14.090 10.840 16.050 ; 
                RECT 13.040 14.090 13.300 16.050 ; 
                RECT 30.580 15.100 30.840 16.040 ; 
                RECT 34.040 15.100 34.300 16.040 ; 
                RECT 34.740 12.240 35.000 15.900 ; 
                RECT 37.200 12.240 37.460 15.900 ; 
                RECT 37.900 14.090 38.160 16.050 ; 
                RECT 39.480 12.240 39.740 15.900 ; 
                RECT 43.860 12.240 44.120 15.900 ; 
                RECT 14.400 18.300 14.660 21.960 ; 
                RECT 15.780 18.300 16.040 21.960 ; 
                RECT 14.400 22.380 16.040 22.640 ; 
                RECT 14.400 21.910 14.660 22.640 ; 
                RECT 15.780 21.910 16.040 22.640 ; 
                RECT 27.840 18.300 28.100 21.960 ; 
                RECT 29.220 18.300 29.480 21.960 ; 
                RECT 27.840 22.380 29.480 22.640 ; 
                RECT 27.840 21.910 28.100 22.640 ; 
                RECT 29.220 21.910 29.480 22.640 ; 
                RECT 0.620 10.070 46.140 10.670 ; 
                RECT 0.620 23.660 46.140 24.260 ; 
                RECT 0.620 10.670 1.220 23.660 ; 
                RECT 45.540 10.670 46.140 23.660 ; 
                RECT 0.620 22.380 16.040 22.640 ; 
                RECT 27.840 22.380 46.140 22.640 ; 
                RECT 19.430 10.070 19.690 16.050 ; 
                RECT 24.190 10.070 24.450 16.050 ; 
                RECT 15.120 10.070 15.380 16.050 ; 
                RECT 28.500 10.070 28.760 16.050 ; 
                RECT 2.640 10.070 2.900 16.050 ; 
                RECT 6.700 10.070 6.960 16.050 ; 
                RECT 9.880 10.070 10.140 16.050 ; 
                RECT 10.580 10.070 10.840 16.050 ; 
                RECT 13.040 10.070 13.300 16.050 ; 
                RECT 30.580 10.070 30.840 16.040 ; 
                RECT 34.040 10.070 34.300 16.040 ; 
                RECT 34.740 10.070 35.000 15.900 ; 
                RECT 37.200 10.070 37.460 15.900 ; 
                RECT 37.900 10.070 38.160 16.050 ; 
                RECT 39.480 10.070 39.740 15.900 ; 
                RECT 43.860 10.070 44.120 15.900 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.120 3.080 15.380 4.020 ; 
                RECT 28.500 3.080 28.760 4.020 ; 
                RECT 15.820 3.080 16.080 4.020 ; 
                RECT 27.800 3.080 28.060 4.020 ; 
                RECT 17.400 2.070 17.660 4.030 ; 
                RECT 26.220 2.070 26.480 4.030 ; 
                RECT 21.460 3.080 21.720 4.020 ; 
                RECT 22.160 3.080 22.420 4.020 ; 
                RECT 2.640 3.080 2.900 4.020 ; 
                RECT 5.820 3.080 6.080 4.020 ; 
                RECT 9.880 3.080 10.140 4.020 ; 
                RECT 10.580 2.070 10.840 4.030 ; 
                RECT 30.580 2.070 30.840 4.030 ; 
                RECT 34.740 2.070 35.000 4.030 ; 
                RECT 37.900 3.080 38.160 4.020 ; 
                RECT 1.020 0.270 40.660 0.870 ; 
                RECT 1.020 5.580 40.660 6.180 ; 
                RECT 1.020 0.870 1.620 5.580 ; 
                RECT 40.060 0.870 40.660 5.580 ; 
                RECT 15.120 0.270 15.380 4.020 ; 
                RECT 28.500 0.270 28.760 4.020 ; 
                RECT 15.820 0.270 16.080 4.020 ; 
                RECT 27.800 0.270 28.060 4.020 ; 
                RECT 17.400 0.270 17.660 4.030 ; 
                RECT 26.220 0.270 26.480 4.030 ; 
                RECT 21.460 0.270 21.720 4.020 ; 
                RECT 22.160 0.270 22.420 4.020 ; 
                RECT 2.640 0.270 2.900 4.020 ; 
                RECT 5.820 0.270 6.080 4.020 ; 
                RECT 9.880 0.270 10.140 4.020 ; 
                RECT 10.580 0.270 10.840 4.030 ; 
                RECT 30.580 0.270 30.840 4.030 ; 
                RECT 34.740 0.270 35.000 4.030 ; 
                RECT 37.900 0.270 38.160 4.020 ; 
        END 
    END VSS 
    PIN F 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 16.610 22.380 27.270 22.640 ; 
            LAYER Metal2 ;
                RECT 16.910 22.310 17.310 22.710 ; 
            LAYER Metal3 ;
                RECT 16.910 22.310 17.310 22.710 ; 
            LAYER Metal4 ;
                RECT 16.960 22.360 17.260 22.660 ; 
                RECT 0.000 22.360 17.260 22.660 ; 
        END 
    END F 
    PIN REF 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 19.370 17.620 24.510 17.880 ; 
            LAYER Metal2 ;
                RECT 19.670 17.550 20.070 17.950 ; 
            LAYER Metal3 ;
                RECT 19.670 17.550 20.070 17.950 ; 
            LAYER Metal4 ;
                RECT 19.720 17.600 20.020 17.900 ; 
                RECT 0.000 17.600 20.020 17.900 ; 
        END 
    END REF 
    PIN READ 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.420 14.090 7.680 16.050 ; 
                RECT 5.100 3.080 5.360 4.020 ; 
            LAYER Metal2 ;
                RECT 7.350 15.450 7.750 15.850 ; 
                RECT 5.030 3.420 5.430 3.820 ; 
            LAYER Metal3 ;
                RECT 5.080 3.470 5.380 8.355 ; 
                RECT 7.400 8.055 7.700 15.800 ; 
            LAYER Metal4 ;
                RECT 5.080 8.055 7.700 8.355 ; 
                RECT 0.000 8.055 7.700 8.355 ; 
        END 
    END READ 
    PIN CLK 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.960 16.320 3.460 16.580 ; 
                RECT 7.740 16.320 8.240 16.580 ; 
                RECT 12.480 16.320 12.980 16.580 ; 
                RECT 2.960 4.300 3.460 4.560 ; 
                RECT 7.740 4.300 8.240 4.560 ; 
                RECT 12.480 4.300 12.980 4.560 ; 
                RECT 2.620 16.320 3.460 16.580 ; 
                RECT 6.870 16.320 8.240 16.580 ; 
                RECT 12.140 16.320 12.980 16.580 ; 
                RECT 2.620 4.300 3.460 4.560 ; 
                RECT 6.870 4.300 8.240 4.560 ; 
                RECT 12.140 4.300 12.980 4.560 ; 
            LAYER Metal2 ;
                RECT 2.570 16.250 2.970 16.650 ; 
                RECT 6.820 16.250 7.220 16.650 ; 
                RECT 12.090 16.250 12.490 16.650 ; 
                RECT 2.570 4.230 2.970 4.630 ; 
                RECT 6.820 4.230 7.220 4.630 ; 
                RECT 12.090 4.230 12.490 4.630 ; 
            LAYER Metal3 ;
                RECT 2.620 4.280 2.920 16.600 ; 
                RECT 6.870 4.280 7.170 16.600 ; 
                RECT 12.140 4.280 12.440 16.600 ; 
            LAYER Metal4 ;
                RECT 2.620 7.035 12.440 7.335 ; 
                RECT 0.000 7.035 12.440 7.335 ; 
        END 
    END CLK 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 38.780 14.090 39.040 16.050 ; 
                RECT 38.780 3.080 39.040 4.020 ; 
            LAYER Metal2 ;
                RECT 38.710 15.450 39.110 15.850 ; 
                RECT 38.710 3.420 39.110 3.820 ; 
            LAYER Metal3 ;
                RECT 38.760 3.470 39.060 15.800 ; 
            LAYER Metal4 ;
                RECT 38.760 7.035 39.060 7.335 ; 
                RECT 38.760 7.035 46.760 7.335 ; 
        END 
    END Q 
    OBS 
        LAYER Metal1 ;
            RECT 21.810 15.790 22.070 16.050 ; 
            RECT 19.750 16.320 24.130 16.580 ; 
            RECT 14.240 14.090 14.500 16.050 ; 
            RECT 14.560 16.320 15.060 16.580 ; 
            RECT 29.380 14.090 29.640 16.050 ; 
            RECT 28.820 16.320 29.320 16.580 ; 
            RECT 17.980 12.240 18.240 15.900 ; 
            RECT 18.860 12.240 19.120 15.900 ; 
            RECT 18.300 16.320 18.800 16.580 ; 
            RECT 24.760 12.240 25.020 15.900 ; 
            RECT 25.640 12.240 25.900 15.900 ; 
            RECT 25.080 16.320 25.580 16.580 ; 
            RECT 3.520 14.090 3.780 16.050 ; 
            RECT 4.220 14.090 4.480 16.050 ; 
            RECT 5.100 14.090 5.360 16.050 ; 
            RECT 4.540 16.320 5.040 16.580 ; 
            RECT 5.820 14.090 6.080 16.050 ; 
            RECT 6.140 16.320 6.640 16.580 ; 
            RECT 8.300 14.090 8.560 16.050 ; 
            RECT 9.000 14.090 9.260 16.050 ; 
            RECT 9.320 16.320 9.820 16.580 ; 
            RECT 11.460 14.090 11.720 16.050 ; 
            RECT 10.900 16.320 11.400 16.580 ; 
            RECT 12.160 14.090 12.420 16.050 ; 
            RECT 31.960 15.100 32.220 16.040 ; 
            RECT 30.900 16.320 31.900 16.580 ; 
            RECT 32.660 15.100 32.920 16.040 ; 
            RECT 32.980 16.320 33.980 16.580 ; 
            RECT 35.620 12.240 35.880 15.900 ; 
            RECT 35.060 16.320 35.560 16.580 ; 
            RECT 36.320 12.240 36.580 15.900 ; 
            RECT 36.640 16.320 37.140 16.580 ; 
            RECT 38.220 16.320 38.720 16.580 ; 
            RECT 39.800 16.320 43.800 16.580 ; 
            RECT 16.290 18.300 16.550 21.960 ; 
            RECT 17.670 18.300 17.930 21.960 ; 
            RECT 19.050 18.300 19.310 21.960 ; 
            RECT 20.430 18.300 20.690 21.960 ; 
            RECT 21.810 18.300 22.070 21.960 ; 
            RECT 23.190 18.300 23.450 21.960 ; 
            RECT 24.570 18.300 24.830 21.960 ; 
            RECT 25.950 18.300 26.210 21.960 ; 
            RECT 27.330 18.300 27.590 21.960 ; 
            RECT 14.240 3.080 14.500 4.020 ; 
            RECT 14.560 4.300 15.060 4.560 ; 
            RECT 29.380 3.080 29.640 4.020 ; 
            RECT 28.820 4.300 29.320 4.560 ; 
            RECT 16.700 3.080 16.960 4.020 ; 
            RECT 16.140 4.300 16.640 4.560 ; 
            RECT 26.920 3.080 27.180 4.020 ; 
            RECT 27.240 4.300 27.740 4.560 ; 
            RECT 18.280 2.070 18.540 4.030 ; 
            RECT 17.720 4.300 18.220 4.560 ; 
            RECT 25.340 2.070 25.600 4.030 ; 
            RECT 25.660 4.300 26.160 4.560 ; 
            RECT 20.580 3.080 20.840 4.020 ; 
            RECT 20.900 4.300 21.400 4.560 ; 
            RECT 23.040 3.080 23.300 4.020 ; 
            RECT 22.480 4.300 22.980 4.560 ; 
            RECT 3.520 3.080 3.780 4.020 ; 
            RECT 4.220 3.080 4.480 4.020 ; 
            RECT 4.540 4.300 5.040 4.560 ; 
            RECT 6.700 3.080 6.960 4.020 ; 
            RECT 6.140 4.300 6.640 4.560 ; 
            RECT 7.420 3.080 7.680 4.020 ; 
            RECT 8.300 3.080 8.560 4.020 ; 
            RECT 9.000 3.080 9.260 4.020 ; 
            RECT 9.320 4.300 9.820 4.560 ; 
            RECT 11.460 2.070 11.720 4.030 ; 
            RECT 10.900 4.300 11.400 4.560 ; 
            RECT 12.160 2.070 12.420 4.030 ; 
            RECT 13.040 2.070 13.300 4.030 ; 
            RECT 31.460 2.070 31.720 4.030 ; 
            RECT 30.900 4.300 31.400 4.560 ; 
            RECT 32.660 2.070 32.920 4.030 ; 
            RECT 33.540 2.070 33.800 4.030 ; 
            RECT 32.980 4.300 33.480 4.560 ; 
            RECT 35.620 2.070 35.880 4.030 ; 
            RECT 35.060 4.300 35.560 4.560 ; 
            RECT 36.320 2.070 36.580 4.030 ; 
            RECT 37.200 2.070 37.460 4.030 ; 
            RECT 36.640 4.300 37.140 4.560 ; 
            RECT 38.220 4.300 38.720 4.560 ; 
            RECT 19.750 16.320 24.130 16.580 ; 
            RECT 19.750 16.320 24.130 16.580 ; 
            RECT 14.560 16.320 15.400 16.580 ; 
            RECT 28.480 16.320 29.320 16.580 ; 
            RECT 17.380 16.320 18.800 16.580 ; 
            RECT 25.080 16.320 26.500 16.580 ; 
            RECT 4.540 16.320 5.910 16.580 ; 
            RECT 6.140 16.320 6.640 16.580 ; 
            RECT 9.320 16.320 10.160 16.580 ; 
            RECT 10.560 16.320 11.400 16.580 ; 
            RECT 30.560 16.320 31.900 16.580 ; 
            RECT 32.640 16.320 33.980 16.580 ; 
            RECT 34.720 16.320 35.560 16.580 ; 
            RECT 36.300 16.320 37.140 16.580 ; 
            RECT 37.880 16.320 38.720 16.580 ; 
            RECT 39.800 16.320 43.800 16.580 ; 
            RECT 14.560 4.300 15.400 4.560 ; 
            RECT 28.480 4.300 29.320 4.560 ; 
            RECT 15.800 4.300 16.640 4.560 ; 
            RECT 27.240 4.300 28.080 4.560 ; 
            RECT 17.380 4.300 18.220 4.560 ; 
            RECT 25.660 4.300 26.500 4.560 ; 
            RECT 20.900 4.300 21.400 4.560 ; 
            RECT 22.480 4.300 22.980 4.560 ; 
            RECT 4.540 4.300 5.910 4.560 ; 
            RECT 6.140 4.300 6.640 4.560 ; 
            RECT 9.320 4.300 10.160 4.560 ; 
            RECT 10.560 4.300 11.400 4.560 ; 
            RECT 30.560 4.300 31.400 4.560 ; 
            RECT 32.640 4.300 33.480 4.560 ; 
            RECT 34.720 4.300 35.560 4.560 ; 
            RECT 36.300 4.300 37.140 4.560 ; 
            RECT 37.880 4.300 38.720 4.560 ; 
            RECT 5.100 14.090 6.080 14.390 ; 
            RECT 6.700 3.080 7.680 3.380 ; 
            RECT 11.460 14.090 12.420 14.390 ; 
            RECT 31.960 15.100 32.920 15.400 ; 
            RECT 35.620 12.240 36.580 12.540 ; 
            RECT 11.460 2.070 12.420 2.370 ; 
            RECT 18.280 3.080 20.840 3.380 ; 
            RECT 23.040 3.080 25.600 3.380 ; 
            RECT 31.460 2.070 32.920 2.370 ; 
            RECT 35.620 2.070 36.580 2.370 ; 
            RECT 21.740 15.720 22.140 16.120 ; 
        LAYER Metal2 ;
            RECT 16.290 18.445 27.590 19.145 ; 
            RECT 16.290 19.775 27.590 20.475 ; 
            RECT 16.290 21.110 27.590 21.810 ; 
            RECT 3.450 15.450 3.850 15.850 ; 
            RECT 5.560 16.250 5.960 16.650 ; 
            RECT 3.450 3.420 3.850 3.820 ; 
            RECT 5.560 4.230 5.960 4.630 ; 
            RECT 20.860 16.250 21.260 16.650 ; 
            RECT 22.620 16.250 23.020 16.650 ; 
            RECT 11.390 15.450 11.790 15.850 ; 
            RECT 15.750 4.230 16.150 4.630 ; 
            RECT 27.730 4.230 28.130 4.630 ; 
            RECT 20.860 4.230 21.260 4.630 ; 
            RECT 22.620 4.230 23.020 4.630 ; 
            RECT 12.970 3.430 13.370 3.830 ; 
            RECT 15.050 16.250 15.450 16.650 ; 
            RECT 17.910 15.300 18.310 15.700 ; 
            RECT 26.150 16.250 26.550 16.650 ; 
            RECT 15.050 4.230 15.450 4.630 ; 
            RECT 18.210 3.430 18.610 3.830 ; 
            RECT 26.150 4.230 26.550 4.630 ; 
            RECT 28.430 16.250 28.830 16.650 ; 
            RECT 17.330 16.250 17.730 16.650 ; 
            RECT 25.570 15.300 25.970 15.700 ; 
            RECT 28.430 4.230 28.830 4.630 ; 
            RECT 17.330 4.230 17.730 4.630 ; 
            RECT 25.270 3.430 25.670 3.830 ; 
            RECT 30.510 16.250 30.910 16.650 ; 
            RECT 35.550 15.300 35.950 15.700 ; 
            RECT 37.830 16.250 38.230 16.650 ; 
            RECT 41.600 16.250 42.000 16.650 ; 
            RECT 30.510 4.230 30.910 4.630 ; 
            RECT 37.130 3.430 37.530 3.830 ; 
            RECT 37.830 4.230 38.230 4.630 ; 
            RECT 31.890 15.440 32.290 15.840 ; 
            RECT 34.670 16.250 35.070 16.650 ; 
            RECT 33.470 3.430 33.870 3.830 ; 
            RECT 34.670 4.230 35.070 4.630 ; 
            RECT 4.150 15.450 4.550 15.850 ; 
            RECT 8.230 15.450 8.630 15.850 ; 
            RECT 9.810 16.250 10.210 16.650 ; 
            RECT 10.510 16.250 10.910 16.650 ; 
            RECT 4.150 3.420 4.550 3.820 ; 
            RECT 8.230 3.420 8.630 3.820 ; 
            RECT 9.810 4.230 10.210 4.630 ; 
            RECT 10.510 4.230 10.910 4.630 ; 
            RECT 6.190 16.250 6.590 16.650 ; 
            RECT 8.930 15.450 9.330 15.850 ; 
            RECT 6.190 4.230 6.590 4.630 ; 
            RECT 8.930 3.420 9.330 3.820 ; 
            RECT 14.170 15.450 14.570 15.850 ; 
            RECT 36.250 16.250 36.650 16.650 ; 
            RECT 14.170 3.420 14.570 3.820 ; 
            RECT 36.250 4.230 36.650 4.630 ; 
            RECT 29.310 15.450 29.710 15.850 ; 
            RECT 32.590 16.250 32.990 16.650 ; 
            RECT 29.310 3.420 29.710 3.820 ; 
            RECT 32.590 4.230 32.990 4.630 ; 
            RECT 21.740 15.720 22.140 16.120 ; 
            RECT 18.790 15.300 19.190 15.700 ; 
            RECT 16.630 3.420 17.030 3.820 ; 
            RECT 24.690 15.300 25.090 15.700 ; 
            RECT 26.850 3.420 27.250 3.820 ; 
        LAYER Metal3 ;
            RECT 3.500 3.470 3.800 15.800 ; 
            RECT 5.610 4.280 5.910 16.600 ; 
            RECT 11.440 8.565 11.740 15.800 ; 
            RECT 13.020 3.480 13.320 8.865 ; 
            RECT 15.800 4.280 16.100 8.865 ; 
            RECT 20.910 4.280 21.210 16.600 ; 
            RECT 22.670 4.280 22.970 16.600 ; 
            RECT 27.780 4.280 28.080 8.865 ; 
            RECT 15.100 4.280 15.400 16.600 ; 
            RECT 17.960 8.055 18.260 15.650 ; 
            RECT 18.260 3.480 18.560 8.355 ; 
            RECT 26.200 4.280 26.500 16.600 ; 
            RECT 17.960 8.055 18.560 8.355 ; 
            RECT 17.380 4.280 17.680 16.600 ; 
            RECT 25.320 3.480 25.620 7.335 ; 
            RECT 25.620 7.035 25.920 15.650 ; 
            RECT 28.480 4.280 28.780 16.600 ; 
            RECT 25.320 7.035 25.920 7.335 ; 
            RECT 30.560 4.280 30.860 16.600 ; 
            RECT 35.600 8.565 35.900 15.650 ; 
            RECT 37.180 3.480 37.480 8.865 ; 
            RECT 37.880 4.280 38.180 16.600 ; 
            RECT 41.650 8.565 41.950 16.600 ; 
            RECT 31.940 8.055 32.240 15.790 ; 
            RECT 33.520 3.480 33.820 8.355 ; 
            RECT 34.720 4.280 35.020 16.600 ; 
            RECT 4.200 3.470 4.500 15.800 ; 
            RECT 8.280 3.470 8.580 15.800 ; 
            RECT 9.860 4.280 10.160 16.600 ; 
            RECT 10.560 4.280 10.860 16.600 ; 
            RECT 6.240 4.280 6.540 16.600 ; 
            RECT 8.980 3.470 9.280 15.800 ; 
            RECT 14.220 3.470 14.520 15.800 ; 
            RECT 36.300 4.280 36.600 16.600 ; 
            RECT 29.360 3.470 29.660 15.800 ; 
            RECT 32.640 4.280 32.940 16.600 ; 
            RECT 21.790 15.770 22.090 18.945 ; 
            RECT 16.680 3.470 16.980 7.845 ; 
            RECT 18.840 7.545 19.140 21.610 ; 
            RECT 24.740 7.545 25.040 21.610 ; 
            RECT 26.900 3.470 27.200 7.845 ; 
        LAYER Metal4 ;
            RECT 3.500 9.075 5.910 9.375 ; 
            RECT 11.440 8.565 28.080 8.865 ; 
            RECT 15.100 8.055 26.500 8.355 ; 
            RECT 17.380 7.035 28.780 7.335 ; 
            RECT 30.560 8.565 41.950 8.865 ; 
            RECT 31.940 8.055 35.020 8.355 ; 
            RECT 4.200 8.565 10.860 8.865 ; 
            RECT 6.240 9.075 9.280 9.375 ; 
            RECT 14.220 9.075 36.600 9.375 ; 
            RECT 29.360 7.545 32.940 7.845 ; 
            RECT 16.680 7.545 19.140 7.845 ; 
            RECT 24.740 7.545 27.200 7.845 ; 
            RECT 17.380 6.525 28.780 6.825 ; 
    END 
END fuse_comparator 
END LIBRARY 

