VERSION 5.8 ; 
MACRO fuse_comparator
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 35.820 BY 24.880 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.490 12.240 11.750 15.900 ; 
                RECT 13.250 12.240 13.510 15.900 ; 
                RECT 7.180 14.090 7.440 16.050 ; 
                RECT 17.560 14.090 17.820 16.050 ; 
                RECT 2.640 14.090 2.900 16.050 ; 
                RECT 5.100 14.090 5.360 16.050 ; 
                RECT 19.640 15.100 19.900 16.040 ; 
                RECT 23.100 15.100 23.360 16.040 ; 
                RECT 23.800 12.240 24.060 15.900 ; 
                RECT 26.260 12.240 26.520 15.900 ; 
                RECT 26.960 14.090 27.220 16.050 ; 
                RECT 28.540 12.240 28.800 15.900 ; 
                RECT 32.920 12.240 33.180 15.900 ; 
                RECT 4.960 18.300 5.220 21.960 ; 
                RECT 6.340 18.300 6.600 21.960 ; 
                RECT 4.960 22.380 6.600 22.640 ; 
                RECT 4.960 21.910 5.220 22.640 ; 
                RECT 6.340 21.910 6.600 22.640 ; 
                RECT 18.400 18.300 18.660 21.960 ; 
                RECT 19.780 18.300 20.040 21.960 ; 
                RECT 18.400 22.380 20.040 22.640 ; 
                RECT 18.400 21.910 18.660 22.640 ; 
                RECT 19.780 21.910 20.040 22.640 ; 
                RECT 0.620 10.070 35.200 10.670 ; 
                RECT 0.620 23.660 35.200 24.260 ; 
                RECT 0.620 10.670 1.220 23.660 ; 
                RECT 34.600 10.670 35.200 23.660 ; 
                RECT 0.620 22.380 6.600 22.640 ; 
                RECT 18.400 22.380 35.200 22.640 ; 
                RECT 11.490 10.070 11.750 15.900 ; 
                RECT 13.250 10.070 13.510 15.900 ; 
                RECT 7.180 10.070 7.440 16.050 ; 
                RECT 17.560 10.070 17.820 16.050 ; 
                RECT 2.640 10.070 2.900 16.050 ; 
                RECT 5.100 10.070 5.360 16.050 ; 
                RECT 19.640 10.070 19.900 16.040 ; 
                RECT 23.100 10.070 23.360 16.040 ; 
                RECT 23.800 10.070 24.060 15.900 ; 
                RECT 26.260 10.070 26.520 15.900 ; 
                RECT 26.960 10.070 27.220 16.050 ; 
                RECT 28.540 10.070 28.800 15.900 ; 
                RECT 32.920 10.070 33.180 15.900 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.180 3.080 7.440 4.020 ; 
                RECT 17.560 3.080 17.820 4.020 ; 
                RECT 7.880 3.080 8.140 4.020 ; 
                RECT 16.860 3.080 17.120 4.020 ; 
                RECT 9.460 2.070 9.720 4.030 ; 
                RECT 15.280 2.070 15.540 4.030 ; 
                RECT 12.020 3.080 12.280 4.020 ; 
                RECT 12.720 3.080 12.980 4.020 ; 
                RECT 2.640 2.070 2.900 4.030 ; 
                RECT 19.640 2.070 19.900 4.030 ; 
                RECT 23.800 2.070 24.060 4.030 ; 
                RECT 26.960 3.080 27.220 4.020 ; 
                RECT 1.020 0.270 29.720 0.870 ; 
                RECT 1.020 5.580 29.720 6.180 ; 
                RECT 1.020 0.870 1.620 5.580 ; 
                RECT 29.120 0.870 29.720 5.580 ; 
                RECT 7.180 0.270 7.440 4.020 ; 
                RECT 17.560 0.270 17.820 4.020 ; 
                RECT 7.880 0.270 8.140 4.020 ; 
                RECT 16.860 0.270 17.120 4.020 ; 
                RECT 9.460 0.270 9.720 4.030 ; 
                RECT 15.280 0.270 15.540 4.030 ; 
                RECT 12.020 0.270 12.280 4.020 ; 
                RECT 12.720 0.270 12.980 4.020 ; 
                RECT 2.640 0.270 2.900 4.030 ; 
                RECT 19.640 0.270 19.900 4.030 ; 
                RECT 23.800 0.270 24.060 4.030 ; 
                RECT 26.960 0.270 27.220 4.020 ; 
        END 
    END VSS 
    PIN F 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.170 22.380 17.830 22.640 ; 
            LAYER Metal2 ;
                RECT 7.470 22.310 7.870 22.710 ; 
            LAYER Metal3 ;
                RECT 7.470 22.310 7.870 22.710 ; 
            LAYER Metal4 ;
                RECT 7.520 22.360 7.820 22.660 ; 
                RECT 0.000 22.360 7.820 22.660 ; 
        END 
    END F 
    PIN REF 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.930 17.620 15.070 17.880 ; 
            LAYER Metal2 ;
                RECT 10.200 17.550 10.600 17.950 ; 
            LAYER Metal3 ;
                RECT 10.200 17.550 10.600 17.950 ; 
            LAYER Metal4 ;
                RECT 10.250 17.600 10.550 17.900 ; 
                RECT 0.000 17.600 10.550 17.900 ; 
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
                RECT 27.840 14.090 28.100 16.050 ; 
                RECT 27.840 3.080 28.100 4.020 ; 
            LAYER Metal2 ;
                RECT 27.770 15.450 28.170 15.850 ; 
                RECT 27.770 3.420 28.170 3.820 ; 
            LAYER Metal3 ;
                RECT 27.820 3.470 28.120 15.800 ; 
            LAYER Metal4 ;
                RECT 27.820 7.035 28.120 7.335 ; 
                RECT 27.820 7.035 35.820 7.335 ; 
        END 
    END Q 
    OBS 
        LAYER Metal1 ;
            RECT 12.370 12.240 12.630 15.900 ; 
            RECT 11.810 16.320 13.190 16.580 ; 
            RECT 6.300 14.090 6.560 16.050 ; 
            RECT 6.620 16.320 7.120 16.580 ; 
            RECT 18.440 14.090 18.700 16.050 ; 
            RECT 17.880 16.320 18.380 16.580 ; 
            RECT 10.040 12.240 10.300 15.900 ; 
            RECT 10.920 12.240 11.180 15.900 ; 
            RECT 10.360 16.320 10.860 16.580 ; 
            RECT 13.820 12.240 14.080 15.900 ; 
            RECT 14.700 12.240 14.960 15.900 ; 
            RECT 14.140 16.320 14.640 16.580 ; 
            RECT 3.520 14.090 3.780 16.050 ; 
            RECT 4.220 14.090 4.480 16.050 ; 
            RECT 21.020 15.100 21.280 16.040 ; 
            RECT 19.960 16.320 20.960 16.580 ; 
            RECT 21.720 15.100 21.980 16.040 ; 
            RECT 22.040 16.320 23.040 16.580 ; 
            RECT 24.680 12.240 24.940 15.900 ; 
            RECT 24.120 16.320 24.620 16.580 ; 
            RECT 25.380 12.240 25.640 15.900 ; 
            RECT 25.700 16.320 26.200 16.580 ; 
            RECT 27.280 16.320 27.780 16.580 ; 
            RECT 28.860 16.320 32.860 16.580 ; 
            RECT 6.850 18.300 7.110 21.960 ; 
            RECT 8.230 18.300 8.490 21.960 ; 
            RECT 9.610 18.300 9.870 21.960 ; 
            RECT 10.990 18.300 11.250 21.960 ; 
            RECT 12.370 18.300 12.630 21.960 ; 
            RECT 13.750 18.300 14.010 21.960 ; 
            RECT 15.130 18.300 15.390 21.960 ; 
            RECT 16.510 18.300 16.770 21.960 ; 
            RECT 17.890 18.300 18.150 21.960 ; 
            RECT 6.300 3.080 6.560 4.020 ; 
            RECT 6.620 4.300 7.120 4.560 ; 
            RECT 18.440 3.080 18.700 4.020 ; 
            RECT 17.880 4.300 18.380 4.560 ; 
            RECT 8.760 3.080 9.020 4.020 ; 
            RECT 8.200 4.300 8.700 4.560 ; 
            RECT 15.980 3.080 16.240 4.020 ; 
            RECT 16.300 4.300 16.800 4.560 ; 
            RECT 10.340 2.070 10.600 4.030 ; 
            RECT 9.780 4.300 10.280 4.560 ; 
            RECT 14.400 2.070 14.660 4.030 ; 
            RECT 14.720 4.300 15.220 4.560 ; 
            RECT 11.140 3.080 11.400 4.020 ; 
            RECT 11.460 4.300 11.960 4.560 ; 
            RECT 13.600 3.080 13.860 4.020 ; 
            RECT 13.040 4.300 13.540 4.560 ; 
            RECT 3.520 2.070 3.780 4.030 ; 
            RECT 4.220 2.070 4.480 4.030 ; 
            RECT 5.100 2.070 5.360 4.030 ; 
            RECT 20.520 2.070 20.780 4.030 ; 
            RECT 19.960 4.300 20.460 4.560 ; 
            RECT 21.720 2.070 21.980 4.030 ; 
            RECT 22.600 2.070 22.860 4.030 ; 
            RECT 22.040 4.300 22.540 4.560 ; 
            RECT 24.680 2.070 24.940 4.030 ; 
            RECT 24.120 4.300 24.620 4.560 ; 
            RECT 25.380 2.070 25.640 4.030 ; 
            RECT 26.260 2.070 26.520 4.030 ; 
            RECT 25.700 4.300 26.200 4.560 ; 
            RECT 27.280 4.300 27.780 4.560 ; 
            RECT 11.470 16.320 13.190 16.580 ; 
            RECT 11.810 16.320 13.530 16.580 ; 
            RECT 6.620 16.320 7.460 16.580 ; 
            RECT 17.540 16.320 18.380 16.580 ; 
            RECT 9.440 16.320 10.860 16.580 ; 
            RECT 14.140 16.320 15.560 16.580 ; 
            RECT 19.620 16.320 20.960 16.580 ; 
            RECT 21.700 16.320 23.040 16.580 ; 
            RECT 23.780 16.320 24.620 16.580 ; 
            RECT 25.360 16.320 26.200 16.580 ; 
            RECT 26.940 16.320 27.780 16.580 ; 
            RECT 28.860 16.320 32.860 16.580 ; 
            RECT 6.620 4.300 7.460 4.560 ; 
            RECT 17.540 4.300 18.380 4.560 ; 
            RECT 7.860 4.300 8.700 4.560 ; 
            RECT 16.300 4.300 17.140 4.560 ; 
            RECT 9.440 4.300 10.280 4.560 ; 
            RECT 14.720 4.300 15.560 4.560 ; 
            RECT 11.460 4.300 11.960 4.560 ; 
            RECT 13.040 4.300 13.540 4.560 ; 
            RECT 19.620 4.300 20.460 4.560 ; 
            RECT 21.700 4.300 22.540 4.560 ; 
            RECT 23.780 4.300 24.620 4.560 ; 
            RECT 25.360 4.300 26.200 4.560 ; 
            RECT 26.940 4.300 27.780 4.560 ; 
            RECT 3.520 14.090 4.480 14.390 ; 
            RECT 21.020 15.100 21.980 15.400 ; 
            RECT 24.680 12.240 25.640 12.540 ; 
            RECT 3.520 2.070 4.480 2.370 ; 
            RECT 10.340 3.080 11.400 3.380 ; 
            RECT 13.600 3.080 14.660 3.380 ; 
            RECT 20.520 2.070 21.980 2.370 ; 
            RECT 24.680 2.070 25.640 2.370 ; 
        LAYER Metal2 ;
            RECT 6.850 18.445 18.150 19.145 ; 
            RECT 6.850 19.775 18.150 20.475 ; 
            RECT 6.850 21.110 18.150 21.810 ; 
            RECT 11.420 16.250 11.820 16.650 ; 
            RECT 13.180 16.250 13.580 16.650 ; 
            RECT 3.450 15.450 3.850 15.850 ; 
            RECT 7.810 4.230 8.210 4.630 ; 
            RECT 16.790 4.230 17.190 4.630 ; 
            RECT 11.420 4.230 11.820 4.630 ; 
            RECT 13.180 4.230 13.580 4.630 ; 
            RECT 5.030 3.430 5.430 3.830 ; 
            RECT 7.110 16.250 7.510 16.650 ; 
            RECT 9.970 15.300 10.370 15.700 ; 
            RECT 15.210 16.250 15.610 16.650 ; 
            RECT 7.110 4.230 7.510 4.630 ; 
            RECT 10.270 3.430 10.670 3.830 ; 
            RECT 15.210 4.230 15.610 4.630 ; 
            RECT 17.490 16.250 17.890 16.650 ; 
            RECT 9.390 16.250 9.790 16.650 ; 
            RECT 14.630 15.300 15.030 15.700 ; 
            RECT 17.490 4.230 17.890 4.630 ; 
            RECT 9.390 4.230 9.790 4.630 ; 
            RECT 14.330 3.430 14.730 3.830 ; 
            RECT 19.570 16.250 19.970 16.650 ; 
            RECT 24.610 15.300 25.010 15.700 ; 
            RECT 26.890 16.250 27.290 16.650 ; 
            RECT 30.660 16.250 31.060 16.650 ; 
            RECT 19.570 4.230 19.970 4.630 ; 
            RECT 26.190 3.430 26.590 3.830 ; 
            RECT 26.890 4.230 27.290 4.630 ; 
            RECT 20.950 15.440 21.350 15.840 ; 
            RECT 23.730 16.250 24.130 16.650 ; 
            RECT 22.530 3.430 22.930 3.830 ; 
            RECT 23.730 4.230 24.130 4.630 ; 
            RECT 6.230 15.450 6.630 15.850 ; 
            RECT 25.310 16.250 25.710 16.650 ; 
            RECT 6.230 3.420 6.630 3.820 ; 
            RECT 25.310 4.230 25.710 4.630 ; 
            RECT 18.370 15.450 18.770 15.850 ; 
            RECT 21.650 16.250 22.050 16.650 ; 
            RECT 18.370 3.420 18.770 3.820 ; 
            RECT 21.650 4.230 22.050 4.630 ; 
            RECT 12.300 15.300 12.700 15.700 ; 
            RECT 10.850 15.300 11.250 15.700 ; 
            RECT 8.690 3.420 9.090 3.820 ; 
            RECT 13.750 15.300 14.150 15.700 ; 
            RECT 15.910 3.420 16.310 3.820 ; 
        LAYER Metal3 ;
            RECT 3.500 8.565 3.800 15.800 ; 
            RECT 5.080 3.480 5.380 8.865 ; 
            RECT 7.860 4.280 8.160 8.865 ; 
            RECT 11.470 4.280 11.770 16.600 ; 
            RECT 13.230 4.280 13.530 16.600 ; 
            RECT 16.840 4.280 17.140 8.865 ; 
            RECT 7.160 4.280 7.460 16.600 ; 
            RECT 10.020 8.055 10.320 15.650 ; 
            RECT 10.320 3.480 10.620 8.355 ; 
            RECT 15.260 4.280 15.560 16.600 ; 
            RECT 10.020 8.055 10.620 8.355 ; 
            RECT 9.440 4.280 9.740 16.600 ; 
            RECT 14.380 3.480 14.680 7.335 ; 
            RECT 14.680 7.035 14.980 15.650 ; 
            RECT 17.540 4.280 17.840 16.600 ; 
            RECT 14.380 7.035 14.980 7.335 ; 
            RECT 19.620 4.280 19.920 16.600 ; 
            RECT 24.660 8.565 24.960 15.650 ; 
            RECT 26.240 3.480 26.540 8.865 ; 
            RECT 26.940 4.280 27.240 16.600 ; 
            RECT 30.710 8.565 31.010 16.600 ; 
            RECT 21.000 8.055 21.300 15.790 ; 
            RECT 22.580 3.480 22.880 8.355 ; 
            RECT 23.780 4.280 24.080 16.600 ; 
            RECT 6.280 3.470 6.580 15.800 ; 
            RECT 25.360 4.280 25.660 16.600 ; 
            RECT 18.420 3.470 18.720 15.800 ; 
            RECT 21.700 4.280 22.000 16.600 ; 
            RECT 12.350 15.350 12.650 18.945 ; 
            RECT 8.740 3.470 9.040 7.845 ; 
            RECT 10.900 7.545 11.200 21.610 ; 
            RECT 13.800 7.545 14.100 21.610 ; 
            RECT 15.960 3.470 16.260 7.845 ; 
        LAYER Metal4 ;
            RECT 3.500 8.565 17.140 8.865 ; 
            RECT 7.160 8.055 15.560 8.355 ; 
            RECT 9.440 7.035 17.840 7.335 ; 
            RECT 19.620 8.565 31.010 8.865 ; 
            RECT 21.000 8.055 24.080 8.355 ; 
            RECT 6.280 9.075 25.660 9.375 ; 
            RECT 18.420 7.545 22.000 7.845 ; 
            RECT 8.740 7.545 11.200 7.845 ; 
            RECT 13.800 7.545 16.260 7.845 ; 
            RECT 9.440 6.525 17.840 6.825 ; 
    END 
END fuse_comparator 
END LIBRARY 

