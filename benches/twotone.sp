* pumice-boost two-tone intermodulation

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
.param lp=0
vlp lp_source 0 {lp*vdd}
.param tone_emf=6.325m
vport port_source port_tone sin(0 {tone_emf} 402e6)
vport2 port_tone 0 sin(0 {tone_emf} 404e6)

.control
set num_threads=1
save v(rfin) v(baseband)

* -40 dBm available per tone (EMF amplitude twice the matched swing)
alterparam tone_emf = 6.325m
reset
tran 40p 0.8u 0 40p
wrdata twotone_m40 v(rfin) v(baseband)

* -35 dBm available per tone
alterparam tone_emf = 11.247m
reset
tran 40p 0.8u 0 40p
wrdata twotone_m35 v(rfin) v(baseband)
.endc
.end
