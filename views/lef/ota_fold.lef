VERSION 5.8 ; 
MACRO ota_fold
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 315.960 BY 26.120 ;
    PIN G 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.850 12.490 310.110 12.750 ; 
        END 
    END G 
    PIN GC 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 124.405 23.620 191.555 23.880 ; 
        END 
    END GC 
    PIN D4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.910 2.710 8.170 12.150 ; 
                RECT 17.430 2.710 17.690 12.150 ; 
                RECT 26.950 2.710 27.210 12.150 ; 
                RECT 36.470 2.710 36.730 12.150 ; 
                RECT 45.990 2.710 46.250 12.150 ; 
                RECT 55.510 2.710 55.770 12.150 ; 
                RECT 65.030 2.710 65.290 12.150 ; 
                RECT 74.550 2.710 74.810 12.150 ; 
                RECT 84.070 2.710 84.330 12.150 ; 
                RECT 93.590 2.710 93.850 12.150 ; 
                RECT 103.110 2.710 103.370 12.150 ; 
                RECT 112.630 2.710 112.890 12.150 ; 
                RECT 122.150 2.710 122.410 12.150 ; 
                RECT 131.670 2.710 131.930 12.150 ; 
                RECT 141.190 2.710 141.450 12.150 ; 
                RECT 150.710 2.710 150.970 12.150 ; 
                RECT 164.990 2.710 165.250 12.150 ; 
                RECT 174.510 2.710 174.770 12.150 ; 
                RECT 184.030 2.710 184.290 12.150 ; 
                RECT 193.550 2.710 193.810 12.150 ; 
                RECT 203.070 2.710 203.330 12.150 ; 
                RECT 212.590 2.710 212.850 12.150 ; 
                RECT 222.110 2.710 222.370 12.150 ; 
                RECT 231.630 2.710 231.890 12.150 ; 
                RECT 241.150 2.710 241.410 12.150 ; 
                RECT 250.670 2.710 250.930 12.150 ; 
                RECT 260.190 2.710 260.450 12.150 ; 
                RECT 269.710 2.710 269.970 12.150 ; 
                RECT 279.230 2.710 279.490 12.150 ; 
                RECT 288.750 2.710 289.010 12.150 ; 
                RECT 298.270 2.710 298.530 12.150 ; 
                RECT 307.790 2.710 308.050 12.150 ; 
                RECT 124.085 14.455 124.345 23.215 ; 
                RECT 127.865 14.455 128.125 23.215 ; 
                RECT 131.645 14.455 131.905 23.215 ; 
                RECT 135.425 14.455 135.685 23.215 ; 
                RECT 139.205 14.455 139.465 23.215 ; 
                RECT 142.985 14.455 143.245 23.215 ; 
                RECT 146.765 14.455 147.025 23.215 ; 
                RECT 150.545 14.455 150.805 23.215 ; 
                RECT 154.325 14.455 154.585 23.215 ; 
                RECT 161.375 14.455 161.635 23.215 ; 
                RECT 165.155 14.455 165.415 23.215 ; 
                RECT 168.935 14.455 169.195 23.215 ; 
                RECT 172.715 14.455 172.975 23.215 ; 
                RECT 176.495 14.455 176.755 23.215 ; 
                RECT 180.275 14.455 180.535 23.215 ; 
                RECT 184.055 14.455 184.315 23.215 ; 
                RECT 187.835 14.455 188.095 23.215 ; 
                RECT 191.615 14.455 191.875 23.215 ; 
            LAYER Metal2 ;
                RECT 5.530 7.075 310.430 7.775 ; 
                RECT 122.195 16.670 193.765 17.370 ; 
            LAYER Metal3 ;
                RECT 155.830 7.275 156.130 18.985 ; 
        END 
    END D4 
    PIN D5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.670 2.710 12.930 12.150 ; 
                RECT 22.190 2.710 22.450 12.150 ; 
                RECT 31.710 2.710 31.970 12.150 ; 
                RECT 41.230 2.710 41.490 12.150 ; 
                RECT 50.750 2.710 51.010 12.150 ; 
                RECT 60.270 2.710 60.530 12.150 ; 
                RECT 69.790 2.710 70.050 12.150 ; 
                RECT 79.310 2.710 79.570 12.150 ; 
                RECT 88.830 2.710 89.090 12.150 ; 
                RECT 98.350 2.710 98.610 12.150 ; 
                RECT 107.870 2.710 108.130 12.150 ; 
                RECT 117.390 2.710 117.650 12.150 ; 
                RECT 126.910 2.710 127.170 12.150 ; 
                RECT 136.430 2.710 136.690 12.150 ; 
                RECT 145.950 2.710 146.210 12.150 ; 
                RECT 155.470 2.710 155.730 12.150 ; 
                RECT 160.230 2.710 160.490 12.150 ; 
                RECT 169.750 2.710 170.010 12.150 ; 
                RECT 179.270 2.710 179.530 12.150 ; 
                RECT 188.790 2.710 189.050 12.150 ; 
                RECT 198.310 2.710 198.570 12.150 ; 
                RECT 207.830 2.710 208.090 12.150 ; 
                RECT 217.350 2.710 217.610 12.150 ; 
                RECT 226.870 2.710 227.130 12.150 ; 
                RECT 236.390 2.710 236.650 12.150 ; 
                RECT 245.910 2.710 246.170 12.150 ; 
                RECT 255.430 2.710 255.690 12.150 ; 
                RECT 264.950 2.710 265.210 12.150 ; 
                RECT 274.470 2.710 274.730 12.150 ; 
                RECT 283.990 2.710 284.250 12.150 ; 
                RECT 293.510 2.710 293.770 12.150 ; 
                RECT 303.030 2.710 303.290 12.150 ; 
                RECT 125.975 14.455 126.235 23.215 ; 
                RECT 129.755 14.455 130.015 23.215 ; 
                RECT 133.535 14.455 133.795 23.215 ; 
                RECT 137.315 14.455 137.575 23.215 ; 
                RECT 141.095 14.455 141.355 23.215 ; 
                RECT 144.875 14.455 145.135 23.215 ; 
                RECT 148.655 14.455 148.915 23.215 ; 
                RECT 152.435 14.455 152.695 23.215 ; 
                RECT 156.215 14.455 156.475 23.215 ; 
                RECT 159.485 14.455 159.745 23.215 ; 
                RECT 163.265 14.455 163.525 23.215 ; 
                RECT 167.045 14.455 167.305 23.215 ; 
                RECT 170.825 14.455 171.085 23.215 ; 
                RECT 174.605 14.455 174.865 23.215 ; 
                RECT 178.385 14.455 178.645 23.215 ; 
                RECT 182.165 14.455 182.425 23.215 ; 
                RECT 185.945 14.455 186.205 23.215 ; 
                RECT 189.725 14.455 189.985 23.215 ; 
            LAYER Metal2 ;
                RECT 5.530 10.285 310.430 10.985 ; 
                RECT 122.195 18.485 193.765 19.185 ; 
            LAYER Metal3 ;
                RECT 159.830 7.275 160.130 18.985 ; 
        END 
    END D5 
    PIN D6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 125.465 14.455 125.725 23.215 ; 
                RECT 129.245 14.455 129.505 23.215 ; 
                RECT 133.025 14.455 133.285 23.215 ; 
                RECT 136.805 14.455 137.065 23.215 ; 
                RECT 140.585 14.455 140.845 23.215 ; 
                RECT 144.365 14.455 144.625 23.215 ; 
                RECT 148.145 14.455 148.405 23.215 ; 
                RECT 151.925 14.455 152.185 23.215 ; 
                RECT 155.705 14.455 155.965 23.215 ; 
                RECT 159.995 14.455 160.255 23.215 ; 
                RECT 163.775 14.455 164.035 23.215 ; 
                RECT 167.555 14.455 167.815 23.215 ; 
                RECT 171.335 14.455 171.595 23.215 ; 
                RECT 175.115 14.455 175.375 23.215 ; 
                RECT 178.895 14.455 179.155 23.215 ; 
                RECT 182.675 14.455 182.935 23.215 ; 
                RECT 186.455 14.455 186.715 23.215 ; 
                RECT 190.235 14.455 190.495 23.215 ; 
            LAYER Metal2 ;
                RECT 122.195 20.295 193.765 20.995 ; 
        END 
    END D6 
    PIN D7 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 127.355 14.455 127.615 23.215 ; 
                RECT 131.135 14.455 131.395 23.215 ; 
                RECT 134.915 14.455 135.175 23.215 ; 
                RECT 138.695 14.455 138.955 23.215 ; 
                RECT 142.475 14.455 142.735 23.215 ; 
                RECT 146.255 14.455 146.515 23.215 ; 
                RECT 150.035 14.455 150.295 23.215 ; 
                RECT 153.815 14.455 154.075 23.215 ; 
                RECT 157.595 14.455 157.855 23.215 ; 
                RECT 158.105 14.455 158.365 23.215 ; 
                RECT 161.885 14.455 162.145 23.215 ; 
                RECT 165.665 14.455 165.925 23.215 ; 
                RECT 169.445 14.455 169.705 23.215 ; 
                RECT 173.225 14.455 173.485 23.215 ; 
                RECT 177.005 14.455 177.265 23.215 ; 
                RECT 180.785 14.455 181.045 23.215 ; 
                RECT 184.565 14.455 184.825 23.215 ; 
                RECT 188.345 14.455 188.605 23.215 ; 
            LAYER Metal2 ;
                RECT 122.195 22.110 193.765 22.810 ; 
        END 
    END D7 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.530 2.710 5.790 12.150 ; 
                RECT 10.290 2.710 10.550 12.150 ; 
                RECT 15.050 2.710 15.310 12.150 ; 
                RECT 19.810 2.710 20.070 12.150 ; 
                RECT 24.570 2.710 24.830 12.150 ; 
                RECT 29.330 2.710 29.590 12.150 ; 
                RECT 34.090 2.710 34.350 12.150 ; 
                RECT 38.850 2.710 39.110 12.150 ; 
                RECT 43.610 2.710 43.870 12.150 ; 
                RECT 48.370 2.710 48.630 12.150 ; 
                RECT 53.130 2.710 53.390 12.150 ; 
                RECT 57.890 2.710 58.150 12.150 ; 
                RECT 62.650 2.710 62.910 12.150 ; 
                RECT 67.410 2.710 67.670 12.150 ; 
                RECT 72.170 2.710 72.430 12.150 ; 
                RECT 76.930 2.710 77.190 12.150 ; 
                RECT 81.690 2.710 81.950 12.150 ; 
                RECT 86.450 2.710 86.710 12.150 ; 
                RECT 91.210 2.710 91.470 12.150 ; 
                RECT 95.970 2.710 96.230 12.150 ; 
                RECT 100.730 2.710 100.990 12.150 ; 
                RECT 105.490 2.710 105.750 12.150 ; 
                RECT 110.250 2.710 110.510 12.150 ; 
                RECT 115.010 2.710 115.270 12.150 ; 
                RECT 119.770 2.710 120.030 12.150 ; 
                RECT 124.530 2.710 124.790 12.150 ; 
                RECT 129.290 2.710 129.550 12.150 ; 
                RECT 134.050 2.710 134.310 12.150 ; 
                RECT 138.810 2.710 139.070 12.150 ; 
                RECT 143.570 2.710 143.830 12.150 ; 
                RECT 148.330 2.710 148.590 12.150 ; 
                RECT 153.090 2.710 153.350 12.150 ; 
                RECT 157.850 2.710 158.110 12.150 ; 
                RECT 162.610 2.710 162.870 12.150 ; 
                RECT 167.370 2.710 167.630 12.150 ; 
                RECT 172.130 2.710 172.390 12.150 ; 
                RECT 176.890 2.710 177.150 12.150 ; 
                RECT 181.650 2.710 181.910 12.150 ; 
                RECT 186.410 2.710 186.670 12.150 ; 
                RECT 191.170 2.710 191.430 12.150 ; 
                RECT 195.930 2.710 196.190 12.150 ; 
                RECT 200.690 2.710 200.950 12.150 ; 
                RECT 205.450 2.710 205.710 12.150 ; 
                RECT 210.210 2.710 210.470 12.150 ; 
                RECT 214.970 2.710 215.230 12.150 ; 
                RECT 219.730 2.710 219.990 12.150 ; 
                RECT 224.490 2.710 224.750 12.150 ; 
                RECT 229.250 2.710 229.510 12.150 ; 
                RECT 234.010 2.710 234.270 12.150 ; 
                RECT 238.770 2.710 239.030 12.150 ; 
                RECT 243.530 2.710 243.790 12.150 ; 
                RECT 248.290 2.710 248.550 12.150 ; 
                RECT 253.050 2.710 253.310 12.150 ; 
                RECT 257.810 2.710 258.070 12.150 ; 
                RECT 262.570 2.710 262.830 12.150 ; 
                RECT 267.330 2.710 267.590 12.150 ; 
                RECT 272.090 2.710 272.350 12.150 ; 
                RECT 276.850 2.710 277.110 12.150 ; 
                RECT 281.610 2.710 281.870 12.150 ; 
                RECT 286.370 2.710 286.630 12.150 ; 
                RECT 291.130 2.710 291.390 12.150 ; 
                RECT 295.890 2.710 296.150 12.150 ; 
                RECT 300.650 2.710 300.910 12.150 ; 
                RECT 305.410 2.710 305.670 12.150 ; 
                RECT 310.170 2.710 310.430 12.150 ; 
                RECT 2.640 2.710 2.900 12.150 ; 
                RECT 5.020 2.710 5.280 12.150 ; 
                RECT 2.640 12.490 5.280 12.750 ; 
                RECT 2.640 12.100 2.900 12.750 ; 
                RECT 5.020 12.100 5.280 12.750 ; 
                RECT 310.680 2.710 310.940 12.150 ; 
                RECT 313.060 2.710 313.320 12.150 ; 
                RECT 310.680 12.490 313.320 12.750 ; 
                RECT 310.680 12.100 310.940 12.750 ; 
                RECT 313.060 12.100 313.320 12.750 ; 
                RECT 122.195 14.455 122.455 23.215 ; 
                RECT 123.575 14.455 123.835 23.215 ; 
                RECT 122.195 13.790 123.835 14.050 ; 
                RECT 122.195 13.790 122.455 14.505 ; 
                RECT 123.575 13.790 123.835 14.505 ; 
                RECT 192.125 14.455 192.385 23.215 ; 
                RECT 193.505 14.455 193.765 23.215 ; 
                RECT 192.125 13.790 193.765 14.050 ; 
                RECT 192.125 13.790 192.385 14.505 ; 
                RECT 193.505 13.790 193.765 14.505 ; 
                RECT 0.620 0.620 315.340 1.220 ; 
                RECT 0.620 24.900 315.340 25.500 ; 
                RECT 0.620 1.220 1.220 24.900 ; 
                RECT 314.740 1.220 315.340 24.900 ; 
                RECT 0.620 12.490 5.280 12.750 ; 
                RECT 310.680 12.490 315.340 12.750 ; 
            LAYER Metal2 ;
                RECT 5.530 3.870 310.430 4.570 ; 
                RECT 122.195 14.855 193.765 15.555 ; 
                RECT 0.620 3.870 315.340 4.570 ; 
                RECT 0.620 14.855 315.340 15.555 ; 
        END 
    END VDD 
END ota_fold 
END LIBRARY 

