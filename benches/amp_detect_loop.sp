amp_detect loop gain: output amplifier loop by Middlebrook's double injection
* =============================================================================
* amp_detect_loop.sp  Detector output loop gain into the tester load
* =============================================================================

.param cm = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}

* supply, enable, idle tanks
vsup vdd 0 {vdd}
ven  en 0 dc {vdd}
vip  ip 0 dc {cm}
vin  in 0 dc {cm}
vqp  qp 0 dc {cm}
vqn  qn 0 dc {cm}

xdut ip in qp qn amp en vdd 0 amp_detect

* tester
rtest amp 0 1meg
ctest amp 0 10p

* The hold node is the loop's input, outside the loop, so it is held here at
* the level that sets AMP to each target. The loop is broken at the 0 V
* source vlp between the output stage and the pin.
vhold hset 0 dc 0.3
rhold hset xdut.hold 1k
iinj  0 amp dc 0 ac 0

.control
set num_threads=1
save all

* AMP targets in mV: the lowest accuracy level, the trim target and the highest
set runs = ( )
foreach target 200 310 660

  * hold level for the target, by secant steps from two guesses
  set h0 = 0.25
  set h1 = 0.45
  alter vhold dc = $h0
  op
  let amp_now = v(amp)
  set a0 = "$&amp_now"
  alter vhold dc = $h1
  op
  let amp_now = v(amp)
  set a1 = "$&amp_now"
  repeat 10
    let next = $h1 + ($target/1000 - $a1)*($h1 - $h0)/($a1 - $a0 + 1e-12)
    set h0 = $h1
    set a0 = $a1
    set h1 = "$&next"
    alter vhold dc = $h1
    op
    let amp_now = v(amp)
    set a1 = "$&amp_now"
  end
  let amp_op_mv = v(amp)*1e3
  print amp_op_mv

  * voltage injection, then current injection at the same point
  alter @v.xdut.vlp[acmag] = 1
  alter iinj acmag = 0
  ac dec 40 1e4 1e10
  let tv = -v(xdut.drv)/v(amp)
  set vplot = $curplot
  alter @v.xdut.vlp[acmag] = 0
  alter iinj acmag = 1
  ac dec 40 1e4 1e10
  let ti = -i(v.xdut.vlp)/(1 + i(v.xdut.vlp))
  let tv = {$vplot}.tv
  set runs = ( $runs $curplot )
end

* Both injection ratios of every target go to waves.txt, and gumtank.blocks
* combines them and finds the margins.
set index = 1
foreach target 200 310 660
  let tv_re_$target = real({$runs[$index]}.tv)
  let tv_im_$target = imag({$runs[$index]}.tv)
  let ti_re_$target = real({$runs[$index]}.ti)
  let ti_im_$target = imag({$runs[$index]}.ti)
  let next = $index + 1
  set index = "$&next"
end
set wr_singlescale
set wr_vecnames
wrdata waves.txt tv_re_200 tv_im_200 ti_re_200 ti_im_200 tv_re_310 tv_im_310 ti_re_310 ti_im_310 tv_re_660 tv_im_660 ti_re_660 ti_im_660
.endc

.end
