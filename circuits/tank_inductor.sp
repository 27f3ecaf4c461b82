* =============================================================================
* tank_inductor.sp  Lumped tank inductor, 14 nH differential
* =============================================================================

.subckt tank_inductor p n

* the only ideal part: the coil is off the drawn core
* series loss for Q = 10 at 900 MHz: 2*pi*900M*14n/10
l1 p mid 14n
r1 mid n 7.917

.ends tank_inductor
