* lna_ctrl short low pulses on EN

.param gw=5n tg=2u

* power each cell from its own source
vctrl vdd_ctrl 0 {vdd}
vpower vdd_power 0 {vdd}

* pulse EN low once, gw wide at the 50% points
ven en_source 0 pwl(0 0 100n 0 101n 1.8 {tg} 1.8 {tg+1n} 0 {tg+gw} 0 {tg+gw+1n} 1.8)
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
cenb enb 0 50f

* load VDDI with 10 pF and 0.5 mA at 1.8 V
xdecap vddi vssi sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2 m=2
xload vddi vssi 0 sky130_fd_pr__res_high_po W=1.41 L=14.4 mult=1 m=1

.control
set num_threads=1
let worst_pre = 1e9
let broken = 0
let falls = 0

* run once per pulse width
foreach width 1.5n 2n 2.5n 3n 3.5n 4n 4.5n 5n 6n 8n 10n 20n 50n 100n
  alterparam gw = $width
  reset
  tran 0.1n 3u 0 0.5n

  * find ENI and PRE extremes around the pulse
  let supply = v(vdd_ctrl)[0]
  let vhalf = supply / 2
  let window_start = 2u
  let window_stop = 2u + $width + 40n
  let eni_low = 1e3
  let pre_high = 1e3
  meas tran eni_low min v(eni) from=$&window_start to=$&window_stop
  meas tran pre_high max v(pre) from=$&window_start to=$&window_stop
  let measured = 0
  if eni_low lt 1e2 & pre_high lt 1e2
    let measured = 1
  end
  let eni_fell = 0
  let pre_fired = 0
  if eni_low lt vhalf
    let eni_fell = 1
  end
  if pre_high gt vhalf & measured
    let pre_fired = 1
  end

  * measure the PRE pulse that follows
  let pre_ns = -1
  if pre_fired
    let t_pre_rise = -1
    let t_pre_fall = -1
    meas tran t_pre_rise when v(pre)=$&vhalf rise=1 from=$&window_start
    meas tran t_pre_fall when v(pre)=$&vhalf fall=1 from=$&window_start
    if t_pre_rise gt 0 & t_pre_fall gt t_pre_rise
      let pre_ns = (t_pre_fall - t_pre_rise) * 1e9
    end
  end

  * log the run and check the rule
  if measured eq 0
    let broken = broken + 1
    echo pulse $width: not measured
  end
  echo pulse $width: ENI fell $&eni_fell, PRE fired $&pre_fired, PRE width $&pre_ns ns
  if eni_fell & measured
    let falls = falls + 1
    if pre_ns lt 150
      let broken = broken + 1
    end
    if pre_ns lt worst_pre
      let worst_pre = pre_ns
    end
  end

  * report the 5, 20 and 100 ns pulses
  if $width = 5n & measured
    echo glitch_5ns_eni_fell = $&eni_fell
    echo glitch_5ns_pre_fired = $&pre_fired
    if pre_ns gt 0
      echo glitch_5ns_pre_ns = $&pre_ns
    end
  end
  if $width = 20n & measured
    echo glitch_20ns_eni_fell = $&eni_fell
    echo glitch_20ns_pre_fired = $&pre_fired
    if pre_ns gt 0
      echo glitch_20ns_pre_ns = $&pre_ns
    end
  end
  if $width = 100n & measured
    echo glitch_100ns_eni_fell = $&eni_fell
    echo glitch_100ns_pre_fired = $&pre_fired
    if pre_ns gt 0
      echo glitch_100ns_pre_ns = $&pre_ns
    end
  end
end

* summarize the sweep
echo glitch_rule_broken = $&broken
if falls gt 0 & worst_pre gt 0 & worst_pre lt 1e9
  echo glitch_worst_pre_ns = $&worst_pre
end
.endc
.end
