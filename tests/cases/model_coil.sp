* Made-up coil for the model's resonance test: 10 nH, Q of 10 at 1 GHz
.subckt tank_inductor p n
l1 p mid 10n
r1 mid n 6.283185
.ends tank_inductor
