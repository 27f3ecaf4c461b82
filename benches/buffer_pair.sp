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

* Input load with EN high, both nodes driven in anti-phase. The resting
* supply current and the admittance go to load.txt for gumtank.blocks.
op
let rest = -i(vsup)
set opplot = $curplot
ac lin 1 900e6 900e6
let load = -i(vsrcp)/v(inp)
let rest_supply = real({$opplot}.rest)
let conductance = real(load)
let susceptance = imag(load)
set wr_singlescale
set wr_vecnames
wrdata load.txt rest_supply conductance susceptance

* ---------------------------------------------------------------------------
* 150 mV per node, 100 ns window after the self-bias has settled
* ---------------------------------------------------------------------------
tran 2p 262n 0 5p

* Inputs, outputs and supply current go to waves.txt, and gumtank.blocks
* takes the edges, swing and power over 150 to 250 ns.
let supply = -i(vsup)
let cm = v(cmnode)
set wr_singlescale
set wr_vecnames
wrdata waves.txt inp outp outn cm supply
.endc

.end
