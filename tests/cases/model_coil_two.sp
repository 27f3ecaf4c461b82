* Made-up coil with two inductors, which the model must refuse
.subckt tank_inductor p n
l1 p mid 5n
l2 mid mid2 5n
r1 mid2 n 6.283185
.ends tank_inductor
