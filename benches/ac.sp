* pumice-boost gain and input match

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
.param lp=0
vlp lp_source 0 {lp*vdd}
vport port_source 0 dc 0 ac 1

.control
set num_threads=1

* bias point, branch currents taken by connectivity afterwards
op
show m : id > branch_devices.txt
let iref_v = v(iref)
echo "iref_v = $&iref_v"

* sweep the band in 0.5 MHz steps
ac lin 11 401e6 406e6
let gain = db(v(baseband)/v(rfin))
let reflection = db(2*v(port) - 1)
if length(gain) ne 11
  echo "ac: expected 11 points, got $&length(gain)"
  quit 1
end

* report
let gain_min_db = vecmin(gain)
let s11_max_db = vecmax(reflection)
echo "gain_min_db = $&gain_min_db"
echo "s11_max_db = $&s11_max_db"
.endc
.end
