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

* -----------------------------------------------------------------------------
* Small signal, every code
* -----------------------------------------------------------------------------
* The admittance of every code goes to small.txt, and gumtank.blocks gives
* the capacitance, Q, steps and loss.
let sweep_real = vector(16)
let sweep_imag = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  ac lin 1 900meg 900meg
  let admittance = -i(vdrivep)/(v(p) - v(n))
  let sweep_real[$k] = real(admittance)
  let sweep_imag[$k] = imag(admittance)
end
setplot new
let conductance = sweep_real
let susceptance = sweep_imag
let code = vector(16)
setscale code
set wr_singlescale
set wr_vecnames
wrdata small.txt conductance susceptance

* -----------------------------------------------------------------------------
* Large signal, 600 mV differential peak
* -----------------------------------------------------------------------------
* Pin voltage and current go to waves.txt on a uniform 2 ps grid from four
* cycles to twelve, and gumtank.blocks takes the fundamentals.
alterparam amp = 0.3
set runs = ( )
foreach k 0 8 15
  alterparam code = $k
  reset
  tran 2p 13.3333n 4.4444n
  linearize v(p) v(n) vdrivep#branch
  let vdiff_code$k = v(p) - v(n)
  let ipin_code$k = -vdrivep#branch
  set runs = ( $runs $curplot )
end

* every run's columns into the last plot, which shares their time grid
set index = 1
foreach k 0 8 15
  let vdiff_code$k = {$runs[$index]}.vdiff_code$k
  let ipin_code$k = {$runs[$index]}.ipin_code$k
  let next = $index + 1
  set index = "$&next"
end
set wr_singlescale
set wr_vecnames
wrdata waves.txt vdiff_code0 ipin_code0 vdiff_code8 ipin_code8 vdiff_code15 ipin_code15
.endc

.end
