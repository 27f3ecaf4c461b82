buffer pair testbench: both nodes of one tank in, a mixer gate load on each output
* =============================================================================
* buffer_pair.sp  LO buffer pair spacing, delay, power, swing and duty
* =============================================================================

.param freq = 900e6
.param amp  = 0.15
.param cm   = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}

* supply and enable
vsup vdd 0 {vdd}
ven  enpin 0 dc {vdd} pwl(0 0 5n 0 5.2n {vdd})
ren  enpin en 1k

* tank nodes in anti-phase, each through its own impedance
vcm   cmnode 0 {cm}
vsrcp drivep cmnode dc 0 ac 1   sin(0 {amp} {freq})
vsrcn driven cmnode dc 0 ac 1 180 sin(0 {-amp} {freq})
rsrcp drivep inp 400
rsrcn driven inn 400

xdut inp inn outp outn en vdd 0 buffer_pair

* mixer gate loads
xmlp1 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmlp2 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmln1 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmln2 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xcwp  outp 0 cparasitic c=15f
xcwn  outn 0 cparasitic c=15f

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vdd) v(cmnode) i(vsup) i(vsrcp)

* input load with EN high, both nodes driven in anti-phase
op
let rest_ua = -i(vsup)*1e6
print rest_ua
ac lin 1 900e6 900e6
let cin_ff = imag(-i(vsrcp)/v(inp))/(2*pi*900e6)*1e15
print cin_ff

* ---------------------------------------------------------------------------
* 150 mV per node, 100 ns window after the self-bias has settled
* ---------------------------------------------------------------------------
tran 2p 262n 0 5p
let vdd_v = v(vdd)[0]
let half = vdd_v/2
let cm_v = v(cmnode)[0]
set vsupply = $&vdd_v
set half = $&half
set cm = $&cm_v
set tstart = 150n
set tstop = 250n
meas tran run_avg avg i(vsup) from=$tstart to=$tstop
meas tran outp_max max v(outp) from=$tstart to=$tstop
meas tran outp_min min v(outp) from=$tstart to=$tstop
meas tran outn_max max v(outn) from=$tstart to=$tstop
meas tran outn_min min v(outn) from=$tstart to=$tstop

* edges: input, I+ rise and fall, I- rise and fall, next I+ rise
meas tran t_in when v(inp)=$cm rise=1 from=$tstart
set mark = $&t_in
meas tran t_prise when v(outp)=$half rise=1 from=$mark
set mark = $&t_prise
meas tran t_pfall when v(outp)=$half fall=1 from=$mark
meas tran t_nrise when v(outn)=$half rise=1 from=$mark
set mark = $&t_nrise
meas tran t_nfall when v(outn)=$half fall=1 from=$mark
set mark = $&t_pfall
meas tran t_pnext when v(outp)=$half rise=1 from=$mark

let period = t_pnext - t_prise
let supply_ua = -run_avg*1e6
let power_mw = -run_avg*$vsupply*1e3
let swing_pct = (min(outp_max, outn_max) - max(outp_min, outn_min))/$vsupply*100
let delay_ps = (t_prise - t_in)*1e12
let spacing_deg = ((t_nrise - t_prise)/period - 0.5)*360
let duty_p_pct = (t_pfall - t_prise)/period*100
let duty_n_pct = (t_nfall - t_nrise)/period*100
print supply_ua power_mw swing_pct delay_ps spacing_deg duty_p_pct duty_n_pct
.endc

.end
