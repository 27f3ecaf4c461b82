Varactor testbench: differential capacitance and Q against VTUNE at 900 MHz
* =============================================================================
* varactor.sp  varactor tuning range, Q and large-signal capacitance
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, bias and tank drive
* -----------------------------------------------------------------------------
.param vbv = 0.15
.param amp = 0.15
* tank common mode of the corner, told apart by its supply
.param cm  = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}

* VTUNE from the loop filter through 10 kohm, VBV from the bias block
vtunesrc tune 0 0.6
rtune tune vtune 10k
vbvsrc bias 0 {vbv}
rbv bias vbv 10k

* differential drive about the tank common mode through 1 ohm
vdrivep drive_p 0 dc {cm} ac 0.5 sin({cm} {amp} 900meg 0 0 0)
vdriven drive_n 0 dc {cm} ac 0.5 180 sin({cm} {amp} 900meg 0 0 180)
rdrivep drive_p p 1
rdriven drive_n n 1

xvaractor p n vtune vbv 0 0 varactor

.option method=gear reltol=1e-4

.control
set num_threads=1
let omega = 2*pi*900e6
let cap = vector(17)
let quality = vector(17)
let large_cap = vector(18)
let large_quality = vector(18)

* -----------------------------------------------------------------------------
* Small signal, VTUNE from 0.2 to 1.0 V in 50 mV steps
* -----------------------------------------------------------------------------
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vt = 0.2 + 0.05*$k
  alter vtunesrc dc = $&vt
  ac lin 1 900meg 900meg
  let admittance = -i(vdrivep)/(v(p) - v(n))
  let cap[$k] = imag(admittance)/omega*1e15
  let quality[$k] = imag(admittance)/real(admittance)
end

let cap_ff_vtune_0v2 = cap[0]
let cap_ff_vtune_0v6 = cap[8]
let cap_ff_vtune_1v0 = cap[16]
let cap_range_ff = cap[16] - cap[0]
let q_vtune_0v2 = quality[0]
let q_vtune_0v6 = quality[8]
let q_vtune_1v0 = quality[16]
let q_min = vecmin(quality)
print cap_ff_vtune_0v2 cap_ff_vtune_0v6 cap_ff_vtune_1v0 cap_range_ff
print q_vtune_0v2 q_vtune_0v6 q_vtune_1v0 q_min

* smallest rise between neighbouring points; negative means not monotonic
let cap_step_min_ff = vecmin(cap[1,16] - cap[0,15])
print cap_step_min_ff

* -----------------------------------------------------------------------------
* Large signal, 300 and 600 mV differential peak, VTUNE in 100 mV steps
* -----------------------------------------------------------------------------
* The fundamentals of pin voltage and current are taken over eight whole
* cycles after four, on a uniform 2 ps grid.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let swing = 0.15*(1 + floor($k/9))
  let vt = 0.2 + 0.1*($k - 9*floor($k/9))
  alterparam amp = $&swing
  reset
  alter vtunesrc dc = $&vt
  tran 2p 13.3333n 4.4444n
  linearize v(p) v(n) vdrivep#branch
  let phase = omega*time
  let vdiff = v(p) - v(n)
  let ipin = -vdrivep#branch
  let vc = 2*mean(vdiff*cos(phase))
  let vs = 2*mean(vdiff*sin(phase))
  let ic = 2*mean(ipin*cos(phase))
  let is = 2*mean(ipin*sin(phase))
  let magnitude = vc*vc + vs*vs
  let susceptance = (ic*vs - is*vc)/magnitude
  let loss = (ic*vc + is*vs)/magnitude
  let large_cap[$k] = susceptance/omega*1e15
  let large_quality[$k] = susceptance/loss
end

let cap_300mv_ff_vtune_0v2 = large_cap[0]
let cap_300mv_ff_vtune_0v6 = large_cap[4]
let cap_300mv_ff_vtune_1v0 = large_cap[8]
let cap_300mv_range_ff = large_cap[8] - large_cap[0]
let cap_300mv_step_min_ff = vecmin(large_cap[1,8] - large_cap[0,7])
let q_300mv_min = vecmin(large_quality[0,8])
let cap_600mv_ff_vtune_0v2 = large_cap[9]
let cap_600mv_ff_vtune_0v6 = large_cap[13]
let cap_600mv_ff_vtune_1v0 = large_cap[17]
let cap_600mv_range_ff = large_cap[17] - large_cap[9]
let cap_600mv_step_min_ff = vecmin(large_cap[10,17] - large_cap[9,16])
let q_600mv_min = vecmin(large_quality[9,17])
print cap_300mv_ff_vtune_0v2 cap_300mv_ff_vtune_0v6 cap_300mv_ff_vtune_1v0 cap_300mv_range_ff
print cap_300mv_step_min_ff q_300mv_min
print cap_600mv_ff_vtune_0v2 cap_600mv_ff_vtune_0v6 cap_600mv_ff_vtune_1v0 cap_600mv_range_ff
print cap_600mv_step_min_ff q_600mv_min
.endc

.end
