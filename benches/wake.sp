* pumice-boost wake-up from enable

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vport port_source 0 sin(0 2m 403e6)

.control
set num_threads=1
save v(rfin) v(baseband)

* -50 dBm available, enable at 0.1 us, 6 us after it
tran 40p 6.1u 0 40p
wrdata wake v(rfin) v(baseband)
.endc
.end
