* pumice-boost low-power select switched while enabled

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
vport port_source 0 sin(0 2m 403e6)

* enabled and settled from the operating point, LP up at 0.2 us and down at 4.2 us
.param lp=0
vlp lp_source 0 pwl(0 0 200n 0 201n {vdd} 4.2u {vdd} 4.201u 0)

.control
set num_threads=1
save v(rfin) v(baseband) i(vsupply)

* -50 dBm available, 4 us after each edge
* A step of 80 ps still gives 31 points a period of the tone, and halves the run.
tran 80p 8.2u 0 80p
wrdata mode_switch v(rfin) v(baseband)

* supply current over the last microsecond of each mode, the mode's witness
let supply_low_ma = -1
let supply_full_ma = -1
meas tran supply_low avg i(vsupply) from=3.2u to=4.2u
meas tran supply_full avg i(vsupply) from=7.2u to=8.2u
let supply_low_ma = -supply_low * 1e3
let supply_full_ma = -supply_full * 1e3
if supply_low_ma gt 0 & supply_full_ma gt 0
  echo "supply_low_ma = $&supply_low_ma"
  echo "supply_full_ma = $&supply_full_ma"
end
.endc
.end
