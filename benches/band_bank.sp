Band bank testbench: capacitance and Q at 900 MHz for every band code
* =============================================================================
* band_bank.sp  band bank capacitance, Q and steps
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, code and tank drive
* -----------------------------------------------------------------------------
.param code = 0
.param amp  = 0.15
* tank common mode of the corner, told apart by its supply
.param cm   = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}

vsup vdd 0 {vdd}

* band pins as static CMOS levels through 1 kohm
vband0 band0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vband2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vband3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rband0 band0 b0 1k
rband1 band1 b1 1k
rband2 band2 b2 1k
rband3 band3 b3 1k

* differential drive about the tank common mode through 1 ohm
vdrivep drive_p 0 dc {cm} ac 0.5 sin({cm} {amp} 900meg 0 0 0)
vdriven drive_n 0 dc {cm} ac 0.5 180 sin({cm} {amp} 900meg 0 0 180)
rdrivep drive_p p 1
rdriven drive_n n 1

xbank p n b0 b1 b2 b3 vdd 0 band_bank

.option method=gear reltol=1e-4

.control
set num_threads=1
let omega = 2*pi*900e6

* -----------------------------------------------------------------------------
* Small signal, every code
* -----------------------------------------------------------------------------
let cap = vector(16)
let conductance = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  ac lin 1 900meg 900meg
  let admittance = -i(vdrivep)/(v(p) - v(n))
  let cap[$k] = imag(admittance)/omega*1e15
  let conductance[$k] = real(admittance)
  let cap_out = imag(admittance)/omega*1e15
  let q_out = imag(admittance)/real(admittance)
  echo "cap_ff_code$k = $&cap_out"
  echo "q_code$k = $&q_out"
end

* steps against the average LSB
let lsb_ff = (cap[15] - cap[0])/15
let steps = cap[1,15] - cap[0,14]
let step_error = abs(steps/lsb_ff - 1)
let step_error_lsb = vecmax(step_error)
let step_7_8_ff = cap[8] - cap[7]
let step_7_8_error_lsb = step_7_8_ff/lsb_ff - 1
print lsb_ff step_error_lsb step_7_8_ff step_7_8_error_lsb

* worst Q with a switch on, and the loss of the bank with every bit off
let quality = omega*cap*1e-15/conductance
let q_min_on = vecmin(quality[1,15])
let rp_kohm_code0 = 1/conductance[0]/1e3
print q_min_on rp_kohm_code0

* -----------------------------------------------------------------------------
* Large signal, 600 mV differential peak
* -----------------------------------------------------------------------------
* The fundamentals of pin voltage and current are taken over eight whole
* cycles after four, on a uniform 2 ps grid.
alterparam amp = 0.3
foreach k 0 8 15
  alterparam code = $k
  reset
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
  let cap_out = susceptance/omega*1e15
  let q_out = susceptance/loss
  let cap_shift_pct = 100*(cap_out/cap[$k] - 1)
  echo "cap_large_ff_code$k = $&cap_out"
  echo "q_large_code$k = $&q_out"
  echo "cap_large_shift_pct_code$k = $&cap_shift_pct"
end
.endc

.end
