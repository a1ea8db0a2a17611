* pumice-boost EN low interval after a wake-up

.include benches/environment.spice
.param hold_us=10
.csparam hold_us={hold_us}
vsupply vdd_source 0 {vdd}

* wake up at 0.1 us, then pull EN low at 2.1 us and keep it low
ven enable_source 0 pwl(0 0 100n 0 101n {vdd} 2.1u {vdd} 2.101u 0)
.param lp=0
vlp lp_source 0 {lp*vdd}

* tone off
vport port_source 0 0

.control
set num_threads=1
save v(enable_source) v(xdut.pre) v(xdut.vbn) v(xdut.vbp) v(xdut.vb1) v(xdut.xcore.xin) v(xdut.xcore.top) v(xdut.vddi)

* end 0.1 us before EN is due back, where wake_return raises it
* The whole run has one maximum step, and 20 ns keeps a 1 ms interval to about 50000 steps.
* The tone is off because that step cannot follow it.
let stop = 2.0u + hold_us * 1u
tran 20n $&stop 0 20n
wrdata wake_hold_bias v(enable_source) v(xdut.pre) v(xdut.vbn) v(xdut.vbp) v(xdut.vb1) v(xdut.xcore.xin) v(xdut.xcore.top) v(xdut.vddi)
wrnodev wake_hold.ic
.endc
.end
