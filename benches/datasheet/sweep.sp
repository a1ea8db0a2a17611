* pumice-boost gain, match and noise figure from 300 to 500 MHz

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 dc 0 ac 1

.control
set num_threads=1

* gain and input match in 1 MHz steps
ac lin 201 300e6 500e6
let gain_db = db(v(baseband)/v(rfin))
let s11_db = db(2*v(port) - 1)
wrdata sweep_ac gain_db s11_db
meas ac gain_403_db find gain_db at=403e6

* noise figure in 1 MHz steps, port resistor taken at 290 K
noise v(baseband) vport lin 201 300e6 500e6 1
setplot noise1
let transfer = (onoise_spectrum/inoise_spectrum)^2
let source_290k = 4*1.380649e-23*290*50*transfer
let nf_db = 10*log10(1 + (onoise_spectrum^2 - onoise_rport^2)/source_290k)
wrdata sweep_noise nf_db
let nf_403_db = nf_db[103]
echo "nf_403_db = $&nf_403_db"
.endc
.end
