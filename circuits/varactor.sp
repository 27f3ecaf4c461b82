* =============================================================================
* varactor.sp  AC-coupled PMOS varactor pair for fine tuning
* =============================================================================

.subckt varactor p n vtune vbv hold vss

* -----------------------------------------------------------------------------
* Coupling capacitors
* -----------------------------------------------------------------------------
* Top plate on the tank, so the bottom plate loads the gate side.
xcp p gate_p cap_cmim w=54.34u l=54.34u  $ 4.44 pF, 4x the varactor maximum
xcn n gate_n cap_cmim w=54.34u l=54.34u

* -----------------------------------------------------------------------------
* Varactors
* -----------------------------------------------------------------------------
* Drain, source and n-well are tied to VTUNE, so a rising VTUNE drives the gate
* further into inversion and raises the capacitance.
* RF mode is used because the plain model has no channel loss and reads a Q in
* the thousands at 900 MHz. Its gate-resistance offset is added once per
* instance and divided only by m, so the device is split with m rather than ng.
* The threshold and mobility draws scale with m*w*l, but the kit draws the
* 2 nm length offset once per instance, so all 200 fingers share one length,
* 1% of the varactor's capacitance. Twenty repeated instances would draw
* twenty, at 62% more CPU time in a whole-circuit run.
* junctions: 0.38u strips shared between fingers, so ad = as = 0.19u*W
* and pd = ps = W + 0.38u*ng
xvp vtune gate_p vtune vtune sg13_lv_pmos w=20u l=0.2u ng=10 ad=3.8p as=3.8p pd=23.8u ps=23.8u rfmode=1 m=20  $ L 0.2u for Q above 75 (0.26u gives Q near 30); m 20 for 2.8 LSB at slow
xvn vtune gate_n vtune vtune sg13_lv_pmos w=20u l=0.2u ng=10 ad=3.8p as=3.8p pd=23.8u ps=23.8u rfmode=1 m=20

* -----------------------------------------------------------------------------
* Gate bias
* -----------------------------------------------------------------------------
xrp gate_p vbv vss rhigh w=0.5u l=1.7u  $ about 5 kohm: 28 ns with the gate node, 5% of the tank loss
xrn gate_n vbv vss rhigh w=0.5u l=1.7u

* gate hold while the tank common mode falls after EN
xhp gate_p hold vbv vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u  $ 0.5 kohm: 3 ns with the gate node
xhn gate_n hold vbv vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* -----------------------------------------------------------------------------
* Estimated parasitics until drawn
* -----------------------------------------------------------------------------
* bottom plates, 5% of the MIM
xbp gate_p vss cparasitic c=222.0f
xbn gate_n vss cparasitic c=222.0f

* gate and tank wires
xwgp gate_p vss cparasitic c=3f
xwgn gate_n vss cparasitic c=3f
xwp  p      vss cparasitic c=5f
xwn  n      vss cparasitic c=5f

.ends varactor
