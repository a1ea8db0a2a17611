* lna_ctrl and lna_power supply ramp with EN tied high

* ramp the supply in 10 us and tie EN to it through 500 ohm
vramp vdd 0 pwl(0 0 10u {vdd})
ren vdd en 500

* place the cells on the ramp
* LP held low, the full-power mode
vlp lp 0 0
xctrl vdd 0 en lp eni enb pre preb prc prcb join joinb pull pullb lna_ctrl
xpower vdd vddi 0 vssi eni enb lna_power

* load the control lines
ceni eni 0 300f
cpre pre 0 200f
cpreb preb 0 200f
cprc prc 0 200f
cprcb prcb 0 200f
cenb enb 0 50f

* load VDDI with 10 pF and 0.5 mA at 1.8 V
xdecap vddi vssi sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2 m=2
xload vddi vssi 0 sky130_fd_pr__res_high_po W=1.41 L=14.4 mult=1 m=1

.control
set num_threads=1
tran 1n 15u 0 5n

* check the state after the ramp
echo measuring power-up
let supply = v(vdd)[length(v(vdd)) - 1]
let eni_low = -1
let enb_high = -1
let pre_high = -1
let vddi_end = -1
meas tran eni_low min v(eni) from=11u to=15u
meas tran enb_high max v(enb) from=11u to=15u
meas tran pre_high max v(pre) from=11u to=15u
meas tran vddi_end find v(vddi) at=15u

* count crossings of half the supply once VDD is above 1 V
let eni_side = v(eni) gt 0.5 * v(vdd)
let enb_side = v(enb) gt 0.5 * v(vdd)
let pre_side = v(pre) gt 0.5 * v(vdd)
let live = v(vdd) gt 1
let points = length(time)
let eni_step = abs(eni_side[1,points-1] - eni_side[0,points-2]) * live[1,points-1]
let enb_step = abs(enb_side[1,points-1] - enb_side[0,points-2]) * live[1,points-1]
let eni_edges = mean(eni_step) * (points - 1)
let enb_edges = mean(enb_step) * (points - 1)
let pre_step = abs(pre_side[1,points-1] - pre_side[0,points-2]) * live[1,points-1]
let pre_edges = mean(pre_step) * (points - 1)

* print only what was measured
if eni_low gt 0
  let powerup_eni_end_ratio = eni_low / supply
  echo powerup_eni_end_ratio = $&powerup_eni_end_ratio
end
if enb_high gt 0
  let powerup_enb_end_ratio = enb_high / supply
  echo powerup_enb_end_ratio = $&powerup_enb_end_ratio
end
if pre_high gt 0
  let powerup_pre_end_ratio = pre_high / supply
  echo powerup_pre_end_ratio = $&powerup_pre_end_ratio
end
if vddi_end gt 0
  echo powerup_vddi_end_v = $&vddi_end
end
echo powerup_eni_edges = $&eni_edges
echo powerup_enb_edges = $&enb_edges
echo powerup_pre_edges = $&pre_edges
.endc
.end
