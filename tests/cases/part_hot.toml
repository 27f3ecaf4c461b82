# Made-up part: bias code 5 meets 310 mV at band 15, but band 0 then reads
# 612 mV at VTUNE 0.2 V (585 mV at 1.0 V)

# MHz, one row a band from band 0, one column a VTUNE point in V
[frequency]
vtune = [0.2, 0.6, 1.0]
mhz = [
    [1001.4, 991.8, 968.1],
    [ 989.0, 979.5, 955.9],
    [ 976.9, 967.3, 943.8],
    [ 964.6, 955.2, 931.5],
    [ 952.5, 943.0, 919.6],
    [ 940.3, 930.9, 907.4],
    [ 928.2, 918.7, 895.3],
    [ 916.0, 906.6, 883.2],
    [ 903.9, 894.4, 871.0],
    [ 891.3, 881.9, 858.2],
    [ 879.0, 869.5, 846.0],
    [ 870.5, 860.0, 836.5],
    [ 854.8, 845.3, 822.0],
    [ 842.6, 833.2, 809.9],
    [ 830.5, 821.1, 797.8],
    [ 818.4, 809.0, 785.8],
]

# V at AMP, one row a bias code from 0, one column a VTUNE point in V
[amp]
vtune = [0.2, 1.0]

[amp.bands]
0 = [
    [0.452, 0.432],
    [0.487, 0.465],
    [0.521, 0.498],
    [0.556, 0.531],
    [0.590, 0.564],
    [0.612, 0.585],
    [0.640, 0.611],
    [0.668, 0.638],
]
15 = [
    [0.235, 0.221],
    [0.254, 0.239],
    [0.274, 0.258],
    [0.293, 0.276],
    [0.313, 0.295],
    [0.333, 0.314],
    [0.352, 0.332],
    [0.371, 0.351],
]
