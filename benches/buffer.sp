buffer testbench: tank node in, one mixer gate load out
* =============================================================================
* buffer.sp  LO buffer power, swing, duty and input load
* =============================================================================

.param freq = 900e6
.param amp  = 0.15
.param cm   = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}

* supply and enable
vsup vdd 0 {vdd}
ven  enpin 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd})
ren  enpin en 1k

* tank node through its own impedance
vcm  cmnode 0 {cm}
vsrc drive cmnode dc 0 ac 1 sin(0 {amp} {freq})
rsrc drive in 400

xdut in out en vdd 0 buffer

* mixer gate load
xml1 0 out 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xml2 0 out 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xcwl out 0 cparasitic c=15f

.control
set num_threads=1
save v(in) v(out) v(vdd) v(cmnode) i(vsup) i(vsrc)

* input load with EN high
op
let rest_ua = -i(vsup)*1e6
print rest_ua
ac lin 1 900e6 900e6
let cin_ff = imag(-i(vsrc)/v(in))/(2*pi*900e6)*1e15
print cin_ff

* ---------------------------------------------------------------------------
* 150 mV per node
* ---------------------------------------------------------------------------
tran 2p 520n 0 5p
let vdd_v = v(vdd)[0]
let half = vdd_v/2
let cm_v = v(cmnode)[0]
set vsupply = $&vdd_v
set half = $&half
set cm = $&cm_v
set tstart = 400n
set tstop = 511.111n
meas tran idle_avg avg i(vsup) from=50n to=94.4444n
meas tran run_avg avg i(vsup) from=$tstart to=$tstop
meas tran out_max max v(out) from=$tstart to=$tstop
meas tran out_min min v(out) from=$tstart to=$tstop
meas tran t_rise when v(out)=$half rise=1 from=$tstart
set mark = $&t_rise
meas tran t_fall when v(out)=$half fall=1 from=$mark
set mark = $&t_fall
meas tran t_next when v(out)=$half rise=1 from=$mark
meas tran t_in when v(in)=$cm rise=1 from=$tstart
set mark = $&t_in
meas tran t_out when v(out)=$half rise=1 from=$mark
let idle_na = -idle_avg*1e9
let supply_ua = -run_avg*1e6
let power_mw = -run_avg*$vsupply*1e3
let swing_pct = (out_max - out_min)/$vsupply*100
let duty_pct = (t_fall - t_rise)/(t_next - t_rise)*100
let delay_ps = (t_out - t_in)*1e12
print idle_na supply_ua power_mw swing_pct duty_pct delay_ps

* ---------------------------------------------------------------------------
* 100 mV per node, start-up level
* ---------------------------------------------------------------------------
alterparam amp = 0.1
reset
tran 2p 520n 0 5p
meas tran out_max100 max v(out) from=$tstart to=$tstop
meas tran out_min100 min v(out) from=$tstart to=$tstop
meas tran run_avg100 avg i(vsup) from=$tstart to=$tstop
meas tran t_rise100 when v(out)=$half rise=1 from=$tstart
set mark = $&t_rise100
meas tran t_fall100 when v(out)=$half fall=1 from=$mark
set mark = $&t_fall100
meas tran t_next100 when v(out)=$half rise=1 from=$mark
let swing100_pct = (out_max100 - out_min100)/$vsupply*100
let power100_mw = -run_avg100*$vsupply*1e3
let duty100_pct = (t_fall100 - t_rise100)/(t_next100 - t_rise100)*100
print swing100_pct power100_mw duty100_pct
.endc

.end
