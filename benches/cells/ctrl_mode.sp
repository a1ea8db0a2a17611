* lna_ctrl low-power select edges

.option abstol=1e-15

* power the cell
vctrl vdd_ctrl 0 {vdd}

* EN high from 0.5 us to 8 us, low after it
ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 8u {vdd} 8.001u 0)
ren en_source en 500

* LP up at 2 us, down at 4 us, a 40 ns low glitch at 5 us, up until after EN falls, mid-rail from 11 us
vlp lp_source 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0 5.04u 0 5.041u {vdd} 11u {vdd} 11.001u {vdd/2})
rlp lp_source lp 500

* place the cell and load its outputs as the bias cell and the core do
xctrl vdd_ctrl 0 en lp eni enb pre preb prc prcb join joinb pull pullb lna_ctrl
ceni eni 0 300f
cenb enb 0 150f
cpre pre 0 100f
cpreb preb 0 100f
cprc prc 0 250f
cprcb prcb 0 250f
cjoin join 0 100f
cjoinb joinb 0 100f
cpull pull 0 50f
cpullb pullb 0 50f

.control
set num_threads=1
tran 0.1n 14u 0 0.5n

* thresholds
let supply = v(vdd_ctrl)[0]
let vhalf = supply / 2
let ictrl = -i(vctrl)

* preset every figure, since a failed meas keeps the old value
let t_lp_rise = -1
let t_lp_fall = -1
let t_prc_rise1 = -1
let t_prc_fall1 = -1
let t_prc_rise2 = -1
let t_prc_fall2 = -1
let t_prc_rise3 = -1
let t_prc_fall3 = -1
let t_join_fall = -1
let t_pull_rise = -1
let t_pull_fall = -1
let t_join_rise = -1
let prc_sleep = -1
let i_sleep = -1
let i_midrail = -1

* edges of LP and the pulses that follow
meas tran t_lp_rise when v(lp)=$&vhalf rise=1
meas tran t_lp_fall when v(lp)=$&vhalf fall=1
meas tran t_prc_rise1 when v(prc)=$&vhalf rise=2
meas tran t_prc_fall1 when v(prc)=$&vhalf fall=2
meas tran t_prc_rise2 when v(prc)=$&vhalf rise=3
meas tran t_prc_fall2 when v(prc)=$&vhalf fall=3
meas tran t_join_fall when v(join)=$&vhalf fall=1
meas tran t_pull_rise when v(pull)=$&vhalf rise=1
meas tran t_pull_fall when v(pull)=$&vhalf fall=1 from=3.9u
meas tran t_join_rise when v(join)=$&vhalf rise=1 from=3.9u

* the glitch at 5 us: one pulse from its first edge to the re-armed end after its second
meas tran t_prc_rise3 when v(prc)=$&vhalf rise=1 from=4.9u
meas tran t_prc_fall3 when v(prc)=$&vhalf fall=1 from=4.9u

* EN falls with LP high: no pulse, then the power-down current with LP high and at mid-rail
meas tran prc_sleep max v(prc) from=8u to=9u
meas tran i_sleep avg ictrl from=10u to=11u
meas tran i_midrail avg ictrl from=13u to=14u

* print only what was measured
if t_lp_rise gt 0 & t_prc_rise1 gt t_lp_rise & t_prc_fall1 gt t_prc_rise1
  let prc_rise_ns = (t_prc_fall1 - t_prc_rise1) * 1e9
  echo prc_rise_ns = $&prc_rise_ns
end
if t_lp_fall gt 0 & t_prc_rise2 gt t_lp_fall & t_prc_fall2 gt t_prc_rise2
  let prc_fall_ns = (t_prc_fall2 - t_prc_rise2) * 1e9
  echo prc_fall_ns = $&prc_fall_ns
end
if t_prc_rise3 gt 4.9u & t_prc_fall3 gt t_prc_rise3
  let prc_glitch_ns = (t_prc_fall3 - 5.04e-6) * 1e9
  echo prc_glitch_after_ns = $&prc_glitch_ns
end
if t_join_fall gt t_lp_rise & t_pull_rise gt 0
  let bbm_low_ns = (t_pull_rise - t_join_fall) * 1e9
  echo bbm_low_ns = $&bbm_low_ns
end
if t_pull_fall gt t_lp_fall & t_join_rise gt 0
  let bbm_full_ns = (t_join_rise - t_pull_fall) * 1e9
  echo bbm_full_ns = $&bbm_full_ns
end
if prc_sleep ge 0
  let prc_sleep_mv = prc_sleep * 1e3
  echo prc_sleep_mv = $&prc_sleep_mv
end
if i_sleep gt 0 & i_midrail gt 0
  let sleep_lp_high_na = i_sleep * 1e9
  let sleep_lp_mid_na = i_midrail * 1e9
  echo sleep_lp_high_na = $&sleep_lp_high_na
  echo sleep_lp_mid_na = $&sleep_lp_mid_na
end
.endc
.end
