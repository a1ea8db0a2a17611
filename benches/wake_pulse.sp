* pumice-boost recovery from a short EN low pulse

.include benches/environment.spice
.param pulse_ns=20
.csparam pulse_ns={pulse_ns}
vsupply vdd_source 0 {vdd}

* wake up at 0.1 us, then pull EN low at 2.1 us for pulse_ns at the 50 % points
.param pulse_start=2.1u pulse_stop={pulse_start+pulse_ns*1n}
ven enable_source 0 pwl(0 0 100n 0 101n {vdd} {pulse_start} {vdd} {pulse_start+1n} 0 {pulse_stop} 0 {pulse_stop+1n} {vdd})
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 sin(0 2m 403e6)

.control
set num_threads=1
save v(rfin) v(baseband) v(enable_source) v(xdut.pre) v(xdut.vbn) v(xdut.vbp) v(xdut.vb1)

* -50 dBm available, 6 us after EN returns high
let stop = 2.1u + pulse_ns * 1n + 1n + 6u
tran 40p $&stop 0 40p
wrdata wake_pulse v(rfin) v(baseband)
wrdata wake_pulse_bias v(enable_source) v(xdut.pre) v(xdut.vbn) v(xdut.vbp) v(xdut.vb1)
.endc
.end
