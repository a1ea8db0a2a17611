* pumice-boost start-up on a supply ramp

.include benches/environment.spice
.param ramp_us=10
.csparam ramp_us={ramp_us}

* ramp the supply and EN together (ramped=1) or raise EN on a steady supply (ramped=0)
.param ramped=1
.param ramp_time={ramp_us*1u}
.param supply_start={ramped ? 0 : vdd}
.param edge_start={ramped ? ramp_time/2 : 100n}
.param edge_level={ramped ? vdd/2 : 0}
.param edge_stop={ramped ? ramp_time : 101n}
vsupply vdd_source 0 pwl(0 {supply_start} {edge_stop} {vdd})
ven enable_source 0 pwl(0 0 {edge_start} {edge_level} {edge_stop} {vdd})
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 dc 0

* Integrate with Gear's method, because the trapezoidal rule rings from point to point
* on the supply current for microseconds after the EN edge.
.option method=gear

.control
set num_threads=1
save i(vsupply) v(vdd_source) v(enable_source)

* wake up from EN at 0.1 us on a steady supply, 6 us after it
alterparam ramped=0
reset
tran 1n 6.1u 0 5n
wrdata startup_wake v(vdd_source) v(enable_source) i(vsupply)

* ramp the supply and EN from 0, 6 us after the ramp
alterparam ramped=1
reset
let ramp_stop = ramp_us * 1u + 6u
tran 1n $&ramp_stop 0 5n
wrdata startup_ramp v(vdd_source) v(enable_source) i(vsupply)
.endc
.end
