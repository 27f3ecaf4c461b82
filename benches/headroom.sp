Gumtank stack headroom: margin above vdsat over the swing
* =============================================================================
* headroom.sp  Core stack margins at the trough of the swing
* =============================================================================

.include circuits/gumtank.sp
.param band=0 bias=0 vtune=0.6 en_static=0

.include benches/rig.inc

.tran 10p 500n 0 20p

.control
set num_threads=1
save v(xdut.ip) v(xdut.in)
save @n.xdut.xcore.xi.xmpp.nsg13_lv_pmos[vds] @n.xdut.xcore.xi.xmpp.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xi.xmcp.nsg13_lv_nmos[vds] @n.xdut.xcore.xi.xmcp.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xi.xmnp.nsg13_lv_nmos[vds] @n.xdut.xcore.xi.xmnp.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmtip.nsg13_lv_nmos[vds] @n.xdut.xbias.xmtip.nsg13_lv_nmos[vdss]
run

* worst margin over the last 100 ns, when the swing has settled
let margin_mp = abs(@n.xdut.xcore.xi.xmpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xi.xmpp.nsg13_lv_pmos[vdss])
let margin_mc = @n.xdut.xcore.xi.xmcp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xi.xmcp.nsg13_lv_nmos[vdss]
let margin_mn = @n.xdut.xcore.xi.xmnp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xi.xmnp.nsg13_lv_nmos[vdss]
let margin_sink = @n.xdut.xbias.xmtip.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmtip.nsg13_lv_nmos[vdss]
meas tran mp_min min margin_mp from=400n to=500n
meas tran mc_min min margin_mc from=400n to=500n
meas tran mn_min min margin_mn from=400n to=500n
meas tran sink_min min margin_sink from=400n to=500n
let tank = v(xdut.ip) - v(xdut.in)
meas tran tank_max max tank from=400n to=500n
meas tran tank_min min tank from=400n to=500n
let amp_mv = (tank_max - tank_min)/2*1e3
let margin_mp_mv = mp_min*1e3
let margin_mc_mv = mc_min*1e3
let margin_mn_mv = mn_min*1e3
let margin_sink_mv = sink_min*1e3
print margin_mp_mv margin_mc_mv margin_mn_mv margin_sink_mv amp_mv
.endc
.end
