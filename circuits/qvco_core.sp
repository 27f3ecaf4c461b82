* =============================================================================
* qvco_core.sp  Two Colpitts cores with phase-shifted MC coupling
* =============================================================================

.include colpitts_core.sp

.subckt qvco_core ip in qp qn itp itn qtp qtn vbc vbn vdd vss

* cores
xi ip in gip gin itp itn vbn vdd vss colpitts_core
xq qp qn gqp gqn qtp qtn vbn vdd vss colpitts_core

* I core MC gates from Q, straight
xcip qp aip cap_cmim w=14u l=14u   $ 300 fF coupling, 6x the MC gate
xrip aip gip vss rppd w=1u l=4u     $ phase shift with the MC gate and 40 fF
xbip gip vbc vss rhigh w=0.5u l=15u $ 50 kohm bias feed
xsip gip vss cap_cmim w=5u l=5u
xcin qn ain cap_cmim w=14u l=14u
xrin ain gin vss rppd w=1u l=4u
xbin gin vbc vss rhigh w=0.5u l=15u
xsin gin vss cap_cmim w=5u l=5u

* Q core MC gates from I, inverted
xcqp in aqp cap_cmim w=14u l=14u
xrqp aqp gqp vss rppd w=1u l=4u
xbqp gqp vbc vss rhigh w=0.5u l=15u
xsqp gqp vss cap_cmim w=5u l=5u
xcqn ip aqn cap_cmim w=14u l=14u
xrqn aqn gqn vss rppd w=1u l=4u
xbqn gqn vbc vss rhigh w=0.5u l=15u
xsqn gqn vss cap_cmim w=5u l=5u

* wire loads until drawn
xwip gip vss cparasitic c=15f
xwin gin vss cparasitic c=15f
xwqp gqp vss cparasitic c=15f
xwqn gqn vss cparasitic c=15f

.ends qvco_core
