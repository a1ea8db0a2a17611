* pumice-boost recovery from the end of an EN low interval

.include benches/environment.spice
vsupply vdd_source 0 {vdd}

* raise EN at 0.1 us
ven enable_source 0 pwl(0 0 100n 0 101n {vdd})
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 sin(0 2m 403e6)

* start state
* pumice.wake_hold_deck adds the .include of the node voltages that wake_hold.sp wrote with wrnodev.
* Leave out uic: the .ic nodes are then held through the operating point and released at 0.

.control
set num_threads=1
save v(rfin) v(baseband) v(enable_source) v(xdut.pre) v(xdut.vbn) v(xdut.vbp) v(xdut.vb1) v(xdut.xcore.xin) v(xdut.xcore.top) v(xdut.vddi)

* -50 dBm available, 6 us after EN rises
tran 40p 6.1u 0 40p
wrdata wake_return v(rfin) v(baseband)
wrdata wake_return_bias v(enable_source) v(xdut.pre) v(xdut.vbn) v(xdut.vbp) v(xdut.vb1) v(xdut.xcore.xin) v(xdut.xcore.top) v(xdut.vddi)
.endc
.end
