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

* input load of each tank with EN high
op
ac lin 1 900e6 900e6
let cin_ff = imag(i(vaci)/v(ip))/(2*pi*900e6)*1e15
let rin_kohm = 1/real(i(vaci)/v(ip))/1e3
print cin_ff rin_kohm
alter vaci acmag = 0
alter vacq acmag = 1
ac lin 1 900e6 900e6
let cin_q_ff = imag(i(vacq)/v(qp))/(2*pi*900e6)*1e15
let rin_q_kohm = 1/real(i(vacq)/v(qp))/1e3
print cin_q_ff rin_q_kohm

tran 20p 2100n 0 50p

* supply, EN low and settled at 300 mV
meas tran idle_avg avg i(vsup) from=5n to=15n
meas tran run_avg avg i(vsup) from=460n to=500n
let idle_na = -idle_avg*1e9
let supply_ua = -run_avg*1e6
print idle_na supply_ua

* reads over the last 40 ns of each level
meas tran amp300 avg v(amp) from=460n to=500n
meas tran amp330 avg v(amp) from=660n to=700n
meas tran amp297 avg v(amp) from=860n to=900n
meas tran amp200 avg v(amp) from=1060n to=1100n
meas tran amp450 avg v(amp) from=1260n to=1300n
meas tran amp600 avg v(amp) from=1460n to=1500n
meas tran amp660 avg v(amp) from=1660n to=1700n
meas tran amp594 avg v(amp) from=1860n to=1900n
meas tran amp653 avg v(amp) from=2060n to=2100n

* accuracy against the differential peak
let err200_pct = (amp200/0.2 - 1)*100
let err300_pct = (amp300/0.3 - 1)*100
let err450_pct = (amp450/0.45 - 1)*100
let err600_pct = (amp600/0.6 - 1)*100
let err660_pct = (amp660/0.66 - 1)*100
let err330_pct = (amp330/0.33 - 1)*100
let err297_pct = (amp297/0.297 - 1)*100
let err594_pct = (amp594/0.594 - 1)*100
let err653_pct = (amp653/0.6534 - 1)*100
print err200_pct err300_pct err450_pct err600_pct err660_pct
print err330_pct err297_pct err594_pct err653_pct

* Ripple is peak to peak over two carrier periods at the end of a level.
meas tran top200 max v(amp) from=1097.8n to=1100n
meas tran bot200 min v(amp) from=1097.8n to=1100n
meas tran top660 max v(amp) from=1697.8n to=1700n
meas tran bot660 min v(amp) from=1697.8n to=1700n
let ripple200_mv = (top200 - bot200)*1e3
let ripple660_mv = (top660 - bot660)*1e3
print ripple200_mv ripple660_mv

* Settling is the last time AMP lies outside 1% of the level's read, taken
* from the vectors and floored at the step, so that a waveform that never
* leaves the band reads zero.
let t = time
let a = v(amp)
let outside = abs(a - amp300) gt 0.01*amp300
let late = 20n + (t - 20n)*outside*(t gt 20n)*(t lt 500n)
let settle_enable_ns = (vecmax(late) - 20n)*1e9
let outside = abs(a - amp330) gt 0.01*amp330
let late = 500n + (t - 500n)*outside*(t gt 500n)*(t lt 700n)
let settle_up_ns = (vecmax(late) - 500n)*1e9
let outside = abs(a - amp297) gt 0.01*amp297
let late = 700n + (t - 700n)*outside*(t gt 700n)*(t lt 900n)
let settle_down_ns = (vecmax(late) - 700n)*1e9
let outside = abs(a - amp594) gt 0.01*amp594
let late = 1700n + (t - 1700n)*outside*(t gt 1700n)*(t lt 1900n)
let settle_down_high_ns = (vecmax(late) - 1700n)*1e9
let outside = abs(a - amp653) gt 0.01*amp653
let late = 1900n + (t - 1900n)*outside*(t gt 1900n)*(t lt 2100n)
let settle_up_high_ns = (vecmax(late) - 1900n)*1e9
print settle_enable_ns settle_up_ns settle_down_ns settle_down_high_ns settle_up_high_ns

* the large level changes between the accuracy reads, for information
let outside = abs(a - amp200) gt 0.01*amp200
let late = 900n + (t - 900n)*outside*(t gt 900n)*(t lt 1100n)
let settle_to200_ns = (vecmax(late) - 900n)*1e9
let outside = abs(a - amp450) gt 0.01*amp450
let late = 1100n + (t - 1100n)*outside*(t gt 1100n)*(t lt 1300n)
let settle_to450_ns = (vecmax(late) - 1100n)*1e9
let outside = abs(a - amp600) gt 0.01*amp600
let late = 1300n + (t - 1300n)*outside*(t gt 1300n)*(t lt 1500n)
let settle_to600_ns = (vecmax(late) - 1300n)*1e9
let outside = abs(a - amp660) gt 0.01*amp660
let late = 1500n + (t - 1500n)*outside*(t gt 1500n)*(t lt 1700n)
let settle_to660_ns = (vecmax(late) - 1500n)*1e9
print settle_to200_ns settle_to450_ns settle_to600_ns settle_to660_ns

* the detector's own start-up: its reference and the gate bias within 1%
meas tran nb_final avg v(xdut.nb) from=460n to=500n
meas tran vb_final avg v(xdut.vbias) from=460n to=500n
let outside = abs(v(xdut.nb) - nb_final) gt 0.01*nb_final
let late = 20n + (t - 20n)*outside*(t gt 20n)*(t lt 500n)
let ref_settle_ns = (vecmax(late) - 20n)*1e9
let outside = abs(v(xdut.vbias) - vb_final) gt 0.01*vb_final
let late = 20n + (t - 20n)*outside*(t gt 20n)*(t lt 500n)
let bias_settle_ns = (vecmax(late) - 20n)*1e9
print ref_settle_ns bias_settle_ns
.endc

.end
