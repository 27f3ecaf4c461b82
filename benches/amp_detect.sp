amp_detect testbench: start-up from EN, 10% steps and accuracy levels into the tester load
* =============================================================================
* amp_detect.sp  AMP settling, accuracy, ripple, current and input load
* =============================================================================

.param cm = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}
.param w0 = 5.654867e9

* supply and enable
vsup vdd 0 {vdd}
ven  enpin 0 dc {vdd} pwl(0 0 20n 0 20.2n {vdd})
ren  enpin en 1k

* Differential peak amplitude in volts, 200 ns a level. The tanks already
* oscillate at EN, then come 10% steps up and down at 300 mV, the accuracy
* levels, and 10% steps down and up at 660 mV.
vlev level 0 pwl(0 0.3 500n 0.3 502n 0.33 700n 0.33 702n 0.297 900n 0.297 902n 0.2
+ 1100n 0.2 1102n 0.45 1300n 0.45 1302n 0.6 1500n 0.6 1502n 0.66 1700n 0.66
+ 1702n 0.594 1900n 0.594 1902n 0.6534 2100n 0.6534)

* both tanks, each node through its own impedance
bip  ipdrv 0 v = {cm} + v(level)/2*sin({w0}*time)
bin  indrv 0 v = {cm} - v(level)/2*sin({w0}*time)
bqp  qpdrv 0 v = {cm} - v(level)/2*cos({w0}*time)
bqn  qndrv 0 v = {cm} + v(level)/2*cos({w0}*time)
vaci ipdrv ipac dc 0 ac 1
vacq qpdrv qpac dc 0 ac 0
rip  ipac  ip 400
rin  indrv in 400
rqp  qpac  qp 400
rqn  qndrv qn 400

xdut ip in qp qn amp en vdd 0 amp_detect

* tester
rtest amp 0 1meg
ctest amp 0 10p

.control
set num_threads=1
save v(amp) i(vsup) v(ip) v(qp) i(vaci) i(vacq) v(xdut.nb) v(xdut.vbias)

* Input load of each tank with EN high. Both admittances go to load.txt,
* and gumtank.blocks gives the capacitance and resistance.
op
ac lin 1 900e6 900e6
let load_i = i(vaci)/v(ip)
set iplot = $curplot
alter vaci acmag = 0
alter vacq acmag = 1
ac lin 1 900e6 900e6
let load_q = i(vacq)/v(qp)
let conductance_i = real({$iplot}.load_i)
let susceptance_i = imag({$iplot}.load_i)
let conductance_q = real(load_q)
let susceptance_q = imag(load_q)
set wr_singlescale
set wr_vecnames
wrdata load.txt conductance_i susceptance_i conductance_q susceptance_q

tran 20p 2100n 0 50p

* AMP, the supply current and the detector's reference and gate bias go to
* waves.txt, and gumtank.blocks reads the levels, ripple and settling.
let supply = -i(vsup)
let nb = v(xdut.nb)
let vbias = v(xdut.vbias)
set wr_singlescale
set wr_vecnames
wrdata waves.txt amp supply nb vbias
.endc

.end
