Known common-mode loops for the cm_loop measurement: two ideal two-pole loops
* =============================================================================
* cm_loop_known.sp  Ideal I and Q loops with the cm_loop bench's node names
* =============================================================================

.param gain_i=100 gain_q=50 pole_i=10meg pole_q=10meg sign=1

* tank nodes and reference, read by the operating-point print
vip ip 0 dc 0.8
vin in 0 dc 0.8
vqp qp 0 dc 0.8
vqn qn 0 dc 0.8
.subckt reference top
r1 top vref 1k
r2 vref 0 1k
.ends reference
vtop top 0 dc 1.6
xbias top reference

* loop breaks, as in the bench
vli obi vbpi dc 0 ac 0
iii 0 vbpi dc 0 ac 0
vlq obq vbpq dc 0 ac 0
iiq 0 vbpq dc 0 ac 0

* I loop: 100 kohm input, 10 kHz and pole_i poles, 10 kohm output
rini vbpi 0 100k
egi ai 0 vbpi 0 {-sign*gain_i}
rpi ai bi 1k
cpi bi 0 {1/(6.2831853*1e3*10e3)}
ebi di 0 bi 0 1
rsi di fi 1k
csi fi 0 {1/(6.2831853*1e3*pole_i)}
eoi hi 0 fi 0 1
roi hi obi 10k

* Q loop, the same with its own gain and second pole
rinq vbpq 0 100k
egq aq 0 vbpq 0 {-sign*gain_q}
rpq aq bq 1k
cpq bq 0 {1/(6.2831853*1e3*10e3)}
ebq dq 0 bq 0 1
rsq dq fq 1k
csq fq 0 {1/(6.2831853*1e3*pole_q)}
eoq hq 0 fq 0 1
roq hq obq 10k

