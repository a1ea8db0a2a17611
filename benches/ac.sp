* pumice-boost gain and input match

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
vport port_source 0 dc 0 ac 1

.control
set num_threads=1

* bias point
op
let inverter_ma = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]*1e3
let common_gate_ma = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
let follower_ma = @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[id]*1e3
echo "inverter_ma = $&inverter_ma"
echo "common_gate_ma = $&common_gate_ma"
echo "follower_ma = $&follower_ma"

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
