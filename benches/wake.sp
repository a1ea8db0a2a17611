* pumice-boost wake-up from enable

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 pulse(0 {vdd} 100n 1n 1n 1 2)
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 sin(0 2m 403e6)

* power-down start state, VDDI at vddi_start
* The operating point with EN low is set by gmin wherever the junctions leak less than it, so every
* floating net of lna_core is held here instead. pumice.wake_deck runs this deck with VDDI at VSS
* and at VDD, which bound the real state. D1 follows VDDI because R_L carries no current.
.param vddi_start=0
.ic v(xdut.vddi)={vddi_start} v(xdut.xcore.d1)={vddi_start}
.ic v(xdut.vssi)=0 v(rfin)=0 v(rfout)=0 v(xdut.xcore.g1)=0
.ic v(xdut.xcore.xin)=0 v(xdut.xcore.xout)=0 v(xdut.xcore.xr)=0 v(xdut.xcore.top)=0

.control
set num_threads=1
save v(rfin) v(baseband) i(vsupply)

* -50 dBm available, enable at 0.1 us, 4 us after it
* A step of 80 ps still gives 31 points a period of the tone and halves the run; at tt it moved the
* wake-up time by nothing and the settled gain by 0.015 dB against 40 ps.
tran 80p 4.1u 0 80p
wrdata wake v(rfin) v(baseband)

* supply current over the final microsecond, the witness of the mode
let supply_ma = -1
meas tran supply_final avg i(vsupply) from=3.1u to=4.1u
let supply_ma = -supply_final * 1e3
print supply_ma > wake_supply
.endc
.end
