VERSION 5.8 ; 
MACRO ota_trim_dac
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 57.800 BY 17.070 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 40.960 2.890 41.220 6.550 ; 
                RECT 43.340 2.890 43.600 6.550 ; 
                RECT 40.960 2.240 43.600 2.500 ; 
                RECT 40.960 2.240 41.220 2.940 ; 
                RECT 43.340 2.240 43.600 2.940 ; 
                RECT 43.850 2.890 44.110 6.550 ; 
                RECT 46.740 2.890 47.000 6.550 ; 
                RECT 52.010 2.890 52.270 6.550 ; 
                RECT 52.520 2.890 52.780 6.550 ; 
                RECT 54.900 2.890 55.160 6.550 ; 
                RECT 52.520 2.240 55.160 2.500 ; 
                RECT 52.520 2.240 52.780 2.940 ; 
                RECT 54.900 2.240 55.160 2.940 ; 
                RECT 38.940 0.620 57.180 1.220 ; 
                RECT 38.940 8.220 57.180 8.820 ; 
                RECT 38.940 1.220 39.540 8.220 ; 
                RECT 56.580 1.220 57.180 8.220 ; 
            LAYER Metal2 ;
                RECT 40.960 3.055 55.160 3.755 ; 
                RECT 38.940 3.055 57.180 3.755 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.890 2.570 2.150 6.230 ; 
                RECT 4.270 2.570 4.530 6.230 ; 
                RECT 1.890 1.890 4.530 2.150 ; 
                RECT 1.890 1.890 2.150 2.620 ; 
                RECT 4.270 1.890 4.530 2.620 ; 
                RECT 4.780 2.570 5.040 6.230 ; 
                RECT 7.670 2.570 7.930 6.230 ; 
                RECT 10.560 2.570 10.820 6.230 ; 
                RECT 13.450 2.570 13.710 6.230 ; 
                RECT 16.340 2.570 16.600 6.230 ; 
                RECT 21.610 2.570 21.870 6.230 ; 
                RECT 24.500 2.570 24.760 6.230 ; 
                RECT 27.390 2.570 27.650 6.230 ; 
                RECT 30.280 2.570 30.540 6.230 ; 
                RECT 30.790 2.570 31.050 6.230 ; 
                RECT 33.170 2.570 33.430 6.230 ; 
                RECT 30.790 1.890 33.430 2.150 ; 
                RECT 30.790 1.890 31.050 2.620 ; 
                RECT 33.170 1.890 33.430 2.620 ; 
                RECT 21.240 8.130 21.500 10.090 ; 
                RECT 23.000 8.130 23.260 10.090 ; 
                RECT 12.620 12.270 12.880 14.570 ; 
                RECT 13.500 12.270 13.760 14.570 ; 
                RECT 12.620 14.920 13.760 15.180 ; 
                RECT 12.620 14.520 12.880 15.180 ; 
                RECT 13.500 14.520 13.760 15.180 ; 
                RECT 21.560 12.270 21.820 14.570 ; 
                RECT 22.440 12.270 22.700 14.570 ; 
                RECT 21.560 14.920 22.700 15.180 ; 
                RECT 21.560 14.520 21.820 15.180 ; 
                RECT 22.440 14.520 22.700 15.180 ; 
                RECT 0.270 0.270 35.050 0.870 ; 
                RECT 0.270 16.200 35.050 16.800 ; 
                RECT 0.270 0.870 0.870 16.200 ; 
                RECT 34.450 0.870 35.050 16.200 ; 
                RECT 0.270 14.920 13.760 15.180 ; 
                RECT 21.560 14.920 35.050 15.180 ; 
            LAYER Metal2 ;
                RECT 1.890 2.640 33.430 2.960 ; 
                RECT 21.240 8.350 23.260 8.870 ; 
                RECT 0.270 2.640 35.050 2.960 ; 
                RECT 21.240 8.350 35.050 8.870 ; 
        END 
    END VSS 
    PIN PB1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 44.170 6.940 51.950 7.200 ; 
        END 
    END PB1 
    PIN F1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 14.890 12.270 15.150 14.570 ; 
                RECT 20.170 12.270 20.430 14.570 ; 
            LAYER Metal2 ;
                RECT 14.010 13.240 21.310 13.590 ; 
        END 
    END F1 
    PIN F2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 16.650 12.270 16.910 14.570 ; 
                RECT 18.410 12.270 18.670 14.570 ; 
            LAYER Metal2 ;
                RECT 14.010 14.075 21.310 14.425 ; 
        END 
    END F2 
    PIN TRIM0 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.380 10.360 13.760 10.620 ; 
        END 
    END TRIM0 
    PIN TRIM1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.440 10.360 16.820 10.620 ; 
        END 
    END TRIM1 
    PIN TRIM2 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 18.500 10.360 19.880 10.620 ; 
        END 
    END TRIM2 
    PIN TRIM3 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 21.560 10.360 22.940 10.620 ; 
                RECT 14.330 14.920 20.990 15.180 ; 
            LAYER Metal2 ;
                RECT 21.550 10.290 21.950 10.690 ; 
                RECT 20.190 14.850 20.590 15.250 ; 
            LAYER Metal3 ;
                RECT 21.600 10.340 21.900 15.200 ; 
                RECT 20.190 14.850 20.590 15.250 ; 
            LAYER Metal4 ;
                RECT 20.240 14.900 21.900 15.200 ; 
        END 
    END TRIM3 
    OBS 
        LAYER Metal1 ;
            RECT 7.160 2.570 7.420 6.230 ; 
            RECT 10.050 2.570 10.310 6.230 ; 
            RECT 12.940 2.570 13.200 6.230 ; 
            RECT 15.830 2.570 16.090 6.230 ; 
            RECT 18.720 2.570 18.980 6.230 ; 
            RECT 19.230 2.570 19.490 6.230 ; 
            RECT 22.120 2.570 22.380 6.230 ; 
            RECT 25.010 2.570 25.270 6.230 ; 
            RECT 27.900 2.570 28.160 6.230 ; 
            RECT 5.100 6.650 30.220 6.910 ; 
            RECT 12.060 8.130 12.320 10.090 ; 
            RECT 12.940 8.130 13.200 10.090 ; 
            RECT 13.820 8.130 14.080 10.090 ; 
            RECT 15.120 8.130 15.380 10.090 ; 
            RECT 16.000 8.130 16.260 10.090 ; 
            RECT 16.880 8.130 17.140 10.090 ; 
            RECT 18.180 8.130 18.440 10.090 ; 
            RECT 19.060 8.130 19.320 10.090 ; 
            RECT 19.940 8.130 20.200 10.090 ; 
            RECT 22.120 8.130 22.380 10.090 ; 
            RECT 14.010 12.270 14.270 14.570 ; 
            RECT 15.770 12.270 16.030 14.570 ; 
            RECT 17.530 12.270 17.790 14.570 ; 
            RECT 19.290 12.270 19.550 14.570 ; 
            RECT 21.050 12.270 21.310 14.570 ; 
            RECT 16.090 11.660 19.230 11.920 ; 
            RECT 46.230 2.890 46.490 6.550 ; 
            RECT 49.120 2.890 49.380 6.550 ; 
            RECT 49.630 2.890 49.890 6.550 ; 
        LAYER Metal2 ;
            RECT 1.890 3.440 33.430 3.760 ; 
            RECT 1.890 4.240 33.430 4.560 ; 
            RECT 1.890 5.040 33.430 5.360 ; 
            RECT 1.890 5.840 33.430 6.160 ; 
            RECT 12.060 8.350 14.080 8.870 ; 
            RECT 12.060 9.350 14.080 9.870 ; 
            RECT 15.120 8.350 17.140 8.870 ; 
            RECT 15.120 9.350 17.140 9.870 ; 
            RECT 18.180 8.350 20.200 8.870 ; 
            RECT 18.180 9.350 20.200 9.870 ; 
            RECT 21.240 9.350 23.260 9.870 ; 
            RECT 12.060 9.350 20.200 9.870 ; 
            RECT 14.010 12.410 21.310 12.760 ; 
            RECT 40.960 4.365 55.160 5.065 ; 
            RECT 40.960 5.680 55.160 6.380 ; 
            RECT 17.460 6.580 17.860 6.980 ; 
            RECT 18.430 11.590 18.830 11.990 ; 
        LAYER Metal3 ;
            RECT 17.510 5.850 17.810 6.930 ; 
            RECT 13.420 3.450 13.720 8.760 ; 
            RECT 16.480 4.250 16.780 8.760 ; 
            RECT 19.540 5.050 19.840 8.760 ; 
            RECT 17.510 9.460 17.810 12.735 ; 
            RECT 22.600 9.460 22.900 11.940 ; 
            RECT 18.430 11.590 18.830 11.990 ; 
            RECT 42.290 5.880 42.590 9.760 ; 
            RECT 22.550 9.410 22.950 9.810 ; 
            RECT 43.290 4.565 43.590 6.150 ; 
            RECT 32.230 5.800 32.630 6.200 ; 
        LAYER Metal4 ;
            RECT 18.480 11.640 22.900 11.940 ; 
            RECT 22.600 9.460 42.590 9.760 ; 
            RECT 32.280 5.850 43.590 6.150 ; 
    END 
END ota_trim_dac 
END LIBRARY 

