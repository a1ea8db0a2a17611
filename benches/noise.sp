* pumice-boost noise figure

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
vport port_source 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii

* operating point for the budget
op
show m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8 m.xdut.xcore.xm5[0].msky130_fd_pr__nfet_01v8 m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt m.xdut.xcore.xm7[0].msky130_fd_pr__nfet_01v8 m.xdut.xcore.xm4[0].msky130_fd_pr__pfet_01v8 : id gm gmbs gds cgg > budget_devices.txt

show r.xdut.xcore.xrl.rbody r.xdut.xcore.xrl.rhead r.xdut.xcore.xrout.rbody r.xdut.xcore.xrout.rhead r.xdut.xcore.xrf.rbody r.xdut.xcore.xrf.rhead r.xdut.xcore.xrg.rbody r.xdut.xcore.xrg.rhead : resistance > budget_resistors.txt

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
