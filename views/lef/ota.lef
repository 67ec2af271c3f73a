VERSION 5.8 ; 
MACRO ota
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 315.960 BY 90.790 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 67.680 15.940 67.940 23.340 ; 
                RECT 72.440 15.940 72.700 23.340 ; 
                RECT 77.200 15.940 77.460 23.340 ; 
                RECT 81.960 15.940 82.220 23.340 ; 
                RECT 86.720 15.940 86.980 23.340 ; 
                RECT 64.790 15.940 65.050 23.340 ; 
                RECT 67.170 15.940 67.430 23.340 ; 
                RECT 64.790 23.740 67.430 24.000 ; 
                RECT 64.790 23.290 65.050 24.000 ; 
                RECT 67.170 23.290 67.430 24.000 ; 
                RECT 87.230 15.940 87.490 23.340 ; 
                RECT 89.610 15.940 89.870 23.340 ; 
                RECT 87.230 23.740 89.870 24.000 ; 
                RECT 87.230 23.290 87.490 24.000 ; 
                RECT 89.610 23.290 89.870 24.000 ; 
                RECT 71.785 25.590 72.045 32.310 ; 
                RECT 73.165 25.590 73.425 32.310 ; 
                RECT 71.785 25.040 73.425 25.300 ; 
                RECT 71.785 25.040 72.045 25.640 ; 
                RECT 73.165 25.040 73.425 25.640 ; 
                RECT 81.235 25.590 81.495 32.310 ; 
                RECT 82.615 25.590 82.875 32.310 ; 
                RECT 81.235 25.040 82.875 25.300 ; 
                RECT 81.235 25.040 81.495 25.640 ; 
                RECT 82.615 25.040 82.875 25.640 ; 
                RECT 62.770 13.790 91.890 14.390 ; 
                RECT 62.770 33.885 91.890 34.485 ; 
                RECT 62.770 14.390 63.370 33.885 ; 
                RECT 91.290 14.390 91.890 33.885 ; 
                RECT 62.770 23.740 67.430 24.000 ; 
                RECT 87.230 23.740 91.890 24.000 ; 
                RECT 5.530 40.815 5.790 50.255 ; 
                RECT 10.290 40.815 10.550 50.255 ; 
                RECT 15.050 40.815 15.310 50.255 ; 
                RECT 19.810 40.815 20.070 50.255 ; 
                RECT 24.570 40.815 24.830 50.255 ; 
                RECT 29.330 40.815 29.590 50.255 ; 
                RECT 34.090 40.815 34.350 50.255 ; 
                RECT 38.850 40.815 39.110 50.255 ; 
                RECT 43.610 40.815 43.870 50.255 ; 
                RECT 48.370 40.815 48.630 50.255 ; 
                RECT 53.130 40.815 53.390 50.255 ; 
                RECT 57.890 40.815 58.150 50.255 ; 
                RECT 62.650 40.815 62.910 50.255 ; 
                RECT 67.410 40.815 67.670 50.255 ; 
                RECT 72.170 40.815 72.430 50.255 ; 
                RECT 76.930 40.815 77.190 50.255 ; 
                RECT 81.690 40.815 81.950 50.255 ; 
                RECT 86.450 40.815 86.710 50.255 ; 
                RECT 91.210 40.815 91.470 50.255 ; 
                RECT 95.970 40.815 96.230 50.255 ; 
                RECT 100.730 40.815 100.990 50.255 ; 
                RECT 105.490 40.815 105.750 50.255 ; 
                RECT 110.250 40.815 110.510 50.255 ; 
                RECT 115.010 40.815 115.270 50.255 ; 
                RECT 119.770 40.815 120.030 50.255 ; 
                RECT 124.530 40.815 124.790 50.255 ; 
                RECT 129.290 40.815 129.550 50.255 ; 
                RECT 134.050 40.815 134.310 50.255 ; 
                RECT 138.810 40.815 139.070 50.255 ; 
                RECT 143.570 40.815 143.830 50.255 ; 
                RECT 148.330 40.815 148.590 50.255 ; 
                RECT 153.090 40.815 153.350 50.255 ; 
                RECT 157.850 40.815 158.110 50.255 ; 
                RECT 162.610 40.815 162.870 50.255 ; 
                RECT 167.370 40.815 167.630 50.255 ; 
                RECT 172.130 40.815 172.390 50.255 ; 
                RECT 176.890 40.815 177.150 50.255 ; 
                RECT 181.650 40.815 181.910 50.255 ; 
                RECT 186.410 40.815 186.670 50.255 ; 
                RECT 191.170 40.815 191.430 50.255 ; 
                RECT 195.930 40.815 196.190 50.255 ; 
                RECT 200.690 40.815 200.950 50.255 ; 
                RECT 205.450 40.815 205.710 50.255 ; 
                RECT 210.210 40.815 210.470 50.255 ; 
                RECT 214.970 40.815 215.230 50.255 ; 
                RECT 219.730 40.815 219.990 50.255 ; 
                RECT 224.490 40.815 224.750 50.255 ; 
                RECT 229.250 40.815 229.510 50.255 ; 
                RECT 234.010 40.815 234.270 50.255 ; 
                RECT 238.770 40.815 239.030 50.255 ; 
                RECT 243.530 40.815 243.790 50.255 ; 
                RECT 248.290 40.815 248.550 50.255 ; 
                RECT 253.050 40.815 253.310 50.255 ; 
                RECT 257.810 40.815 258.070 50.255 ; 
                RECT 262.570 40.815 262.830 50.255 ; 
                RECT 267.330 40.815 267.590 50.255 ; 
                RECT 272.090 40.815 272.350 50.255 ; 
                RECT 276.850 40.815 277.110 50.255 ; 
                RECT 281.610 40.815 281.870 50.255 ; 
                RECT 286.370 40.815 286.630 50.255 ; 
                RECT 291.130 40.815 291.390 50.255 ; 
                RECT 295.890 40.815 296.150 50.255 ; 
                RECT 300.650 40.815 300.910 50.255 ; 
                RECT 305.410 40.815 305.670 50.255 ; 
                RECT 310.170 40.815 310.430 50.255 ; 
                RECT 2.640 40.815 2.900 50.255 ; 
                RECT 5.020 40.815 5.280 50.255 ; 
                RECT 2.640 50.595 5.280 50.855 ; 
                RECT 2.640 50.205 2.900 50.855 ; 
                RECT 5.020 50.205 5.280 50.855 ; 
                RECT 310.680 40.815 310.940 50.255 ; 
                RECT 313.060 40.815 313.320 50.255 ; 
                RECT 310.680 50.595 313.320 50.855 ; 
                RECT 310.680 50.205 310.940 50.855 ; 
                RECT 313.060 50.205 313.320 50.855 ; 
                RECT 122.195 52.560 122.455 61.320 ; 
                RECT 123.575 52.560 123.835 61.320 ; 
                RECT 122.195 51.895 123.835 52.155 ; 
                RECT 122.195 51.895 122.455 52.610 ; 
                RECT 123.575 51.895 123.835 52.610 ; 
                RECT 192.125 52.560 192.385 61.320 ; 
                RECT 193.505 52.560 193.765 61.320 ; 
                RECT 192.125 51.895 193.765 52.155 ; 
                RECT 192.125 51.895 192.385 52.610 ; 
                RECT 193.505 51.895 193.765 52.610 ; 
                RECT 0.620 38.725 315.340 39.325 ; 
                RECT 0.620 63.005 315.340 63.605 ; 
                RECT 0.620 39.325 1.220 63.005 ; 
                RECT 314.740 39.325 315.340 63.005 ; 
                RECT 0.620 50.595 5.280 50.855 ; 
                RECT 310.680 50.595 315.340 50.855 ; 
                RECT 63.270 33.885 64.270 39.325 ; 
                RECT 90.390 33.885 91.390 39.325 ; 
            LAYER Metal2 ;
                RECT 67.680 16.720 86.980 17.420 ; 
                RECT 71.785 26.050 82.875 26.750 ; 
                RECT 62.770 16.720 91.890 17.420 ; 
                RECT 62.770 26.050 91.890 26.750 ; 
                RECT 5.530 41.975 310.430 42.675 ; 
                RECT 122.195 52.960 193.765 53.660 ; 
                RECT 0.620 41.975 315.340 42.675 ; 
                RECT 0.620 52.960 315.340 53.660 ; 
                RECT 0.620 39.325 1.220 63.005 ; 
                RECT 314.740 39.325 315.340 63.005 ; 
            LAYER Metal3 ;
                RECT 0.620 39.325 1.220 63.005 ; 
                RECT 314.740 39.325 315.340 63.005 ; 
                RECT 0.000 46.165 1.220 56.165 ; 
            LAYER Metal4 ;
                RECT 0.620 61.005 315.340 63.005 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 84.410 2.575 84.670 7.595 ; 
                RECT 86.790 2.575 87.050 7.595 ; 
                RECT 84.410 1.890 87.050 2.150 ; 
                RECT 84.410 1.890 84.670 2.625 ; 
                RECT 86.790 1.890 87.050 2.625 ; 
                RECT 87.300 2.575 87.560 7.595 ; 
                RECT 90.190 2.575 90.450 7.595 ; 
                RECT 93.080 2.575 93.340 7.595 ; 
                RECT 95.970 2.575 96.230 7.595 ; 
                RECT 98.860 2.575 99.120 7.595 ; 
                RECT 101.750 2.575 102.010 7.595 ; 
                RECT 104.640 2.575 104.900 7.595 ; 
                RECT 107.530 2.575 107.790 7.595 ; 
                RECT 110.420 2.575 110.680 7.595 ; 
                RECT 113.310 2.575 113.570 7.595 ; 
                RECT 116.200 2.575 116.460 7.595 ; 
                RECT 119.090 2.575 119.350 7.595 ; 
                RECT 121.980 2.575 122.240 7.595 ; 
                RECT 124.870 2.575 125.130 7.595 ; 
                RECT 127.760 2.575 128.020 7.595 ; 
                RECT 130.650 2.575 130.910 7.595 ; 
                RECT 133.540 2.575 133.800 7.595 ; 
                RECT 136.430 2.575 136.690 7.595 ; 
                RECT 139.320 2.575 139.580 7.595 ; 
                RECT 142.210 2.575 142.470 7.595 ; 
                RECT 145.100 2.575 145.360 7.595 ; 
                RECT 147.990 2.575 148.250 7.595 ; 
                RECT 150.880 2.575 151.140 7.595 ; 
                RECT 153.770 2.575 154.030 7.595 ; 
                RECT 156.660 2.575 156.920 7.595 ; 
                RECT 161.930 2.575 162.190 7.595 ; 
                RECT 164.820 2.575 165.080 7.595 ; 
                RECT 167.710 2.575 167.970 7.595 ; 
                RECT 170.600 2.575 170.860 7.595 ; 
                RECT 173.490 2.575 173.750 7.595 ; 
                RECT 176.380 2.575 176.640 7.595 ; 
                RECT 179.270 2.575 179.530 7.595 ; 
                RECT 182.160 2.575 182.420 7.595 ; 
                RECT 185.050 2.575 185.310 7.595 ; 
                RECT 187.940 2.575 188.200 7.595 ; 
                RECT 190.830 2.575 191.090 7.595 ; 
                RECT 193.720 2.575 193.980 7.595 ; 
                RECT 196.610 2.575 196.870 7.595 ; 
                RECT 199.500 2.575 199.760 7.595 ; 
                RECT 202.390 2.575 202.650 7.595 ; 
                RECT 205.280 2.575 205.540 7.595 ; 
                RECT 208.170 2.575 208.430 7.595 ; 
                RECT 211.060 2.575 211.320 7.595 ; 
                RECT 213.950 2.575 214.210 7.595 ; 
                RECT 216.840 2.575 217.100 7.595 ; 
                RECT 219.730 2.575 219.990 7.595 ; 
                RECT 222.620 2.575 222.880 7.595 ; 
                RECT 225.510 2.575 225.770 7.595 ; 
                RECT 228.400 2.575 228.660 7.595 ; 
                RECT 228.910 2.575 229.170 7.595 ; 
                RECT 231.290 2.575 231.550 7.595 ; 
                RECT 228.910 1.890 231.550 2.150 ; 
                RECT 228.910 1.890 229.170 2.625 ; 
                RECT 231.290 1.890 231.550 2.625 ; 
                RECT 82.790 0.270 233.170 0.870 ; 
                RECT 82.790 9.300 233.170 9.900 ; 
                RECT 82.790 0.870 83.390 9.300 ; 
                RECT 232.570 0.870 233.170 9.300 ; 
                RECT 139.400 15.615 139.660 22.335 ; 
                RECT 140.780 15.615 141.040 22.335 ; 
                RECT 139.400 22.635 141.040 22.895 ; 
                RECT 139.400 22.285 139.660 22.895 ; 
                RECT 140.780 22.285 141.040 22.895 ; 
                RECT 174.920 15.615 175.180 22.335 ; 
                RECT 176.300 15.615 176.560 22.335 ; 
                RECT 174.920 22.635 176.560 22.895 ; 
                RECT 174.920 22.285 175.180 22.895 ; 
                RECT 176.300 22.285 176.560 22.895 ; 
                RECT 137.780 13.440 178.180 14.040 ; 
                RECT 137.780 23.915 178.180 24.515 ; 
                RECT 137.780 14.040 138.380 23.915 ; 
                RECT 177.580 14.040 178.180 23.915 ; 
                RECT 137.780 22.635 141.040 22.895 ; 
                RECT 174.920 22.635 178.180 22.895 ; 
                RECT 97.010 14.670 98.010 14.970 ; 
                RECT 97.010 24.120 98.010 24.420 ; 
                RECT 133.010 14.670 134.010 14.970 ; 
                RECT 133.010 24.120 134.010 24.420 ; 
                RECT 95.610 13.270 135.410 13.870 ; 
                RECT 95.610 25.220 135.410 25.820 ; 
                RECT 95.610 13.870 96.210 25.220 ; 
                RECT 134.810 13.870 135.410 25.220 ; 
                RECT 95.610 14.670 98.010 14.970 ; 
                RECT 133.010 14.670 135.410 14.970 ; 
                RECT 95.610 24.120 98.010 24.420 ; 
                RECT 133.010 24.120 135.410 24.420 ; 
                RECT 52.730 79.270 52.990 88.710 ; 
                RECT 61.490 79.270 61.750 88.710 ; 
                RECT 70.250 79.270 70.510 88.710 ; 
                RECT 79.010 79.270 79.270 88.710 ; 
                RECT 87.770 79.270 88.030 88.710 ; 
                RECT 96.530 79.270 96.790 88.710 ; 
                RECT 105.290 79.270 105.550 88.710 ; 
                RECT 114.050 79.270 114.310 88.710 ; 
                RECT 122.810 79.270 123.070 88.710 ; 
                RECT 131.570 79.270 131.830 88.710 ; 
                RECT 140.330 79.270 140.590 88.710 ; 
                RECT 149.090 79.270 149.350 88.710 ; 
                RECT 157.850 79.270 158.110 88.710 ; 
                RECT 166.610 79.270 166.870 88.710 ; 
                RECT 175.370 79.270 175.630 88.710 ; 
                RECT 184.130 79.270 184.390 88.710 ; 
                RECT 192.890 79.270 193.150 88.710 ; 
                RECT 201.650 79.270 201.910 88.710 ; 
                RECT 210.410 79.270 210.670 88.710 ; 
                RECT 219.170 79.270 219.430 88.710 ; 
                RECT 227.930 79.270 228.190 88.710 ; 
                RECT 236.690 79.270 236.950 88.710 ; 
                RECT 245.450 79.270 245.710 88.710 ; 
                RECT 254.210 79.270 254.470 88.710 ; 
                RECT 262.970 79.270 263.230 88.710 ; 
                RECT 47.840 79.270 48.100 88.710 ; 
                RECT 52.220 79.270 52.480 88.710 ; 
                RECT 47.840 78.725 52.480 78.985 ; 
                RECT 47.840 78.725 48.100 79.320 ; 
                RECT 52.220 78.725 52.480 79.320 ; 
                RECT 263.480 79.270 263.740 88.710 ; 
                RECT 267.860 79.270 268.120 88.710 ; 
                RECT 263.480 78.725 268.120 78.985 ; 
                RECT 263.480 78.725 263.740 79.320 ; 
                RECT 267.860 78.725 268.120 79.320 ; 
                RECT 58.910 69.700 59.170 77.100 ; 
                RECT 60.290 69.700 60.550 77.100 ; 
                RECT 58.910 77.425 60.550 77.685 ; 
                RECT 58.910 77.050 59.170 77.685 ; 
                RECT 60.290 77.050 60.550 77.685 ; 
                RECT 62.690 69.700 62.950 77.100 ; 
                RECT 64.070 69.700 64.330 77.100 ; 
                RECT 62.690 77.425 64.330 77.685 ; 
                RECT 62.690 77.050 62.950 77.685 ; 
                RECT 64.070 77.050 64.330 77.685 ; 
                RECT 76.430 69.700 76.690 77.100 ; 
                RECT 77.810 69.700 78.070 77.100 ; 
                RECT 76.430 77.425 78.070 77.685 ; 
                RECT 76.430 77.050 76.690 77.685 ; 
                RECT 77.810 77.050 78.070 77.685 ; 
                RECT 80.210 69.700 80.470 77.100 ; 
                RECT 81.590 69.700 81.850 77.100 ; 
                RECT 80.210 77.425 81.850 77.685 ; 
                RECT 80.210 77.050 80.470 77.685 ; 
                RECT 81.590 77.050 81.850 77.685 ; 
                RECT 93.950 69.700 94.210 77.100 ; 
                RECT 95.330 69.700 95.590 77.100 ; 
                RECT 93.950 77.425 95.590 77.685 ; 
                RECT 93.950 77.050 94.210 77.685 ; 
                RECT 95.330 77.050 95.590 77.685 ; 
                RECT 97.730 69.700 97.990 77.100 ; 
                RECT 99.110 69.700 99.370 77.100 ; 
                RECT 97.730 77.425 99.370 77.685 ; 
                RECT 97.730 77.050 97.990 77.685 ; 
                RECT 99.110 77.050 99.370 77.685 ; 
                RECT 111.470 69.700 111.730 77.100 ; 
                RECT 112.850 69.700 113.110 77.100 ; 
                RECT 111.470 77.425 113.110 77.685 ; 
                RECT 111.470 77.050 111.730 77.685 ; 
                RECT 112.850 77.050 113.110 77.685 ; 
                RECT 115.250 69.700 115.510 77.100 ; 
                RECT 116.630 69.700 116.890 77.100 ; 
                RECT 115.250 77.425 116.890 77.685 ; 
                RECT 115.250 77.050 115.510 77.685 ; 
                RECT 116.630 77.050 116.890 77.685 ; 
                RECT 128.990 69.700 129.250 77.100 ; 
                RECT 130.370 69.700 130.630 77.100 ; 
                RECT 128.990 77.425 130.630 77.685 ; 
                RECT 128.990 77.050 129.250 77.685 ; 
                RECT 130.370 77.050 130.630 77.685 ; 
                RECT 132.770 69.700 133.030 77.100 ; 
                RECT 134.150 69.700 134.410 77.100 ; 
                RECT 132.770 77.425 134.410 77.685 ; 
                RECT 132.770 77.050 133.030 77.685 ; 
                RECT 134.150 77.050 134.410 77.685 ; 
                RECT 146.510 69.700 146.770 77.100 ; 
                RECT 147.890 69.700 148.150 77.100 ; 
                RECT 146.510 77.425 148.150 77.685 ; 
                RECT 146.510 77.050 146.770 77.685 ; 
                RECT 147.890 77.050 148.150 77.685 ; 
                RECT 150.290 69.700 150.550 77.100 ; 
                RECT 151.670 69.700 151.930 77.100 ; 
                RECT 150.290 77.425 151.930 77.685 ; 
                RECT 150.290 77.050 150.550 77.685 ; 
                RECT 151.670 77.050 151.930 77.685 ; 
                RECT 164.030 69.700 164.290 77.100 ; 
                RECT 165.410 69.700 165.670 77.100 ; 
                RECT 164.030 77.425 165.670 77.685 ; 
                RECT 164.030 77.050 164.290 77.685 ; 
                RECT 165.410 77.050 165.670 77.685 ; 
                RECT 167.810 69.700 168.070 77.100 ; 
                RECT 169.190 69.700 169.450 77.100 ; 
                RECT 167.810 77.425 169.450 77.685 ; 
                RECT 167.810 77.050 168.070 77.685 ; 
                RECT 169.190 77.050 169.450 77.685 ; 
                RECT 181.550 69.700 181.810 77.100 ; 
                RECT 182.930 69.700 183.190 77.100 ; 
                RECT 181.550 77.425 183.190 77.685 ; 
                RECT 181.550 77.050 181.810 77.685 ; 
                RECT 182.930 77.050 183.190 77.685 ; 
                RECT 185.330 69.700 185.590 77.100 ; 
                RECT 186.710 69.700 186.970 77.100 ; 
                RECT 185.330 77.425 186.970 77.685 ; 
                RECT 185.330 77.050 185.590 77.685 ; 
                RECT 186.710 77.050 186.970 77.685 ; 
                RECT 199.070 69.700 199.330 77.100 ; 
                RECT 200.450 69.700 200.710 77.100 ; 
                RECT 199.070 77.425 200.710 77.685 ; 
                RECT 199.070 77.050 199.330 77.685 ; 
                RECT 200.450 77.050 200.710 77.685 ; 
                RECT 202.850 69.700 203.110 77.100 ; 
                RECT 204.230 69.700 204.490 77.100 ; 
                RECT 202.850 77.425 204.490 77.685 ; 
                RECT 202.850 77.050 203.110 77.685 ; 
                RECT 204.230 77.050 204.490 77.685 ; 
                RECT 216.590 69.700 216.850 77.100 ; 
                RECT 217.970 69.700 218.230 77.100 ; 
                RECT 216.590 77.425 218.230 77.685 ; 
                RECT 216.590 77.050 216.850 77.685 ; 
                RECT 217.970 77.050 218.230 77.685 ; 
                RECT 220.370 69.700 220.630 77.100 ; 
                RECT 221.750 69.700 222.010 77.100 ; 
                RECT 220.370 77.425 222.010 77.685 ; 
                RECT 220.370 77.050 220.630 77.685 ; 
                RECT 221.750 77.050 222.010 77.685 ; 
                RECT 234.110 69.700 234.370 77.100 ; 
                RECT 235.490 69.700 235.750 77.100 ; 
                RECT 234.110 77.425 235.750 77.685 ; 
                RECT 234.110 77.050 234.370 77.685 ; 
                RECT 235.490 77.050 235.750 77.685 ; 
                RECT 237.890 69.700 238.150 77.100 ; 
                RECT 239.270 69.700 239.530 77.100 ; 
                RECT 237.890 77.425 239.530 77.685 ; 
                RECT 237.890 77.050 238.150 77.685 ; 
                RECT 239.270 77.050 239.530 77.685 ; 
                RECT 251.630 69.700 251.890 77.100 ; 
                RECT 253.010 69.700 253.270 77.100 ; 
                RECT 251.630 77.425 253.270 77.685 ; 
                RECT 251.630 77.050 251.890 77.685 ; 
                RECT 253.010 77.050 253.270 77.685 ; 
                RECT 255.410 69.700 255.670 77.100 ; 
                RECT 256.790 69.700 257.050 77.100 ; 
                RECT 255.410 77.425 257.050 77.685 ; 
                RECT 255.410 77.050 255.670 77.685 ; 
                RECT 256.790 77.050 257.050 77.685 ; 
                RECT 46.220 89.920 269.740 90.520 ; 
                RECT 46.220 67.495 269.740 68.095 ; 
                RECT 46.220 68.095 46.820 89.920 ; 
                RECT 269.140 68.095 269.740 89.920 ; 
                RECT 46.220 78.725 52.480 78.985 ; 
                RECT 263.480 78.725 269.740 78.985 ; 
                RECT 273.510 88.990 274.510 89.290 ; 
                RECT 273.510 79.540 274.510 79.840 ; 
                RECT 281.510 88.990 282.510 89.290 ; 
                RECT 281.510 79.540 282.510 79.840 ; 
                RECT 272.110 90.090 283.910 90.690 ; 
                RECT 272.110 78.140 283.910 78.740 ; 
                RECT 272.110 78.740 272.710 90.090 ; 
                RECT 283.310 78.740 283.910 90.090 ; 
                RECT 272.110 88.990 274.510 89.290 ; 
                RECT 281.510 88.990 283.910 89.290 ; 
                RECT 272.110 79.540 274.510 79.840 ; 
                RECT 281.510 79.540 283.910 79.840 ; 
                RECT 269.740 87.920 272.110 89.920 ; 
                RECT 138.280 9.300 139.280 14.040 ; 
                RECT 176.680 9.300 177.680 14.040 ; 
                RECT 115.010 9.300 116.010 13.870 ; 
            LAYER Metal2 ;
                RECT 84.410 2.720 231.550 3.420 ; 
                RECT 82.790 2.720 233.170 3.420 ; 
                RECT 52.730 86.810 263.230 87.510 ; 
                RECT 58.910 76.070 257.050 76.770 ; 
                RECT 46.220 86.810 269.740 87.510 ; 
                RECT 46.220 76.070 269.740 76.770 ; 
                RECT 223.670 67.495 225.670 68.095 ; 
                RECT 223.670 9.300 225.670 9.900 ; 
                RECT 223.670 0.270 225.670 0.870 ; 
            LAYER Metal3 ;
                RECT 223.670 0.000 225.670 68.095 ; 
        END 
    END VSS 
    PIN INP 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 141.610 22.635 174.350 22.895 ; 
            LAYER Metal2 ;
                RECT 151.780 22.565 152.180 22.965 ; 
            LAYER Metal3 ;
                RECT 151.830 0.000 152.130 22.915 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 149.890 15.060 166.070 15.320 ; 
            LAYER Metal2 ;
                RECT 163.780 14.990 164.180 15.390 ; 
            LAYER Metal3 ;
                RECT 163.830 0.000 164.130 15.340 ; 
        END 
    END INN 
    PIN OUT 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 127.355 52.560 127.615 61.320 ; 
                RECT 131.135 52.560 131.395 61.320 ; 
                RECT 134.915 52.560 135.175 61.320 ; 
                RECT 138.695 52.560 138.955 61.320 ; 
                RECT 142.475 52.560 142.735 61.320 ; 
                RECT 146.255 52.560 146.515 61.320 ; 
                RECT 150.035 52.560 150.295 61.320 ; 
                RECT 153.815 52.560 154.075 61.320 ; 
                RECT 157.595 52.560 157.855 61.320 ; 
                RECT 158.105 52.560 158.365 61.320 ; 
                RECT 161.885 52.560 162.145 61.320 ; 
                RECT 165.665 52.560 165.925 61.320 ; 
                RECT 169.445 52.560 169.705 61.320 ; 
                RECT 173.225 52.560 173.485 61.320 ; 
                RECT 177.005 52.560 177.265 61.320 ; 
                RECT 180.785 52.560 181.045 61.320 ; 
                RECT 184.565 52.560 184.825 61.320 ; 
                RECT 188.345 52.560 188.605 61.320 ; 
                RECT 79.700 69.700 79.960 77.100 ; 
                RECT 114.740 69.700 115.000 77.100 ; 
                RECT 149.780 69.700 150.040 77.100 ; 
                RECT 165.920 69.700 166.180 77.100 ; 
                RECT 200.960 69.700 201.220 77.100 ; 
                RECT 236.000 69.700 236.260 77.100 ; 
            LAYER Metal2 ;
                RECT 122.195 60.215 193.765 60.915 ; 
                RECT 58.910 70.030 257.050 70.730 ; 
            LAYER Metal3 ;
                RECT 165.900 58.600 166.200 70.530 ; 
                RECT 179.830 70.230 180.130 90.790 ; 
        END 
    END OUT 
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 98.350 2.575 98.610 7.595 ; 
                RECT 133.030 2.575 133.290 7.595 ; 
                RECT 182.670 2.575 182.930 7.595 ; 
                RECT 217.350 2.575 217.610 7.595 ; 
                RECT 87.620 8.020 228.340 8.280 ; 
            LAYER Metal2 ;
                RECT 84.410 6.745 231.550 7.445 ; 
                RECT 157.780 7.950 158.180 8.350 ; 
                RECT 137.780 7.950 138.180 8.350 ; 
            LAYER Metal3 ;
                RECT 157.830 6.945 158.130 8.300 ; 
                RECT 137.830 0.000 138.130 8.300 ; 
        END 
    END IBIAS 
    OBS 
        LAYER Metal1 ;
            RECT 89.680 2.575 89.940 7.595 ; 
            RECT 92.570 2.575 92.830 7.595 ; 
            RECT 95.460 2.575 95.720 7.595 ; 
            RECT 101.240 2.575 101.500 7.595 ; 
            RECT 104.130 2.575 104.390 7.595 ; 
            RECT 107.020 2.575 107.280 7.595 ; 
            RECT 109.910 2.575 110.170 7.595 ; 
            RECT 112.800 2.575 113.060 7.595 ; 
            RECT 115.690 2.575 115.950 7.595 ; 
            RECT 118.580 2.575 118.840 7.595 ; 
            RECT 121.470 2.575 121.730 7.595 ; 
            RECT 124.360 2.575 124.620 7.595 ; 
            RECT 127.250 2.575 127.510 7.595 ; 
            RECT 130.140 2.575 130.400 7.595 ; 
            RECT 135.920 2.575 136.180 7.595 ; 
            RECT 138.810 2.575 139.070 7.595 ; 
            RECT 141.700 2.575 141.960 7.595 ; 
            RECT 144.590 2.575 144.850 7.595 ; 
            RECT 147.480 2.575 147.740 7.595 ; 
            RECT 150.370 2.575 150.630 7.595 ; 
            RECT 153.260 2.575 153.520 7.595 ; 
            RECT 156.150 2.575 156.410 7.595 ; 
            RECT 159.040 2.575 159.300 7.595 ; 
            RECT 159.550 2.575 159.810 7.595 ; 
            RECT 162.440 2.575 162.700 7.595 ; 
            RECT 165.330 2.575 165.590 7.595 ; 
            RECT 168.220 2.575 168.480 7.595 ; 
            RECT 171.110 2.575 171.370 7.595 ; 
            RECT 174.000 2.575 174.260 7.595 ; 
            RECT 176.890 2.575 177.150 7.595 ; 
            RECT 179.780 2.575 180.040 7.595 ; 
            RECT 185.560 2.575 185.820 7.595 ; 
            RECT 188.450 2.575 188.710 7.595 ; 
            RECT 191.340 2.575 191.600 7.595 ; 
            RECT 194.230 2.575 194.490 7.595 ; 
            RECT 197.120 2.575 197.380 7.595 ; 
            RECT 200.010 2.575 200.270 7.595 ; 
            RECT 202.900 2.575 203.160 7.595 ; 
            RECT 205.790 2.575 206.050 7.595 ; 
            RECT 208.680 2.575 208.940 7.595 ; 
            RECT 211.570 2.575 211.830 7.595 ; 
            RECT 214.460 2.575 214.720 7.595 ; 
            RECT 220.240 2.575 220.500 7.595 ; 
            RECT 223.130 2.575 223.390 7.595 ; 
            RECT 226.020 2.575 226.280 7.595 ; 
            RECT 141.290 15.615 141.550 22.335 ; 
            RECT 142.670 15.615 142.930 22.335 ; 
            RECT 144.050 15.615 144.310 22.335 ; 
            RECT 145.430 15.615 145.690 22.335 ; 
            RECT 146.810 15.615 147.070 22.335 ; 
            RECT 148.190 15.615 148.450 22.335 ; 
            RECT 149.570 15.615 149.830 22.335 ; 
            RECT 150.950 15.615 151.210 22.335 ; 
            RECT 152.330 15.615 152.590 22.335 ; 
            RECT 153.710 15.615 153.970 22.335 ; 
            RECT 155.090 15.615 155.350 22.335 ; 
            RECT 156.470 15.615 156.730 22.335 ; 
            RECT 157.850 15.615 158.110 22.335 ; 
            RECT 159.230 15.615 159.490 22.335 ; 
            RECT 160.610 15.615 160.870 22.335 ; 
            RECT 161.990 15.615 162.250 22.335 ; 
            RECT 163.370 15.615 163.630 22.335 ; 
            RECT 164.750 15.615 165.010 22.335 ; 
            RECT 166.130 15.615 166.390 22.335 ; 
            RECT 167.510 15.615 167.770 22.335 ; 
            RECT 168.890 15.615 169.150 22.335 ; 
            RECT 170.270 15.615 170.530 22.335 ; 
            RECT 171.650 15.615 171.910 22.335 ; 
            RECT 173.030 15.615 173.290 22.335 ; 
            RECT 174.410 15.615 174.670 22.335 ; 
            RECT 70.060 15.940 70.320 23.340 ; 
            RECT 74.820 15.940 75.080 23.340 ; 
            RECT 79.580 15.940 79.840 23.340 ; 
            RECT 84.340 15.940 84.600 23.340 ; 
            RECT 68.000 23.740 86.660 24.000 ; 
            RECT 73.675 25.590 73.935 32.310 ; 
            RECT 75.055 25.590 75.315 32.310 ; 
            RECT 75.565 25.590 75.825 32.310 ; 
            RECT 76.945 25.590 77.205 32.310 ; 
            RECT 77.455 25.590 77.715 32.310 ; 
            RECT 78.835 25.590 79.095 32.310 ; 
            RECT 79.345 25.590 79.605 32.310 ; 
            RECT 80.725 25.590 80.985 32.310 ; 
            RECT 73.995 32.605 80.665 32.865 ; 
            RECT 99.010 14.670 100.010 14.970 ; 
            RECT 99.010 24.120 100.010 24.420 ; 
            RECT 101.010 14.670 102.010 14.970 ; 
            RECT 101.010 24.120 102.010 24.420 ; 
            RECT 103.010 14.670 104.010 14.970 ; 
            RECT 103.010 24.120 104.010 24.420 ; 
            RECT 105.010 14.670 106.010 14.970 ; 
            RECT 105.010 24.120 106.010 24.420 ; 
            RECT 107.010 14.670 108.010 14.970 ; 
            RECT 107.010 24.120 108.010 24.420 ; 
            RECT 109.010 14.670 110.010 14.970 ; 
            RECT 109.010 24.120 110.010 24.420 ; 
            RECT 111.010 14.670 112.010 14.970 ; 
            RECT 111.010 24.120 112.010 24.420 ; 
            RECT 113.010 14.670 114.010 14.970 ; 
            RECT 113.010 24.120 114.010 24.420 ; 
            RECT 115.010 14.670 116.010 14.970 ; 
            RECT 115.010 24.120 116.010 24.420 ; 
            RECT 117.010 14.670 118.010 14.970 ; 
            RECT 117.010 24.120 118.010 24.420 ; 
            RECT 119.010 14.670 120.010 14.970 ; 
            RECT 119.010 24.120 120.010 24.420 ; 
            RECT 121.010 14.670 122.010 14.970 ; 
            RECT 121.010 24.120 122.010 24.420 ; 
            RECT 123.010 14.670 124.010 14.970 ; 
            RECT 123.010 24.120 124.010 24.420 ; 
            RECT 125.010 14.670 126.010 14.970 ; 
            RECT 125.010 24.120 126.010 24.420 ; 
            RECT 127.010 14.670 128.010 14.970 ; 
            RECT 127.010 24.120 128.010 24.420 ; 
            RECT 129.010 14.670 130.010 14.970 ; 
            RECT 129.010 24.120 130.010 24.420 ; 
            RECT 131.010 14.670 132.010 14.970 ; 
            RECT 131.010 24.120 132.010 24.420 ; 
            RECT 99.010 24.120 102.010 24.420 ; 
            RECT 101.010 14.670 104.010 14.970 ; 
            RECT 103.010 24.120 106.010 24.420 ; 
            RECT 105.010 14.670 108.010 14.970 ; 
            RECT 107.010 24.120 110.010 24.420 ; 
            RECT 109.010 14.670 112.010 14.970 ; 
            RECT 111.010 24.120 114.010 24.420 ; 
            RECT 113.010 14.670 116.010 14.970 ; 
            RECT 115.010 24.120 118.010 24.420 ; 
            RECT 117.010 14.670 120.010 14.970 ; 
            RECT 119.010 24.120 122.010 24.420 ; 
            RECT 121.010 14.670 124.010 14.970 ; 
            RECT 123.010 24.120 126.010 24.420 ; 
            RECT 125.010 14.670 128.010 14.970 ; 
            RECT 127.010 24.120 130.010 24.420 ; 
            RECT 129.010 14.670 132.010 14.970 ; 
            RECT 7.910 40.815 8.170 50.255 ; 
            RECT 12.670 40.815 12.930 50.255 ; 
            RECT 17.430 40.815 17.690 50.255 ; 
            RECT 22.190 40.815 22.450 50.255 ; 
            RECT 26.950 40.815 27.210 50.255 ; 
            RECT 31.710 40.815 31.970 50.255 ; 
            RECT 36.470 40.815 36.730 50.255 ; 
            RECT 41.230 40.815 41.490 50.255 ; 
            RECT 45.990 40.815 46.250 50.255 ; 
            RECT 50.750 40.815 51.010 50.255 ; 
            RECT 55.510 40.815 55.770 50.255 ; 
            RECT 60.270 40.815 60.530 50.255 ; 
            RECT 65.030 40.815 65.290 50.255 ; 
            RECT 69.790 40.815 70.050 50.255 ; 
            RECT 74.550 40.815 74.810 50.255 ; 
            RECT 79.310 40.815 79.570 50.255 ; 
            RECT 84.070 40.815 84.330 50.255 ; 
            RECT 88.830 40.815 89.090 50.255 ; 
            RECT 93.590 40.815 93.850 50.255 ; 
            RECT 98.350 40.815 98.610 50.255 ; 
            RECT 103.110 40.815 103.370 50.255 ; 
            RECT 107.870 40.815 108.130 50.255 ; 
            RECT 112.630 40.815 112.890 50.255 ; 
            RECT 117.390 40.815 117.650 50.255 ; 
            RECT 122.150 40.815 122.410 50.255 ; 
            RECT 126.910 40.815 127.170 50.255 ; 
            RECT 131.670 40.815 131.930 50.255 ; 
            RECT 136.430 40.815 136.690 50.255 ; 
            RECT 141.190 40.815 141.450 50.255 ; 
            RECT 145.950 40.815 146.210 50.255 ; 
            RECT 150.710 40.815 150.970 50.255 ; 
            RECT 155.470 40.815 155.730 50.255 ; 
            RECT 160.230 40.815 160.490 50.255 ; 
            RECT 164.990 40.815 165.250 50.255 ; 
            RECT 169.750 40.815 170.010 50.255 ; 
            RECT 174.510 40.815 174.770 50.255 ; 
            RECT 179.270 40.815 179.530 50.255 ; 
            RECT 184.030 40.815 184.290 50.255 ; 
            RECT 188.790 40.815 189.050 50.255 ; 
            RECT 193.550 40.815 193.810 50.255 ; 
            RECT 198.310 40.815 198.570 50.255 ; 
            RECT 203.070 40.815 203.330 50.255 ; 
            RECT 207.830 40.815 208.090 50.255 ; 
            RECT 212.590 40.815 212.850 50.255 ; 
            RECT 217.350 40.815 217.610 50.255 ; 
            RECT 222.110 40.815 222.370 50.255 ; 
            RECT 226.870 40.815 227.130 50.255 ; 
            RECT 231.630 40.815 231.890 50.255 ; 
            RECT 236.390 40.815 236.650 50.255 ; 
            RECT 241.150 40.815 241.410 50.255 ; 
            RECT 245.910 40.815 246.170 50.255 ; 
            RECT 250.670 40.815 250.930 50.255 ; 
            RECT 255.430 40.815 255.690 50.255 ; 
            RECT 260.190 40.815 260.450 50.255 ; 
            RECT 264.950 40.815 265.210 50.255 ; 
            RECT 269.710 40.815 269.970 50.255 ; 
            RECT 274.470 40.815 274.730 50.255 ; 
            RECT 279.230 40.815 279.490 50.255 ; 
            RECT 283.990 40.815 284.250 50.255 ; 
            RECT 288.750 40.815 289.010 50.255 ; 
            RECT 293.510 40.815 293.770 50.255 ; 
            RECT 298.270 40.815 298.530 50.255 ; 
            RECT 303.030 40.815 303.290 50.255 ; 
            RECT 307.790 40.815 308.050 50.255 ; 
            RECT 5.850 50.595 310.110 50.855 ; 
            RECT 124.085 52.560 124.345 61.320 ; 
            RECT 125.465 52.560 125.725 61.320 ; 
            RECT 125.975 52.560 126.235 61.320 ; 
            RECT 127.865 52.560 128.125 61.320 ; 
            RECT 129.245 52.560 129.505 61.320 ; 
            RECT 129.755 52.560 130.015 61.320 ; 
            RECT 131.645 52.560 131.905 61.320 ; 
            RECT 133.025 52.560 133.285 61.320 ; 
            RECT 133.535 52.560 133.795 61.320 ; 
            RECT 135.425 52.560 135.685 61.320 ; 
            RECT 136.805 52.560 137.065 61.320 ; 
            RECT 137.315 52.560 137.575 61.320 ; 
            RECT 139.205 52.560 139.465 61.320 ; 
            RECT 140.585 52.560 140.845 61.320 ; 
            RECT 141.095 52.560 141.355 61.320 ; 
            RECT 142.985 52.560 143.245 61.320 ; 
            RECT 144.365 52.560 144.625 61.320 ; 
            RECT 144.875 52.560 145.135 61.320 ; 
            RECT 146.765 52.560 147.025 61.320 ; 
            RECT 148.145 52.560 148.405 61.320 ; 
            RECT 148.655 52.560 148.915 61.320 ; 
            RECT 150.545 52.560 150.805 61.320 ; 
            RECT 151.925 52.560 152.185 61.320 ; 
            RECT 152.435 52.560 152.695 61.320 ; 
            RECT 154.325 52.560 154.585 61.320 ; 
            RECT 155.705 52.560 155.965 61.320 ; 
            RECT 156.215 52.560 156.475 61.320 ; 
            RECT 159.485 52.560 159.745 61.320 ; 
            RECT 159.995 52.560 160.255 61.320 ; 
            RECT 161.375 52.560 161.635 61.320 ; 
            RECT 163.265 52.560 163.525 61.320 ; 
            RECT 163.775 52.560 164.035 61.320 ; 
            RECT 165.155 52.560 165.415 61.320 ; 
            RECT 167.045 52.560 167.305 61.320 ; 
            RECT 167.555 52.560 167.815 61.320 ; 
            RECT 168.935 52.560 169.195 61.320 ; 
            RECT 170.825 52.560 171.085 61.320 ; 
            RECT 171.335 52.560 171.595 61.320 ; 
            RECT 172.715 52.560 172.975 61.320 ; 
            RECT 174.605 52.560 174.865 61.320 ; 
            RECT 175.115 52.560 175.375 61.320 ; 
            RECT 176.495 52.560 176.755 61.320 ; 
            RECT 178.385 52.560 178.645 61.320 ; 
            RECT 178.895 52.560 179.155 61.320 ; 
            RECT 180.275 52.560 180.535 61.320 ; 
            RECT 182.165 52.560 182.425 61.320 ; 
            RECT 182.675 52.560 182.935 61.320 ; 
            RECT 184.055 52.560 184.315 61.320 ; 
            RECT 185.945 52.560 186.205 61.320 ; 
            RECT 186.455 52.560 186.715 61.320 ; 
            RECT 187.835 52.560 188.095 61.320 ; 
            RECT 189.725 52.560 189.985 61.320 ; 
            RECT 190.235 52.560 190.495 61.320 ; 
            RECT 191.615 52.560 191.875 61.320 ; 
            RECT 124.405 61.725 191.555 61.985 ; 
            RECT 57.110 79.270 57.370 88.710 ; 
            RECT 65.870 79.270 66.130 88.710 ; 
            RECT 74.630 79.270 74.890 88.710 ; 
            RECT 83.390 79.270 83.650 88.710 ; 
            RECT 92.150 79.270 92.410 88.710 ; 
            RECT 100.910 79.270 101.170 88.710 ; 
            RECT 109.670 79.270 109.930 88.710 ; 
            RECT 118.430 79.270 118.690 88.710 ; 
            RECT 127.190 79.270 127.450 88.710 ; 
            RECT 135.950 79.270 136.210 88.710 ; 
            RECT 144.710 79.270 144.970 88.710 ; 
            RECT 153.470 79.270 153.730 88.710 ; 
            RECT 162.230 79.270 162.490 88.710 ; 
            RECT 170.990 79.270 171.250 88.710 ; 
            RECT 179.750 79.270 180.010 88.710 ; 
            RECT 188.510 79.270 188.770 88.710 ; 
            RECT 197.270 79.270 197.530 88.710 ; 
            RECT 206.030 79.270 206.290 88.710 ; 
            RECT 214.790 79.270 215.050 88.710 ; 
            RECT 223.550 79.270 223.810 88.710 ; 
            RECT 232.310 79.270 232.570 88.710 ; 
            RECT 241.070 79.270 241.330 88.710 ; 
            RECT 249.830 79.270 250.090 88.710 ; 
            RECT 258.590 79.270 258.850 88.710 ; 
            RECT 53.050 78.725 262.910 78.985 ; 
            RECT 60.800 69.700 61.060 77.100 ; 
            RECT 62.180 69.700 62.440 77.100 ; 
            RECT 78.320 69.700 78.580 77.100 ; 
            RECT 95.840 69.700 96.100 77.100 ; 
            RECT 97.220 69.700 97.480 77.100 ; 
            RECT 113.360 69.700 113.620 77.100 ; 
            RECT 130.880 69.700 131.140 77.100 ; 
            RECT 132.260 69.700 132.520 77.100 ; 
            RECT 148.400 69.700 148.660 77.100 ; 
            RECT 167.300 69.700 167.560 77.100 ; 
            RECT 183.440 69.700 183.700 77.100 ; 
            RECT 184.820 69.700 185.080 77.100 ; 
            RECT 202.340 69.700 202.600 77.100 ; 
            RECT 218.480 69.700 218.740 77.100 ; 
            RECT 219.860 69.700 220.120 77.100 ; 
            RECT 237.380 69.700 237.640 77.100 ; 
            RECT 253.520 69.700 253.780 77.100 ; 
            RECT 254.900 69.700 255.160 77.100 ; 
            RECT 61.120 69.115 254.840 69.375 ; 
            RECT 275.510 88.990 276.510 89.290 ; 
            RECT 275.510 79.540 276.510 79.840 ; 
            RECT 277.510 88.990 278.510 89.290 ; 
            RECT 277.510 79.540 278.510 79.840 ; 
            RECT 279.510 88.990 280.510 89.290 ; 
            RECT 279.510 79.540 280.510 79.840 ; 
            RECT 275.510 79.540 278.510 79.840 ; 
            RECT 277.510 88.990 280.510 89.290 ; 
        LAYER Metal2 ;
            RECT 84.410 4.060 231.550 4.760 ; 
            RECT 84.410 5.405 231.550 6.105 ; 
            RECT 141.290 16.355 174.670 17.055 ; 
            RECT 141.290 18.625 174.670 19.325 ; 
            RECT 141.290 20.895 174.670 21.595 ; 
            RECT 67.680 19.285 86.980 19.985 ; 
            RECT 67.680 21.855 86.980 22.555 ; 
            RECT 71.785 27.750 82.875 28.450 ; 
            RECT 71.785 29.450 82.875 30.150 ; 
            RECT 71.785 31.150 82.875 31.850 ; 
            RECT 77.130 23.670 77.530 24.070 ; 
            RECT 99.310 14.620 99.710 15.020 ; 
            RECT 85.960 23.670 86.360 24.070 ; 
            RECT 131.310 24.070 131.710 24.470 ; 
            RECT 79.965 32.535 80.365 32.935 ; 
            RECT 5.530 45.180 310.430 45.880 ; 
            RECT 5.530 48.390 310.430 49.090 ; 
            RECT 122.195 54.775 193.765 55.475 ; 
            RECT 122.195 56.590 193.765 57.290 ; 
            RECT 122.195 58.400 193.765 59.100 ; 
            RECT 52.730 83.640 263.230 84.340 ; 
            RECT 52.730 80.470 263.230 81.170 ; 
            RECT 58.910 74.560 257.050 75.260 ; 
            RECT 58.910 73.050 257.050 73.750 ; 
            RECT 58.910 71.540 257.050 72.240 ; 
            RECT 157.780 78.655 158.180 79.055 ; 
            RECT 275.810 88.940 276.210 89.340 ; 
            RECT 253.640 69.045 254.040 69.445 ; 
            RECT 279.810 79.490 280.210 79.890 ; 
            RECT 149.710 69.045 150.110 69.445 ; 
            RECT 77.130 50.525 77.530 50.925 ; 
            RECT 131.310 61.655 131.710 62.055 ; 
        LAYER Metal3 ;
            RECT 75.680 19.485 75.980 29.950 ; 
            RECT 78.680 19.485 78.980 29.950 ; 
            RECT 77.180 23.720 77.480 31.650 ; 
            RECT 99.360 14.670 99.660 24.020 ; 
            RECT 85.960 23.670 86.360 24.070 ; 
            RECT 131.360 24.120 131.660 32.885 ; 
            RECT 79.965 32.535 80.365 32.935 ; 
            RECT 155.830 45.380 156.130 57.090 ; 
            RECT 159.830 45.380 160.130 57.090 ; 
            RECT 154.830 73.250 155.130 84.140 ; 
            RECT 160.830 73.250 161.130 84.140 ; 
            RECT 157.830 71.740 158.130 79.005 ; 
            RECT 275.860 69.095 276.160 89.290 ; 
            RECT 253.640 69.045 254.040 69.445 ; 
            RECT 279.860 71.740 280.160 79.840 ; 
            RECT 255.850 71.690 256.250 72.090 ; 
            RECT 143.830 18.825 144.130 48.890 ; 
            RECT 171.830 18.825 172.130 48.890 ; 
            RECT 149.760 58.600 150.060 70.530 ; 
            RECT 147.830 4.260 148.130 16.855 ; 
            RECT 167.830 4.260 168.130 16.855 ; 
            RECT 77.180 23.720 77.480 50.875 ; 
            RECT 131.360 5.605 131.660 62.005 ; 
        LAYER Metal4 ;
            RECT 86.010 23.720 99.660 24.020 ; 
            RECT 80.015 32.585 131.660 32.885 ; 
            RECT 253.690 69.095 276.160 69.395 ; 
            RECT 255.900 71.740 280.160 72.040 ; 
    END 
END ota 
END LIBRARY 

