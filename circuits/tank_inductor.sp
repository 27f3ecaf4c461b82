* =============================================================================
* tank_inductor.sp  Lumped tank inductor, 18 nH differential
* =============================================================================

.subckt tank_inductor p n

* the only ideal part: the coil is off the drawn core
* series loss for Q = 10 at 900 MHz: 2*pi*900M*18n/10
l1 p mid 18n
r1 mid n 10.18

.ends tank_inductor
