* pumice-boost supply current

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
.param enable_level={vdd}
ven enable_source 0 dc {enable_level}
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 dc 0

.control
set num_threads=1
save i(vsupply) v(vdd_source)

* active, reference on
tran 1n 2u
meas tran active_current avg i(vsupply) from=1u to=2u
meas tran supply_voltage avg v(vdd_source) from=1u to=2u
let pactive_mw = -active_current*supply_voltage*1e3
echo "pactive_mw = $&pactive_mw"

* power-down, reference off
alterparam enable_level=0
reset
tran 1n 2u
meas tran idle_current avg i(vsupply) from=1u to=2u
let ipd_na = -idle_current*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
