# Made-up part, garbled: the frequency table is cut off before its end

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
