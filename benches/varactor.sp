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

* In the whole circuit the I and Q varactors share VTUNE and VBV, and the two
* tanks' common modes are in antiphase, so both lines are AC grounds. 100 pF
* holds them there. Through the 10 kohm feed alone, VTUNE sagged as the
* varactors took charge at the start of the drive, and the capacitance was
* still moving over the cycles read.
cvtune vtune 0 100p
cvbv   vbv   0 100p

* differential drive about the tank common mode through 1 ohm
vdrivep drive_p 0 dc {cm} ac 0.5 sin({cm} {amp} 900meg 0 0 0)
vdriven drive_n 0 dc {cm} ac 0.5 180 sin({cm} {amp} 900meg 0 0 180)
rdrivep drive_p p 1
rdriven drive_n n 1

xvaractor p n vtune vbv 0 0 varactor

.option method=gear reltol=1e-4

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Small signal, VTUNE from 0.2 to 1.0 V in 50 mV steps
* -----------------------------------------------------------------------------
* The admittance at every VTUNE goes to small.txt, and gumtank.blocks gives
* the capacitance, Q and steps.
let sweep_real = vector(17)
let sweep_imag = vector(17)
let tune_points = vector(17)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vt = 0.2 + 0.05*$k
  let tune_points[$k] = vt
  alter vtunesrc dc = $&vt
  ac lin 1 900meg 900meg
  let admittance = -i(vdrivep)/(v(p) - v(n))
  let sweep_real[$k] = real(admittance)
  let sweep_imag[$k] = imag(admittance)
end
setplot new
let conductance = sweep_real
let susceptance = sweep_imag
let vtune_v = tune_points
setscale vtune_v
set wr_singlescale
set wr_vecnames
wrdata small.txt conductance susceptance

* -----------------------------------------------------------------------------
* Large signal, 300 and 600 mV differential peak, VTUNE in 100 mV steps
* -----------------------------------------------------------------------------
* Pin voltage and current go to waves.txt on a uniform 2 ps grid from four
* cycles to twelve, and gumtank.blocks takes the fundamentals and their
* spread from cycle to cycle.
set runs = ( )
foreach swing 300 600
  let node_peak = $swing/2000
  alterparam amp = $&node_peak
  foreach tune 200 300 400 500 600 700 800 900 1000
    let vt = $tune/1000
    reset
    alter vtunesrc dc = $&vt
    tran 2p 13.3333n 4.4444n
    linearize v(p) v(n) vdrivep#branch
    let vdiff_{$swing}_$tune = v(p) - v(n)
    let ipin_{$swing}_$tune = -vdrivep#branch
    set runs = ( $runs $curplot )
  end
end

* every run's columns into the last plot, which shares their time grid
set index = 1
set columns = ( )
foreach swing 300 600
  foreach tune 200 300 400 500 600 700 800 900 1000
    let vdiff_{$swing}_$tune = {$runs[$index]}.vdiff_{$swing}_$tune
    let ipin_{$swing}_$tune = {$runs[$index]}.ipin_{$swing}_$tune
    set columns = ( $columns vdiff_{$swing}_$tune ipin_{$swing}_$tune )
    let next = $index + 1
    set index = "$&next"
  end
end
set wr_singlescale
set wr_vecnames
wrdata waves.txt $columns
.endc

.end
