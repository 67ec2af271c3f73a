VERSION 5.8 ; 
MACRO fuse_comparator
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 38.820 BY 24.880 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.490 15.790 11.750 16.050 ; 
                RECT 16.250 15.790 16.510 16.050 ; 
                RECT 7.180 14.090 7.440 16.050 ; 
                RECT 20.560 14.090 20.820 16.050 ; 
                RECT 2.640 14.090 2.900 16.050 ; 
                RECT 5.100 14.090 5.360 16.050 ; 
                RECT 22.640 15.100 22.900 16.040 ; 
                RECT 26.100 15.100 26.360 16.040 ; 
                RECT 26.800 12.240 27.060 15.900 ; 
                RECT 29.260 12.240 29.520 15.900 ; 
                RECT 29.960 14.090 30.220 16.050 ; 
                RECT 31.540 12.240 31.800 15.900 ; 
                RECT 35.920 12.240 36.180 15.900 ; 
                RECT 6.460 18.300 6.720 21.960 ; 
                RECT 7.840 18.300 8.100 21.960 ; 
                RECT 6.460 22.380 8.100 22.640 ; 
                RECT 6.460 21.910 6.720 22.640 ; 
                RECT 7.840 21.910 8.100 22.640 ; 
                RECT 19.900 18.300 20.160 21.960 ; 
                RECT 21.280 18.300 21.540 21.960 ; 
                RECT 19.900 22.380 21.540 22.640 ; 
                RECT 19.900 21.910 20.160 22.640 ; 
                RECT 21.280 21.910 21.540 22.640 ; 
                RECT 0.620 10.070 38.200 10.670 ; 
                RECT 0.620 23.660 38.200 24.260 ; 
                RECT 0.620 10.670 1.220 23.660 ; 
                RECT 37.600 10.670 38.200 23.660 ; 
                RECT 0.620 22.380 8.100 22.640 ; 
                RECT 19.900 22.380 38.200 22.640 ; 
                RECT 11.490 10.070 11.750 16.050 ; 
                RECT 16.250 10.070 16.510 16.050 ; 
                RECT 7.180 10.070 7.440 16.050 ; 
                RECT 20.560 10.070 20.820 16.050 ; 
                RECT 2.640 10.070 2.900 16.050 ; 
                RECT 5.100 10.070 5.360 16.050 ; 
                RECT 22.640 10.070 22.900 16.040 ; 
                RECT 26.100 10.070 26.360 16.040 ; 
                RECT 26.800 10.070 27.060 15.900 ; 
                RECT 29.260 10.070 29.520 15.900 ; 
                RECT 29.960 10.070 30.220 16.050 ; 
                RECT 31.540 10.070 31.800 15.900 ; 
                RECT 35.920 10.070 36.180 15.900 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.180 3.080 7.440 4.020 ; 
                RECT 20.560 3.080 20.820 4.020 ; 
                RECT 7.880 3.080 8.140 4.020 ; 
                RECT 19.860 3.080 20.120 4.020 ; 
                RECT 9.460 2.070 9.720 4.030 ; 
                RECT 18.280 2.070 18.540 4.030 ; 
                RECT 13.520 3.080 13.780 4.020 ; 
                RECT 14.220 3.080 14.480 4.020 ; 
                RECT 2.640 2.070 2.900 4.030 ; 
                RECT 22.640 2.070 22.900 4.030 ; 
                RECT 26.800 2.070 27.060 4.030 ; 
                RECT 29.960 3.080 30.220 4.020 ; 
                RECT 1.020 0.270 32.720 0.870 ; 
                RECT 1.020 5.580 32.720 6.180 ; 
                RECT 1.020 0.870 1.620 5.580 ; 
                RECT 32.120 0.870 32.720 5.580 ; 
                RECT 7.180 0.270 7.440 4.020 ; 
                RECT 20.560 0.270 20.820 4.020 ; 
                RECT 7.880 0.270 8.140 4.020 ; 
                RECT 19.860 0.270 20.120 4.020 ; 
                RECT 9.460 0.270 9.720 4.030 ; 
                RECT 18.280 0.270 18.540 4.030 ; 
                RECT 13.520 0.270 13.780 4.020 ; 
                RECT 14.220 0.270 14.480 4.020 ; 
                RECT 2.640 0.270 2.900 4.030 ; 
                RECT 22.640 0.270 22.900 4.030 ; 
                RECT 26.800 0.270 27.060 4.030 ; 
                RECT 29.960 0.270 30.220 4.020 ; 
        END 
    END VSS 
    PIN F 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.670 22.380 19.330 22.640 ; 
            LAYER Metal2 ;
                RECT 8.970 22.310 9.370 22.710 ; 
            LAYER Metal3 ;
                RECT 8.970 22.310 9.370 22.710 ; 
            LAYER Metal4 ;
                RECT 9.020 22.360 9.320 22.660 ; 
                RECT 0.000 22.360 9.320 22.660 ; 
        END 
    END F 
    PIN REF 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.430 17.620 16.570 17.880 ; 
            LAYER Metal2 ;
                RECT 11.730 17.550 12.130 17.950 ; 
            LAYER Metal3 ;
                RECT 11.730 17.550 12.130 17.950 ; 
            LAYER Metal4 ;
                RECT 11.780 17.600 12.080 17.900 ; 
                RECT 0.000 17.600 12.080 17.900 ; 
        END 
    END REF 
    PIN READ 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.960 16.320 3.460 16.580 ; 
                RECT 2.960 4.300 3.460 4.560 ; 
                RECT 2.620 16.320 3.460 16.580 ; 
                RECT 2.620 4.300 3.460 4.560 ; 
            LAYER Metal2 ;
                RECT 2.570 16.250 2.970 16.650 ; 
                RECT 2.570 4.230 2.970 4.630 ; 
            LAYER Metal3 ;
                RECT 2.620 4.280 2.920 16.600 ; 
            LAYER Metal4 ;
                RECT 2.620 8.055 2.920 8.355 ; 
                RECT 0.000 8.055 2.920 8.355 ; 
        END 
    END READ 
    PIN CLK 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.540 16.320 5.040 16.580 ; 
                RECT 4.540 4.300 5.040 4.560 ; 
                RECT 4.200 16.320 5.040 16.580 ; 
                RECT 4.200 4.300 5.040 4.560 ; 
            LAYER Metal2 ;
                RECT 4.150 16.250 4.550 16.650 ; 
                RECT 4.150 4.230 4.550 4.630 ; 
            LAYER Metal3 ;
                RECT 4.200 4.280 4.500 16.600 ; 
            LAYER Metal4 ;
                RECT 4.200 7.035 4.500 7.335 ; 
                RECT 0.000 7.035 4.500 7.335 ; 
        END 
    END CLK 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 30.840 14.090 31.100 16.050 ; 
                RECT 30.840 3.080 31.100 4.020 ; 
            LAYER Metal2 ;
                RECT 30.770 15.450 31.170 15.850 ; 
                RECT 30.770 3.420 31.170 3.820 ; 
            LAYER Metal3 ;
                RECT 30.820 3.470 31.120 15.800 ; 
            LAYER Metal4 ;
                RECT 30.820 7.035 31.120 7.335 ; 
                RECT 30.820 7.035 38.820 7.335 ; 
        END 
    END Q 
    OBS 
        LAYER Metal1 ;
            RECT 13.870 15.790 14.130 16.050 ; 
            RECT 11.810 16.320 16.190 16.580 ; 
            RECT 6.300 14.090 6.560 16.050 ; 
            RECT 6.620 16.320 7.120 16.580 ; 
            RECT 21.440 14.090 21.700 16.050 ; 
            RECT 20.880 16.320 21.380 16.580 ; 
            RECT 10.040 12.240 10.300 15.900 ; 
            RECT 10.920 12.240 11.180 15.900 ; 
            RECT 10.360 16.320 10.860 16.580 ; 
            RECT 16.820 12.240 17.080 15.900 ; 
            RECT 17.700 12.240 17.960 15.900 ; 
            RECT 17.140 16.320 17.640 16.580 ; 
            RECT 3.520 14.090 3.780 16.050 ; 
            RECT 4.220 14.090 4.480 16.050 ; 
            RECT 24.020 15.100 24.280 16.040 ; 
            RECT 22.960 16.320 23.960 16.580 ; 
            RECT 24.720 15.100 24.980 16.040 ; 
            RECT 25.040 16.320 26.040 16.580 ; 
            RECT 27.680 12.240 27.940 15.900 ; 
            RECT 27.120 16.320 27.620 16.580 ; 
            RECT 28.380 12.240 28.640 15.900 ; 
            RECT 28.700 16.320 29.200 16.580 ; 
            RECT 30.280 16.320 30.780 16.580 ; 
            RECT 31.860 16.320 35.860 16.580 ; 
            RECT 8.350 18.300 8.610 21.960 ; 
            RECT 9.730 18.300 9.990 21.960 ; 
            RECT 11.110 18.300 11.370 21.960 ; 
            RECT 12.490 18.300 12.750 21.960 ; 
            RECT 13.870 18.300 14.130 21.960 ; 
            RECT 15.250 18.300 15.510 21.960 ; 
            RECT 16.630 18.300 16.890 21.960 ; 
            RECT 18.010 18.300 18.270 21.960 ; 
            RECT 19.390 18.300 19.650 21.960 ; 
            RECT 6.300 3.080 6.560 4.020 ; 
            RECT 6.620 4.300 7.120 4.560 ; 
            RECT 21.440 3.080 21.700 4.020 ; 
            RECT 20.880 4.300 21.380 4.560 ; 
            RECT 8.760 3.080 9.020 4.020 ; 
            RECT 8.200 4.300 8.700 4.560 ; 
            RECT 18.980 3.080 19.240 4.020 ; 
            RECT 19.300 4.300 19.800 4.560 ; 
            RECT 10.340 2.070 10.600 4.030 ; 
            RECT 9.780 4.300 10.280 4.560 ; 
            RECT 17.400 2.070 17.660 4.030 ; 
            RECT 17.720 4.300 18.220 4.560 ; 
            RECT 12.640 3.080 12.900 4.020 ; 
            RECT 12.960 4.300 13.460 4.560 ; 
            RECT 15.100 3.080 15.360 4.020 ; 
            RECT 14.540 4.300 15.040 4.560 ; 
            RECT 3.520 2.070 3.780 4.030 ; 
            RECT 4.220 2.070 4.480 4.030 ; 
            RECT 5.100 2.070 5.360 4.030 ; 
            RECT 23.520 2.070 23.780 4.030 ; 
            RECT 22.960 4.300 23.460 4.560 ; 
            RECT 24.720 2.070 24.980 4.030 ; 
            RECT 25.600 2.070 25.860 4.030 ; 
            RECT 25.040 4.300 25.540 4.560 ; 
            RECT 27.680 2.070 27.940 4.030 ; 
            RECT 27.120 4.300 27.620 4.560 ; 
            RECT 28.380 2.070 28.640 4.030 ; 
            RECT 29.260 2.070 29.520 4.030 ; 
            RECT 28.700 4.300 29.200 4.560 ; 
            RECT 30.280 4.300 30.780 4.560 ; 
            RECT 11.810 16.320 16.190 16.580 ; 
            RECT 11.810 16.320 16.190 16.580 ; 
            RECT 6.620 16.320 7.460 16.580 ; 
            RECT 20.540 16.320 21.380 16.580 ; 
            RECT 9.440 16.320 10.860 16.580 ; 
            RECT 17.140 16.320 18.560 16.580 ; 
            RECT 22.620 16.320 23.960 16.580 ; 
            RECT 24.700 16.320 26.040 16.580 ; 
            RECT 26.780 16.320 27.620 16.580 ; 
            RECT 28.360 16.320 29.200 16.580 ; 
            RECT 29.940 16.320 30.780 16.580 ; 
            RECT 31.860 16.320 35.860 16.580 ; 
            RECT 6.620 4.300 7.460 4.560 ; 
            RECT 20.540 4.300 21.380 4.560 ; 
            RECT 7.860 4.300 8.700 4.560 ; 
            RECT 19.300 4.300 20.140 4.560 ; 
            RECT 9.440 4.300 10.280 4.560 ; 
            RECT 17.720 4.300 18.560 4.560 ; 
            RECT 12.960 4.300 13.460 4.560 ; 
            RECT 14.540 4.300 15.040 4.560 ; 
            RECT 22.620 4.300 23.460 4.560 ; 
            RECT 24.700 4.300 25.540 4.560 ; 
            RECT 26.780 4.300 27.620 4.560 ; 
            RECT 28.360 4.300 29.200 4.560 ; 
            RECT 29.940 4.300 30.780 4.560 ; 
            RECT 3.520 14.090 4.480 14.390 ; 
            RECT 24.020 15.100 24.980 15.400 ; 
            RECT 27.680 12.240 28.640 12.540 ; 
            RECT 3.520 2.070 4.480 2.370 ; 
            RECT 10.340 3.080 12.900 3.380 ; 
            RECT 15.100 3.080 17.660 3.380 ; 
            RECT 23.520 2.070 24.980 2.370 ; 
            RECT 27.680 2.070 28.640 2.370 ; 
            RECT 13.800 15.720 14.200 16.120 ; 
        LAYER Metal2 ;
            RECT 8.350 18.445 19.650 19.145 ; 
            RECT 8.350 19.775 19.650 20.475 ; 
            RECT 8.350 21.110 19.650 21.810 ; 
            RECT 12.920 16.250 13.320 16.650 ; 
            RECT 14.680 16.250 15.080 16.650 ; 
            RECT 3.450 15.450 3.850 15.850 ; 
            RECT 7.810 4.230 8.210 4.630 ; 
            RECT 19.790 4.230 20.190 4.630 ; 
            RECT 12.920 4.230 13.320 4.630 ; 
            RECT 14.680 4.230 15.080 4.630 ; 
            RECT 5.030 3.430 5.430 3.830 ; 
            RECT 7.110 16.250 7.510 16.650 ; 
            RECT 9.970 15.300 10.370 15.700 ; 
            RECT 18.210 16.250 18.610 16.650 ; 
            RECT 7.110 4.230 7.510 4.630 ; 
            RECT 10.270 3.430 10.670 3.830 ; 
            RECT 18.210 4.230 18.610 4.630 ; 
            RECT 20.490 16.250 20.890 16.650 ; 
            RECT 9.390 16.250 9.790 16.650 ; 
            RECT 17.630 15.300 18.030 15.700 ; 
            RECT 20.490 4.230 20.890 4.630 ; 
            RECT 9.390 4.230 9.790 4.630 ; 
            RECT 17.330 3.430 17.730 3.830 ; 
            RECT 22.570 16.250 22.970 16.650 ; 
            RECT 27.610 15.300 28.010 15.700 ; 
            RECT 29.890 16.250 30.290 16.650 ; 
            RECT 33.660 16.250 34.060 16.650 ; 
            RECT 22.570 4.230 22.970 4.630 ; 
            RECT 29.190 3.430 29.590 3.830 ; 
            RECT 29.890 4.230 30.290 4.630 ; 
            RECT 23.950 15.440 24.350 15.840 ; 
            RECT 26.730 16.250 27.130 16.650 ; 
            RECT 25.530 3.430 25.930 3.830 ; 
            RECT 26.730 4.230 27.130 4.630 ; 
            RECT 6.230 15.450 6.630 15.850 ; 
            RECT 28.310 16.250 28.710 16.650 ; 
            RECT 6.230 3.420 6.630 3.820 ; 
            RECT 28.310 4.230 28.710 4.630 ; 
            RECT 21.370 15.450 21.770 15.850 ; 
            RECT 24.650 16.250 25.050 16.650 ; 
            RECT 21.370 3.420 21.770 3.820 ; 
            RECT 24.650 4.230 25.050 4.630 ; 
            RECT 13.800 15.720 14.200 16.120 ; 
            RECT 10.850 15.300 11.250 15.700 ; 
            RECT 8.690 3.420 9.090 3.820 ; 
            RECT 16.750 15.300 17.150 15.700 ; 
            RECT 18.910 3.420 19.310 3.820 ; 
        LAYER Metal3 ;
            RECT 3.500 8.565 3.800 15.800 ; 
            RECT 5.080 3.480 5.380 8.865 ; 
            RECT 7.860 4.280 8.160 8.865 ; 
            RECT 12.970 4.280 13.270 16.600 ; 
            RECT 14.730 4.280 15.030 16.600 ; 
            RECT 19.840 4.280 20.140 8.865 ; 
            RECT 7.160 4.280 7.460 16.600 ; 
            RECT 10.020 8.055 10.320 15.650 ; 
            RECT 10.320 3.480 10.620 8.355 ; 
            RECT 18.260 4.280 18.560 16.600 ; 
            RECT 10.020 8.055 10.620 8.355 ; 
            RECT 9.440 4.280 9.740 16.600 ; 
            RECT 17.380 3.480 17.680 7.335 ; 
            RECT 17.680 7.035 17.980 15.650 ; 
            RECT 20.540 4.280 20.840 16.600 ; 
            RECT 17.380 7.035 17.980 7.335 ; 
            RECT 22.620 4.280 22.920 16.600 ; 
            RECT 27.660 8.565 27.960 15.650 ; 
            RECT 29.240 3.480 29.540 8.865 ; 
            RECT 29.940 4.280 30.240 16.600 ; 
            RECT 33.710 8.565 34.010 16.600 ; 
            RECT 24.000 8.055 24.300 15.790 ; 
            RECT 25.580 3.480 25.880 8.355 ; 
            RECT 26.780 4.280 27.080 16.600 ; 
            RECT 6.280 3.470 6.580 15.800 ; 
            RECT 28.360 4.280 28.660 16.600 ; 
            RECT 21.420 3.470 21.720 15.800 ; 
            RECT 24.700 4.280 25.000 16.600 ; 
            RECT 13.850 15.770 14.150 18.945 ; 
            RECT 8.740 3.470 9.040 7.845 ; 
            RECT 10.900 7.545 11.200 21.610 ; 
            RECT 16.800 7.545 17.100 21.610 ; 
            RECT 18.960 3.470 19.260 7.845 ; 
        LAYER Metal4 ;
            RECT 3.500 8.565 20.140 8.865 ; 
            RECT 7.160 8.055 18.560 8.355 ; 
            RECT 9.440 7.035 20.840 7.335 ; 
            RECT 22.620 8.565 34.010 8.865 ; 
            RECT 24.000 8.055 27.080 8.355 ; 
            RECT 6.280 9.075 28.660 9.375 ; 
            RECT 21.420 7.545 25.000 7.845 ; 
            RECT 8.740 7.545 11.200 7.845 ; 
            RECT 16.800 7.545 19.260 7.845 ; 
            RECT 9.440 6.525 20.840 6.825 ; 
    END 
END fuse_comparator 
END LIBRARY 

