amp_detect testbench: stepped I and Q tank amplitude, tester load on AMP
* =============================================================================
* amp_detect.sp  AMP accuracy, settling, ripple and current
* =============================================================================

.param cm = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}
.param w0 = 5.654867e9

* supply and enable
vsup vdd 0 {vdd}
ven  enpin 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd})
ren  enpin en 1k

* Differential peak amplitude schedule in volts. Steps of 10% and one
* large step follow the four accuracy levels.
vlev level 0 pwl(0 0.3 1500n 0.3 1502n 0.2 2300n 0.2 2302n 0.45 3100n 0.45 3102n 0.6
+ 3900n 0.6 3902n 0.66 4500n 0.66 4502n 0.594 5100n 0.594 5102n 0.3)

* both tanks, each node through its own impedance
bip  ipdrv 0 v = {cm} + v(level)/2*sin({w0}*time)
bin  indrv 0 v = {cm} - v(level)/2*sin({w0}*time)
bqp  qpdrv 0 v = {cm} - v(level)/2*cos({w0}*time)
bqn  qndrv 0 v = {cm} + v(level)/2*cos({w0}*time)
vac  ipdrv ipac dc 0 ac 1
rip  ipac  ip 400
rin  indrv in 400
rqp  qpdrv qp 400
rqn  qndrv qn 400

xdut ip in qp qn amp en vdd 0 amp_detect

* tester
rtest amp 0 1meg
ctest amp 0 10p

.control
set num_threads=1
save v(amp) i(vsup) v(ip) i(vac) v(level)

* input load at ip with EN high
op
ac lin 1 900e6 900e6
let cin_ff = imag(i(vac)/v(ip))/(2*pi*900e6)*1e15
print cin_ff

tran 20p 5900n 0 50p

* supply
meas tran idle_avg avg i(vsup) from=5n to=45n
meas tran run_avg avg i(vsup) from=1400n to=1500n
let idle_na = -idle_avg*1e9
let supply_ua = -run_avg*1e6
print idle_na supply_ua

* accuracy at each level, last 100 ns of the level
meas tran amp300 avg v(amp) from=1400n to=1500n
meas tran amp200 avg v(amp) from=2200n to=2300n
meas tran amp450 avg v(amp) from=3000n to=3100n
meas tran amp600 avg v(amp) from=3800n to=3900n
meas tran amp660 avg v(amp) from=4400n to=4500n
meas tran amp594 avg v(amp) from=5000n to=5100n
meas tran amp300b avg v(amp) from=5800n to=5900n
let amp200_mv = amp200*1e3
let amp300_mv = amp300*1e3
let amp450_mv = amp450*1e3
let amp600_mv = amp600*1e3
let err200_pct = (amp200/0.2 - 1)*100
let err300_pct = (amp300/0.3 - 1)*100
let err450_pct = (amp450/0.45 - 1)*100
let err600_pct = (amp600/0.6 - 1)*100
let err660_pct = (amp660/0.66 - 1)*100
print amp200_mv amp300_mv amp450_mv amp600_mv
print err200_pct err300_pct err450_pct err600_pct err660_pct

* ripple at 600 mV, over nine periods so that any drift does not count
meas tran top600 max v(amp) from=3890n to=3900n
meas tran bot600 min v(amp) from=3890n to=3900n
let ripple_pct = (top600 - bot600)/amp600*100
print ripple_pct

* Settling is the last time AMP lies outside 2% of the level's final value,
* taken from the vectors so that a waveform that never leaves the band still
* gives a figure.
let t = time
let a = v(amp)
let outside = abs(a - amp300)  gt 0.02*amp300
let late = t*outside*(t gt 50n)*(t lt 1500n)
let settle_enable_ns = (vecmax(late) - 50n)*1e9
let outside = abs(a - amp660)  gt 0.02*amp660
let late = t*outside*(t gt 3900n)*(t lt 4500n)
let settle_up_ns = (vecmax(late) - 3900n)*1e9
let outside = abs(a - amp594)  gt 0.02*amp594
let late = t*outside*(t gt 4500n)*(t lt 5100n)
let settle_down_ns = (vecmax(late) - 4500n)*1e9
let outside = abs(a - amp300b) gt 0.02*amp300b
let late = t*outside*(t gt 5100n)*(t lt 5900n)
let settle_large_ns = (vecmax(late) - 5100n)*1e9
print settle_enable_ns settle_up_ns settle_down_ns settle_large_ns
.endc

.end
