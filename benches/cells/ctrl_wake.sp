* lna_ctrl and lna_power wake and power-down

.param ton=2u toff=5u clamp=50f
.option abstol=1e-15

* power each cell from its own source
vctrl vdd_ctrl 0 {vdd}
vpower vdd_power 0 {vdd}

* drive EN from a 1.8 V source through 500 ohm
ven en_source 0 pwl(0 0 {ton} 0 {ton+1n} 1.8 {toff} 1.8 {toff+1n} 0)
ren en_source en 500

* place the cells
* LP held low, the full-power mode
vlp lp 0 0
xctrl vdd_ctrl 0 en lp eni enb pre preb prc prcb join joinb pull pullb lna_ctrl
xpower vdd_power vddi 0 vssi eni enb lna_power

* load the control lines
ceni eni 0 300f
cpre pre 0 200f
cpreb preb 0 200f
cprc prc 0 200f
cprcb prcb 0 200f
cenb enb 0 {clamp}

* load VDDI with 10 pF and 0.5 mA at 1.8 V
xdecap vddi vssi sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2 m=2
xload vddi vssi 0 sky130_fd_pr__res_high_po W=1.41 L=14.4 mult=1 m=1

.control
set num_threads=1
tran 0.1n 10u 0 0.5n

* derive the waveforms
echo measuring wake
let ictrl = -i(vctrl)
let ipower = -i(vpower)
let vlna = v(vddi) - v(vssi)
let supply = v(vdd_ctrl)[0]
let vhalf = supply / 2
let v10 = 0.1 * supply
let v90 = 0.9 * supply

* preset every figure, since a failed meas keeps the old value
let t_en_rise = -1
let t_eni_rise = -1
let t_pre_rise = -1
let t_pre_fall = -1
let t_ramp_10 = -1
let t_ramp_90 = -1
let inrush = -1
let t_en_fall = -1
let t_eni_fall = -1
let t_enb_high = -1
let vddi_on = -1
let vssi_on = -1
let load_on = -1
let itotal_pd = -1
let ipower_pd = -1
let vddi_off = -1

* measure the wake
meas tran t_en_rise when v(en)=$&vhalf rise=1
meas tran t_en_fall when v(en)=$&vhalf fall=1
let wake_start = t_en_rise - 10n
let sleep_start = t_en_fall + 2u
let sleep_stop = t_en_fall + 4u
let settled = t_en_fall - 100n
meas tran t_eni_rise when v(eni)=$&vhalf rise=1
meas tran t_pre_rise when v(pre)=$&vhalf rise=1
meas tran t_pre_fall when v(pre)=$&vhalf fall=1
meas tran t_ramp_10 when vlna=$&v10 rise=1
meas tran t_ramp_90 when vlna=$&v90 rise=1
meas tran inrush max ipower from=$&wake_start to=$&t_en_fall

* measure the enabled state and the shutdown
meas tran vddi_on find v(vddi) at=$&settled
meas tran vssi_on find v(vssi) at=$&settled
meas tran load_on find ipower at=$&settled
meas tran t_eni_fall when v(eni)=$&vhalf fall=1
meas tran t_enb_high when v(enb)=$&v90 rise=1 from=$&t_en_fall

* average the power-down current after the cycle
let itotal = ictrl + ipower
meas tran itotal_pd avg itotal from=$&sleep_start to=$&sleep_stop
meas tran ipower_pd avg ipower from=$&sleep_start to=$&sleep_stop
meas tran vddi_off find v(vddi) at=$&sleep_stop

* print only what was measured
echo wake figures
if t_en_rise gt 0 & t_eni_rise gt t_en_rise
  let eni_delay_ns = (t_eni_rise - t_en_rise) * 1e9
  echo eni_delay_ns = $&eni_delay_ns
end
if t_en_rise gt 0 & t_pre_rise gt t_en_rise
  let pre_delay_ns = (t_pre_rise - t_en_rise) * 1e9
  echo pre_delay_ns = $&pre_delay_ns
end
if t_pre_rise gt 0 & t_pre_fall gt t_pre_rise
  let pre_width_ns = (t_pre_fall - t_pre_rise) * 1e9
  echo pre_width_ns = $&pre_width_ns
end
if t_ramp_10 gt 0 & t_ramp_90 gt t_ramp_10
  let vddi_ramp_ns = (t_ramp_90 - t_ramp_10) * 1e9
  echo vddi_ramp_ns = $&vddi_ramp_ns
end
if inrush gt 0
  let inrush_peak_ma = inrush * 1e3
  echo inrush_peak_ma = $&inrush_peak_ma
end
if vddi_on gt 0 & vssi_on gt 0 & load_on gt 0
  let header_drop_mv = (supply - vddi_on) * 1e3
  let footer_drop_mv = vssi_on * 1e3
  let load_ma = load_on * 1e3
  echo header_drop_mv = $&header_drop_mv
  echo footer_drop_mv = $&footer_drop_mv
  echo load_ma = $&load_ma
end
if t_en_fall gt 0 & t_eni_fall gt t_en_fall
  let eni_fall_ns = (t_eni_fall - t_en_fall) * 1e9
  echo eni_fall_ns = $&eni_fall_ns
end
if t_en_fall gt 0 & t_enb_high gt t_en_fall
  let enb_rise_ns = (t_enb_high - t_en_fall) * 1e9
  echo enb_rise_ns = $&enb_rise_ns
end
if ipower_pd gt 0
  let power_pd_na = ipower_pd * 1e9
  echo power_pd_na = $&power_pd_na
end
if vddi_off gt 0
  echo vddi_sleep_v = $&vddi_off
end
if itotal_pd gt 0
  let total_pd_na = itotal_pd * 1e9
  echo total_pd_na = $&total_pd_na
end
.endc
.end
