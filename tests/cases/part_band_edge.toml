# Made-up part: 868 MHz is exactly the VTUNE 1.0 V end of the band that the
# search finds (band 9), so band 10 must be kept; AMP reads exactly 310 mV at
# bias code 2

# MHz, one row a band from band 0, one column a VTUNE point in V
[frequency]
vtune = [0.2, 0.6, 1.0]
mhz = [
    [1009.5, 989.3, 977.4],
    [ 997.2, 977.0, 965.1],
    [ 985.1, 965.0, 953.0],
    [ 972.8, 952.7, 940.8],
    [ 960.6, 940.5, 928.6],
    [ 948.3, 928.2, 916.3],
    [ 936.2, 916.1, 904.2],
    [ 924.1, 904.0, 892.1],
    [ 912.0, 891.9, 880.0],
    [ 900.0, 880.0, 868.0],
    [ 887.8, 867.8, 855.8],
    [ 875.7, 855.6, 843.7],
    [ 863.5, 843.4, 831.5],
    [ 851.4, 831.3, 819.4],
    [ 839.3, 819.2, 807.3],
    [ 827.2, 807.1, 795.2],
]

# V at AMP, one row a bias code from 0, one column a VTUNE point in V
[amp]
vtune = [0.2, 1.0]

[amp.bands]
0 = [
    [0.398, 0.377],
    [0.433, 0.410],
    [0.469, 0.444],
    [0.504, 0.477],
    [0.540, 0.511],
    [0.575, 0.544],
    [0.611, 0.578],
    [0.646, 0.611],
]
15 = [
    [0.288, 0.262],
    [0.313, 0.286],
    [0.339, 0.310],
    [0.364, 0.334],
    [0.390, 0.358],
    [0.415, 0.382],
    [0.441, 0.406],
    [0.466, 0.430],
]
