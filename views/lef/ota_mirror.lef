VERSION 5.8 ; 
MACRO ota_mirror
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 238.060 BY 23.560 ;
    PIN NG 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.170 21.410 208.890 21.670 ; 
                RECT 229.560 1.500 230.560 1.800 ; 
            LAYER Metal2 ;
                RECT 229.860 1.450 230.260 1.850 ; 
                RECT 207.690 21.340 208.090 21.740 ; 
            LAYER Metal3 ;
                RECT 229.910 1.500 230.210 21.690 ; 
                RECT 207.690 21.340 208.090 21.740 ; 
            LAYER Metal4 ;
                RECT 207.740 21.390 230.210 21.690 ; 
        END 
    END NG 
    PIN NM 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.100 11.800 216.960 12.060 ; 
                RECT 16.230 13.685 16.490 21.085 ; 
                RECT 51.270 13.685 51.530 21.085 ; 
                RECT 86.310 13.685 86.570 21.085 ; 
                RECT 137.490 13.685 137.750 21.085 ; 
                RECT 172.530 13.685 172.790 21.085 ; 
                RECT 207.570 13.685 207.830 21.085 ; 
                RECT 233.560 10.950 234.560 11.250 ; 
            LAYER Metal2 ;
                RECT 12.960 18.545 211.100 19.245 ; 
                RECT 111.830 11.730 112.230 12.130 ; 
                RECT 233.860 10.900 234.260 11.300 ; 
            LAYER Metal3 ;
                RECT 111.880 11.780 112.180 19.045 ; 
                RECT 233.910 10.950 234.210 19.045 ; 
                RECT 209.900 18.695 210.300 19.095 ; 
            LAYER Metal4 ;
                RECT 209.950 18.745 234.210 19.045 ; 
        END 
    END NM 
    PIN OUT 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.750 13.685 34.010 21.085 ; 
                RECT 68.790 13.685 69.050 21.085 ; 
                RECT 103.830 13.685 104.090 21.085 ; 
                RECT 119.970 13.685 120.230 21.085 ; 
                RECT 155.010 13.685 155.270 21.085 ; 
                RECT 190.050 13.685 190.310 21.085 ; 
            LAYER Metal2 ;
                RECT 12.960 20.055 211.100 20.755 ; 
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
                RECT 1.890 11.800 6.530 12.060 ; 
                RECT 1.890 11.470 2.150 12.060 ; 
                RECT 6.270 11.470 6.530 12.060 ; 
                RECT 217.530 2.080 217.790 11.520 ; 
                RECT 221.910 2.080 222.170 11.520 ; 
                RECT 217.530 11.800 222.170 12.060 ; 
                RECT 217.530 11.470 217.790 12.060 ; 
                RECT 221.910 11.470 222.170 12.060 ; 
                RECT 12.960 13.685 13.220 21.085 ; 
                RECT 14.340 13.685 14.600 21.085 ; 
                RECT 12.960 13.100 14.600 13.360 ; 
                RECT 12.960 13.100 13.220 13.735 ; 
                RECT 14.340 13.100 14.600 13.735 ; 
                RECT 16.740 13.685 17.000 21.085 ; 
                RECT 18.120 13.685 18.380 21.085 ; 
                RECT 16.740 13.100 18.380 13.360 ; 
                RECT 16.740 13.100 17.000 13.735 ; 
                RECT 18.120 13.100 18.380 13.735 ; 
                RECT 30.480 13.685 30.740 21.085 ; 
                RECT 31.860 13.685 32.120 21.085 ; 
                RECT 30.480 13.100 32.120 13.360 ; 
                RECT 30.480 13.100 30.740 13.735 ; 
                RECT 31.860 13.100 32.120 13.735 ; 
                RECT 34.260 13.685 34.520 21.085 ; 
                RECT 35.640 13.685 35.900 21.085 ; 
                RECT 34.260 13.100 35.900 13.360 ; 
                RECT 34.260 13.100 34.520 13.735 ; 
                RECT 35.640 13.100 35.900 13.735 ; 
                RECT 48.000 13.685 48.260 21.085 ; 
                RECT 49.380 13.685 49.640 21.085 ; 
                RECT 48.000 13.100 49.640 13.360 ; 
                RECT 48.000 13.100 48.260 13.735 ; 
                RECT 49.380 13.100 49.640 13.735 ; 
                RECT 51.780 13.685 52.040 21.085 ; 
                RECT 53.160 13.685 53.420 21.085 ; 
                RECT 51.780 13.100 53.420 13.360 ; 
                RECT 51.780 13.100 52.040 13.735 ; 
                RECT 53.160 13.100 53.420 13.735 ; 
                RECT 65.520 13.685 65.780 21.085 ; 
                RECT 66.900 13.685 67.160 21.085 ; 
                RECT 65.520 13.100 67.160 13.360 ; 
                RECT 65.520 13.100 65.780 13.735 ; 
                RECT 66.900 13.100 67.160 13.735 ; 
                RECT 69.300 13.685 69.560 21.085 ; 
                RECT 70.680 13.685 70.940 21.085 ; 
                RECT 69.300 13.100 70.940 13.360 ; 
                RECT 69.300 13.100 69.560 13.735 ; 
                RECT 70.680 13.100 70.940 13.735 ; 
                RECT 83.040 13.685 83.300 21.085 ; 
                RECT 84.420 13.685 84.680 21.085 ; 
                RECT 83.040 13.100 84.680 13.360 ; 
                RECT 83.040 13.100 83.300 13.735 ; 
                RECT 84.420 13.100 84.680 13.735 ; 
                RECT 86.820 13.685 87.080 21.085 ; 
                RECT 88.200 13.685 88.460 21.085 ; 
                RECT 86.820 13.100 88.460 13.360 ; 
                RECT 86.820 13.100 87.080 13.735 ; 
                RECT 88.200 13.100 88.460 13.735 ; 
                RECT 100.560 13.685 100.820 21.085 ; 
                RECT 101.940 13.685 102.200 21.085 ; 
                RECT 100.560 13.100 102.200 13.360 ; 
                RECT 100.560 13.100 100.820 13.735 ; 
                RECT 101.940 13.100 102.200 13.735 ; 
                RECT 104.340 13.685 104.600 21.085 ; 
                RECT 105.720 13.685 105.980 21.085 ; 
                RECT 104.340 13.100 105.980 13.360 ; 
                RECT 104.340 13.100 104.600 13.735 ; 
                RECT 105.720 13.100 105.980 13.735 ; 
                RECT 118.080 13.685 118.340 21.085 ; 
                RECT 119.460 13.685 119.720 21.085 ; 
                RECT 118.080 13.100 119.720 13.360 ; 
                RECT 118.080 13.100 118.340 13.735 ; 
                RECT 119.460 13.100 119.720 13.735 ; 
                RECT 121.860 13.685 122.120 21.085 ; 
                RECT 123.240 13.685 123.500 21.085 ; 
                RECT 121.860 13.100 123.500 13.360 ; 
                RECT 121.860 13.100 122.120 13.735 ; 
                RECT 123.240 13.100 123.500 13.735 ; 
                RECT 135.600 13.685 135.860 21.085 ; 
                RECT 136.980 13.685 137.240 21.085 ; 
                RECT 135.600 13.100 137.240 13.360 ; 
                RECT 135.600 13.100 135.860 13.735 ; 
                RECT 136.980 13.100 137.240 13.735 ; 
                RECT 139.380 13.685 139.640 21.085 ; 
                RECT 140.760 13.685 141.020 21.085 ; 
                RECT 139.380 13.100 141.020 13.360 ; 
                RECT 139.380 13.100 139.640 13.735 ; 
                RECT 140.760 13.100 141.020 13.735 ; 
                RECT 153.120 13.685 153.380 21.085 ; 
                RECT 154.500 13.685 154.760 21.085 ; 
                RECT 153.120 13.100 154.760 13.360 ; 
                RECT 153.120 13.100 153.380 13.735 ; 
                RECT 154.500 13.100 154.760 13.735 ; 
                RECT 156.900 13.685 157.160 21.085 ; 
                RECT 158.280 13.685 158.540 21.085 ; 
                RECT 156.900 13.100 158.540 13.360 ; 
                RECT 156.900 13.100 157.160 13.735 ; 
                RECT 158.280 13.100 158.540 13.735 ; 
                RECT 170.640 13.685 170.900 21.085 ; 
                RECT 172.020 13.685 172.280 21.085 ; 
                RECT 170.640 13.100 172.280 13.360 ; 
                RECT 170.640 13.100 170.900 13.735 ; 
                RECT 172.020 13.100 172.280 13.735 ; 
                RECT 174.420 13.685 174.680 21.085 ; 
                RECT 175.800 13.685 176.060 21.085 ; 
                RECT 174.420 13.100 176.060 13.360 ; 
                RECT 174.420 13.100 174.680 13.735 ; 
                RECT 175.800 13.100 176.060 13.735 ; 
                RECT 188.160 13.685 188.420 21.085 ; 
                RECT 189.540 13.685 189.800 21.085 ; 
                RECT 188.160 13.100 189.800 13.360 ; 
                RECT 188.160 13.100 188.420 13.735 ; 
                RECT 189.540 13.100 189.800 13.735 ; 
                RECT 191.940 13.685 192.200 21.085 ; 
                RECT 193.320 13.685 193.580 21.085 ; 
                RECT 191.940 13.100 193.580 13.360 ; 
                RECT 191.940 13.100 192.200 13.735 ; 
                RECT 193.320 13.100 193.580 13.735 ; 
                RECT 205.680 13.685 205.940 21.085 ; 
                RECT 207.060 13.685 207.320 21.085 ; 
                RECT 205.680 13.100 207.320 13.360 ; 
                RECT 205.680 13.100 205.940 13.735 ; 
                RECT 207.060 13.100 207.320 13.735 ; 
                RECT 209.460 13.685 209.720 21.085 ; 
                RECT 210.840 13.685 211.100 21.085 ; 
                RECT 209.460 13.100 211.100 13.360 ; 
                RECT 209.460 13.100 209.720 13.735 ; 
                RECT 210.840 13.100 211.100 13.735 ; 
                RECT 0.270 0.270 223.790 0.870 ; 
                RECT 0.270 22.690 223.790 23.290 ; 
                RECT 0.270 0.870 0.870 22.690 ; 
                RECT 223.190 0.870 223.790 22.690 ; 
                RECT 0.270 11.800 6.530 12.060 ; 
                RECT 217.530 11.800 223.790 12.060 ; 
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
                RECT 12.960 14.015 211.100 14.715 ; 
                RECT 0.270 3.280 223.790 3.980 ; 
                RECT 0.270 14.015 223.790 14.715 ; 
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
            RECT 14.850 13.685 15.110 21.085 ; 
            RECT 32.370 13.685 32.630 21.085 ; 
            RECT 49.890 13.685 50.150 21.085 ; 
            RECT 67.410 13.685 67.670 21.085 ; 
            RECT 84.930 13.685 85.190 21.085 ; 
            RECT 102.450 13.685 102.710 21.085 ; 
            RECT 121.350 13.685 121.610 21.085 ; 
            RECT 138.870 13.685 139.130 21.085 ; 
            RECT 156.390 13.685 156.650 21.085 ; 
            RECT 173.910 13.685 174.170 21.085 ; 
            RECT 191.430 13.685 191.690 21.085 ; 
            RECT 208.950 13.685 209.210 21.085 ; 
            RECT 229.560 10.950 230.560 11.250 ; 
            RECT 231.560 1.500 232.560 1.800 ; 
            RECT 231.560 10.950 232.560 11.250 ; 
            RECT 233.560 1.500 234.560 1.800 ; 
            RECT 229.560 10.950 232.560 11.250 ; 
            RECT 231.560 1.500 234.560 1.800 ; 
        LAYER Metal2 ;
            RECT 6.780 6.445 217.280 7.145 ; 
            RECT 6.780 9.615 217.280 10.315 ; 
            RECT 12.960 15.525 211.100 16.225 ; 
            RECT 12.960 17.035 211.100 17.735 ; 
        LAYER Metal3 ;
            RECT 108.880 6.645 109.180 16.025 ; 
            RECT 114.880 9.815 115.180 17.535 ; 
    END 
END ota_mirror 
END LIBRARY 

