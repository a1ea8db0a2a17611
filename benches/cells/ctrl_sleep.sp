* lna_ctrl power-down current

.option abstol=1e-15

* power the cell
vctrl vdd_ctrl 0 {vdd}

* drive EN from a 1.8 V source through 500 ohm
ven en_source 0 pwl(0 0 1u 0 1.001u 1.8 2u 1.8 2.001u 0)
ren en_source en 500

* place the cell, with the header gate lumped into the ENB load
* LP held low, the full-power mode
vlp lp 0 0
xctrl vdd_ctrl 0 en lp eni enb pre preb prc prcb join joinb pull pullb lna_ctrl
ceni eni 0 300f
cenb enb 0 150f
cpre pre 0 200f
cpreb preb 0 200f
cprc prc 0 200f
cprcb prcb 0 200f

.control
set num_threads=1
tran 0.1n 6u 0 1n

* average the current before and after a wake cycle
echo measuring power-down current
let ictrl = -i(vctrl)
let first_pd = -1
let last_pd = -1
meas tran first_pd avg ictrl from=0.2u to=0.9u
meas tran last_pd avg ictrl from=4u to=6u

* print only what was measured
if first_pd gt 0
  let ctrl_pd_first_na = first_pd * 1e9
  echo ctrl_pd_first_na = $&ctrl_pd_first_na
end
if last_pd gt 0
  let ctrl_pd_na = last_pd * 1e9
  echo ctrl_pd_na = $&ctrl_pd_na
end
.endc
.end
