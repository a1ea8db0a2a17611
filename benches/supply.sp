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

* active, reference on; every source is DC, so the operating point is the settled state
op
let pactive_mw = -i(vsupply)*v(vdd_source)*1e3
echo "pactive_mw = $&pactive_mw"

* power-down, reference off
alterparam enable_level=0
reset
op
let ipd_na = -i(vsupply)*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
