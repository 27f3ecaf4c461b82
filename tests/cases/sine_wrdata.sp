* sine_wrdata.sp  Ideal 900 MHz sine pair written by wrdata
vip ip 0 sin(0.6 0.15 900meg)
vin in 0 sin(0.6 -0.15 900meg)
ven en 0 pwl(0 0 20n 0 20.1n 1.2)
rip ip 0 1k
rin in 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 300n
linearize
let supply = -vip#branch - vin#branch
wrdata waves.txt ip in en supply
.endc

.end
