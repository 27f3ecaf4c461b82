* =============================================================================
* qvco_core.sp  Two Colpitts cores with phase-shifted MC coupling
* =============================================================================

.include colpitts_core.sp

.subckt qvco_core ip in qp qn itp itn qtp qtn vbc vbn vbpi vbpq cmsi cmsq hold holdb vdd vss

* cores
xi ip in gip gin itp itn vbn vbpi cmsi hold holdb vdd vss colpitts_core
xq qp qn gqp gqn qtp qtn vbn vbpq cmsq hold holdb vdd vss colpitts_core

* -----------------------------------------------------------------------------
* MC coupling, two RC lag sections a gate
* -----------------------------------------------------------------------------
* A single section gives its most useful lag near 45 degrees, where it already
* loses 3 dB, so the lag is split over two sections. With 1.2 pF of coupling
* a forced Q-leading sense collapses about 100 ns after release at fast, band
* 0, bias 7, where 300 fF let it stay.

* I core MC gates from Q, straight
xcip qp aip cap_cmim w=28u l=28u    $ 1.2 pF coupling, small against the tank
xr1ip aip mip vss rppd w=1u l=4u    $ 1 kohm, first section
xs1ip mip vss cap_cmim w=6u l=6u    $ 54 fF
xr2ip mip gip vss rppd w=1u l=8u    $ 2 kohm, second section, with the MC gate and 40 fF
xs2ip gip vss cap_cmim w=5u l=5u
xbip gip vbc vss rhigh w=0.5u l=7.5u $ 25 kohm bias feed: 35 ns with the gate node
xhip gip holdb vbc vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ hold at EN, pmos for VBC near 0.9 V
xcin qn ain cap_cmim w=28u l=28u
xr1in ain min vss rppd w=1u l=4u
xs1in min vss cap_cmim w=6u l=6u
xr2in min gin vss rppd w=1u l=8u
xs2in gin vss cap_cmim w=5u l=5u
xbin gin vbc vss rhigh w=0.5u l=7.5u
xhin gin holdb vbc vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* Q core MC gates from I, inverted
xcqp in aqp cap_cmim w=28u l=28u
xr1qp aqp mqp vss rppd w=1u l=4u
xs1qp mqp vss cap_cmim w=6u l=6u
xr2qp mqp gqp vss rppd w=1u l=8u
xs2qp gqp vss cap_cmim w=5u l=5u
xbqp gqp vbc vss rhigh w=0.5u l=7.5u
xhqp gqp holdb vbc vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcqn ip aqn cap_cmim w=28u l=28u
xr1qn aqn mqn vss rppd w=1u l=4u
xs1qn mqn vss cap_cmim w=6u l=6u
xr2qn mqn gqn vss rppd w=1u l=8u
xs2qn gqn vss cap_cmim w=5u l=5u
xbqn gqn vbc vss rhigh w=0.5u l=7.5u
xhqn gqn holdb vbc vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends qvco_core
