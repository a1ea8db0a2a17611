* pumice-boost noise figure

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii

* operating point of every device, for the budget
op
show m : id gm gmbs gds cgg vgs vds vbs > budget_devices.txt
show r : resistance > budget_resistors.txt
show c : capacitance > budget_capacitors.txt

* small-signal gains at 403 MHz
ac lin 1 403e6 403e6
write budget_ac.raw v(port) v(rfin) v(xdut.xcore.xin) v(xdut.xcore.xout) v(xdut.xcore.g1) v(xdut.xcore.d1) v(rfout) v(baseband) i(vport)

* noise at 403 MHz, port resistor taken at 290 K
noise v(baseband) vport lin 1 403e6 403e6 1
setplot noise1
write budget_noise.raw all
let transfer = (onoise_spectrum/inoise_spectrum)^2
let source_290k = 4*1.380649e-23*290*50*transfer
let nf_db = 10*log10(1 + (onoise_spectrum^2 - onoise_rport^2)/source_290k)
echo "nf_db = $&nf_db"
.endc
.end
