VERSION 5.8 ; 
MACRO ota_mirror
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 238.060 BY 23.565 ;
    PIN NG 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.170 21.415 208.890 21.675 ; 
                RECT 229.560 1.500 230.560 1.800 ; 
            LAYER Metal2 ;
                RECT 229.860 1.450 230.260 1.850 ; 
                RECT 207.690 21.345 208.090 21.745 ; 
            LAYER Metal3 ;
                RECT 229.910 1.500 230.210 21.695 ; 
                RECT 207.690 21.345 208.090 21.745 ; 
            LAYER Metal4 ;
                RECT 207.740 21.395 230.210 21.695 ; 
        END 
    END NG 
    PIN NM 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.100 11.805 216.960 12.065 ; 
                RECT 16.230 13.690 16.490 21.090 ; 
                RECT 51.270 13.690 51.530 21.090 ; 
                RECT 86.310 13.690 86.570 21.090 ; 
                RECT 137.490 13.690 137.750 21.090 ; 
                RECT 172.530 13.690 172.790 21.090 ; 
                RECT 207.570 13.690 207.830 21.090 ; 
                RECT 233.560 10.950 234.560 11.250 ; 
            LAYER Metal2 ;
                RECT 12.960 18.550 211.100 19.250 ; 
                RECT 111.830 11.735 112.230 12.135 ; 
                RECT 233.860 10.900 234.260 11.300 ; 
            LAYER Metal3 ;
                RECT 111.880 11.785 112.180 19.050 ; 
                RECT 233.910 10.950 234.210 19.050 ; 
                RECT 209.900 18.700 210.300 19.100 ; 
            LAYER Metal4 ;
                RECT 209.950 18.750 234.210 19.050 ; 
        END 
    END NM 
    PIN OUT 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.750 13.690 34.010 21.090 ; 
                RECT 68.790 13.690 69.050 21.090 ; 
                RECT 103.830 13.690 104.090 21.090 ; 
                RECT 119.970 13.690 120.230 21.090 ; 
                RECT 155.010 13.690 155.270 21.090 ; 
                RECT 190.050 13.690 190.310 21.090 ; 
            LAYER Metal2 ;
                RECT 12.960 20.060 211.100 20.760 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.780 2.080 7.040 11.520 ; 
                RECT 15.540 2.080 15.800 11.520 ; 
                RECT 24.300 2.080 24.560 11.520 ; 
                RECT 33.060 2.080 33.320 11.520 ; 
                RECT 41.820 2.080 42.080 11.520 ; 
                RECT 50.580 2.080 50.840 11.520 ; 
                RECT 59.340 2.080 59.600 11.520 ; 
                RECT 68.100 2.080 68.360 11.520 ; 
                RECT 76.860 2.080 77.120 11.520 ; 
                RECT 85.620 2.080 85.880 11.520 ; 
                RECT 94.380 2.080 94.640 11.520 ; 
                RECT 103.140 2.080 103.400 11.520 ; 
                RECT 111.900 2.080 112.160 11.520 ; 
                RECT 120.660 2.080 120.920 11.520 ; 
                RECT 129.420 2.080 129.680 11.520 ; 
                RECT 138.180 2.080 138.440 11.520 ; 
                RECT 146.940 2.080 147.200 11.520 ; 
                RECT 155.700 2.080 155.960 11.520 ; 
                RECT 164.460 2.080 164.720 11.520 ; 
                RECT 173.220 2.080 173.480 11.520 ; 
                RECT 181.980 2.080 182.240 11.520 ; 
                RECT 190.740 2.080 191.000 11.520 ; 
                RECT 199.500 2.080 199.760 11.520 ; 
                RECT 208.260 2.080 208.520 11.520 ; 
                RECT 217.020 2.080 217.280 11.520 ; 
                RECT 1.890 2.080 2.150 11.520 ; 
                RECT 6.270 2.080 6.530 11.520 ; 
                RECT 1.890 11.805 6.530 12.065 ; 
                RECT 1.890 11.470 2.150 12.065 ; 
                RECT 6.270 11.470 6.530 12.065 ; 
                RECT 217.530 2.080 217.790 11.520 ; 
                RECT 221.910 2.080 222.170 11.520 ; 
                RECT 217.530 11.805 222.170 12.065 ; 
                RECT 217.530 11.470 217.790 12.065 ; 
                RECT 221.910 11.470 222.170 12.065 ; 
                RECT 12.960 13.690 13.220 21.090 ; 
                RECT 14.340 13.690 14.600 21.090 ; 
                RECT 12.960 13.105 14.600 13.365 ; 
                RECT 12.960 13.105 13.220 13.740 ; 
                RECT 14.340 13.105 14.600 13.740 ; 
                RECT 16.740 13.690 17.000 21.090 ; 
                RECT 18.120 13.690 18.380 21.090 ; 
                RECT 16.740 13.105 18.380 13.365 ; 
                RECT 16.740 13.105 17.000 13.740 ; 
                RECT 18.120 13.105 18.380 13.740 ; 
                RECT 30.480 13.690 30.740 21.090 ; 
                RECT 31.860 13.690 32.120 21.090 ; 
                RECT 30.480 13.105 32.120 13.365 ; 
                RECT 30.480 13.105 30.740 13.740 ; 
                RECT 31.860 13.105 32.120 13.740 ; 
                RECT 34.260 13.690 34.520 21.090 ; 
                RECT 35.640 13.690 35.900 21.090 ; 
                RECT 34.260 13.105 35.900 13.365 ; 
                RECT 34.260 13.105 34.520 13.740 ; 
                RECT 35.640 13.105 35.900 13.740 ; 
                RECT 48.000 13.690 48.260 21.090 ; 
                RECT 49.380 13.690 49.640 21.090 ; 
                RECT 48.000 13.105 49.640 13.365 ; 
                RECT 48.000 13.105 48.260 13.740 ; 
                RECT 49.380 13.105 49.640 13.740 ; 
                RECT 51.780 13.690 52.040 21.090 ; 
                RECT 53.160 13.690 53.420 21.090 ; 
                RECT 51.780 13.105 53.420 13.365 ; 
                RECT 51.780 13.105 52.040 13.740 ; 
                RECT 53.160 13.105 53.420 13.740 ; 
                RECT 65.520 13.690 65.780 21.090 ; 
                RECT 66.900 13.690 67.160 21.090 ; 
                RECT 65.520 13.105 67.160 13.365 ; 
                RECT 65.520 13.105 65.780 13.740 ; 
                RECT 66.900 13.105 67.160 13.740 ; 
                RECT 69.300 13.690 69.560 21.090 ; 
                RECT 70.680 13.690 70.940 21.090 ; 
                RECT 69.300 13.105 70.940 13.365 ; 
                RECT 69.300 13.105 69.560 13.740 ; 
                RECT 70.680 13.105 70.940 13.740 ; 
                RECT 83.040 13.690 83.300 21.090 ; 
                RECT 84.420 13.690 84.680 21.090 ; 
                RECT 83.040 13.105 84.680 13.365 ; 
                RECT 83.040 13.105 83.300 13.740 ; 
                RECT 84.420 13.105 84.680 13.740 ; 
                RECT 86.820 13.690 87.080 21.090 ; 
                RECT 88.200 13.690 88.460 21.090 ; 
                RECT 86.820 13.105 88.460 13.365 ; 
                RECT 86.820 13.105 87.080 13.740 ; 
                RECT 88.200 13.105 88.460 13.740 ; 
                RECT 100.560 13.690 100.820 21.090 ; 
                RECT 101.940 13.690 102.200 21.090 ; 
                RECT 100.560 13.105 102.200 13.365 ; 
                RECT 100.560 13.105 100.820 13.740 ; 
                RECT 101.940 13.105 102.200 13.740 ; 
                RECT 104.340 13.690 104.600 21.090 ; 
                RECT 105.720 13.690 105.980 21.090 ; 
                RECT 104.340 13.105 105.980 13.365 ; 
                RECT 104.340 13.105 104.600 13.740 ; 
                RECT 105.720 13.105 105.980 13.740 ; 
                RECT 118.080 13.690 118.340 21.090 ; 
                RECT 119.460 13.690 119.720 21.090 ; 
                RECT 118.080 13.105 119.720 13.365 ; 
                RECT 118.080 13.105 118.340 13.740 ; 
                RECT 119.460 13.105 119.720 13.740 ; 
                RECT 121.860 13.690 122.120 21.090 ; 
                RECT 123.240 13.690 123.500 21.090 ; 
                RECT 121.860 13.105 123.500 13.365 ; 
                RECT 121.860 13.105 122.120 13.740 ; 
                RECT 123.240 13.105 123.500 13.740 ; 
                RECT 135.600 13.690 135.860 21.090 ; 
                RECT 136.980 13.690 137.240 21.090 ; 
                RECT 135.600 13.105 137.240 13.365 ; 
                RECT 135.600 13.105 135.860 13.740 ; 
                RECT 136.980 13.105 137.240 13.740 ; 
                RECT 139.380 13.690 139.640 21.090 ; 
                RECT 140.760 13.690 141.020 21.090 ; 
                RECT 139.380 13.105 141.020 13.365 ; 
                RECT 139.380 13.105 139.640 13.740 ; 
                RECT 140.760 13.105 141.020 13.740 ; 
                RECT 153.120 13.690 153.380 21.090 ; 
                RECT 154.500 13.690 154.760 21.090 ; 
                RECT 153.120 13.105 154.760 13.365 ; 
                RECT 153.120 13.105 153.380 13.740 ; 
                RECT 154.500 13.105 154.760 13.740 ; 
                RECT 156.900 13.690 157.160 21.090 ; 
                RECT 158.280 13.690 158.540 21.090 ; 
                RECT 156.900 13.105 158.540 13.365 ; 
                RECT 156.900 13.105 157.160 13.740 ; 
                RECT 158.280 13.105 158.540 13.740 ; 
                RECT 170.640 13.690 170.900 21.090 ; 
                RECT 172.020 13.690 172.280 21.090 ; 
                RECT 170.640 13.105 172.280 13.365 ; 
                RECT 170.640 13.105 170.900 13.740 ; 
                RECT 172.020 13.105 172.280 13.740 ; 
                RECT 174.420 13.690 174.680 21.090 ; 
                RECT 175.800 13.690 176.060 21.090 ; 
                RECT 174.420 13.105 176.060 13.365 ; 
                RECT 174.420 13.105 174.680 13.740 ; 
                RECT 175.800 13.105 176.060 13.740 ; 
                RECT 188.160 13.690 188.420 21.090 ; 
                RECT 189.540 13.690 189.800 21.090 ; 
                RECT 188.160 13.105 189.800 13.365 ; 
                RECT 188.160 13.105 188.420 13.740 ; 
                RECT 189.540 13.105 189.800 13.740 ; 
                RECT 191.940 13.690 192.200 21.090 ; 
                RECT 193.320 13.690 193.580 21.090 ; 
                RECT 191.940 13.105 193.580 13.365 ; 
                RECT 191.940 13.105 192.200 13.740 ; 
                RECT 193.320 13.105 193.580 13.740 ; 
                RECT 205.680 13.690 205.940 21.090 ; 
                RECT 207.060 13.690 207.320 21.090 ; 
                RECT 205.680 13.105 207.320 13.365 ; 
                RECT 205.680 13.105 205.940 13.740 ; 
                RECT 207.060 13.105 207.320 13.740 ; 
                RECT 209.460 13.690 209.720 21.090 ; 
                RECT 210.840 13.690 211.100 21.090 ; 
                RECT 209.460 13.105 211.100 13.365 ; 
                RECT 209.460 13.105 209.720 13.740 ; 
                RECT 210.840 13.105 211.100 13.740 ; 
                RECT 0.270 0.270 223.790 0.870 ; 
                RECT 0.270 22.695 223.790 23.295 ; 
                RECT 0.270 0.870 0.870 22.695 ; 
                RECT 223.190 0.870 223.790 22.695 ; 
                RECT 0.270 11.805 6.530 12.065 ; 
                RECT 217.530 11.805 223.790 12.065 ; 
                RECT 227.560 1.500 228.560 1.800 ; 
                RECT 227.560 10.950 228.560 11.250 ; 
                RECT 235.560 1.500 236.560 1.800 ; 
                RECT 235.560 10.950 236.560 11.250 ; 
                RECT 226.160 0.100 237.960 0.700 ; 
                RECT 226.160 12.050 237.960 12.650 ; 
                RECT 226.160 0.700 226.760 12.050 ; 
                RECT 237.360 0.700 237.960 12.050 ; 
                RECT 226.160 1.500 228.560 1.800 ; 
                RECT 235.560 1.500 237.960 1.800 ; 
                RECT 226.160 10.950 228.560 11.250 ; 
                RECT 235.560 10.950 237.960 11.250 ; 
                RECT 223.790 0.870 226.160 2.870 ; 
            LAYER Metal2 ;
                RECT 6.780 3.280 217.280 3.980 ; 
                RECT 12.960 14.020 211.100 14.720 ; 
                RECT 0.270 3.280 223.790 3.980 ; 
                RECT 0.270 14.020 223.790 14.720 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 11.160 2.080 11.420 11.520 ; 
            RECT 19.920 2.080 20.180 11.520 ; 
            RECT 28.680 2.080 28.940 11.520 ; 
            RECT 37.440 2.080 37.700 11.520 ; 
            RECT 46.200 2.080 46.460 11.520 ; 
            RECT 54.960 2.080 55.220 11.520 ; 
            RECT 63.720 2.080 63.980 11.520 ; 
            RECT 72.480 2.080 72.740 11.520 ; 
            RECT 81.240 2.080 81.500 11.520 ; 
            RECT 90.000 2.080 90.260 11.520 ; 
            RECT 98.760 2.080 99.020 11.520 ; 
            RECT 107.520 2.080 107.780 11.520 ; 
            RECT 116.280 2.080 116.540 11.520 ; 
            RECT 125.040 2.080 125.300 11.520 ; 
            RECT 133.800 2.080 134.060 11.520 ; 
            RECT 142.560 2.080 142.820 11.520 ; 
            RECT 151.320 2.080 151.580 11.520 ; 
            RECT 160.080 2.080 160.340 11.520 ; 
            RECT 168.840 2.080 169.100 11.520 ; 
            RECT 177.600 2.080 177.860 11.520 ; 
            RECT 186.360 2.080 186.620 11.520 ; 
            RECT 195.120 2.080 195.380 11.520 ; 
            RECT 203.880 2.080 204.140 11.520 ; 
            RECT 212.640 2.080 212.900 11.520 ; 
            RECT 14.850 13.690 15.110 21.090 ; 
            RECT 32.370 13.690 32.630 21.090 ; 
            RECT 49.890 13.690 50.150 21.090 ; 
            RECT 67.410 13.690 67.670 21.090 ; 
            RECT 84.930 13.690 85.190 21.090 ; 
            RECT 102.450 13.690 102.710 21.090 ; 
            RECT 121.350 13.690 121.610 21.090 ; 
            RECT 138.870 13.690 139.130 21.090 ; 
            RECT 156.390 13.690 156.650 21.090 ; 
            RECT 173.910 13.690 174.170 21.090 ; 
            RECT 191.430 13.690 191.690 21.090 ; 
            RECT 208.950 13.690 209.210 21.090 ; 
            RECT 229.560 10.950 230.560 11.250 ; 
            RECT 231.560 1.500 232.560 1.800 ; 
            RECT 231.560 10.950 232.560 11.250 ; 
            RECT 233.560 1.500 234.560 1.800 ; 
            RECT 229.560 10.950 232.560 11.250 ; 
            RECT 231.560 1.500 234.560 1.800 ; 
        LAYER Metal2 ;
            RECT 6.780 6.450 217.280 7.150 ; 
            RECT 6.780 9.620 217.280 10.320 ; 
            RECT 12.960 15.530 211.100 16.230 ; 
            RECT 12.960 17.040 211.100 17.740 ; 
        LAYER Metal3 ;
            RECT 108.880 6.650 109.180 17.540 ; 
            RECT 114.880 6.650 115.180 17.540 ; 
    END 
END ota_mirror 
END LIBRARY 

