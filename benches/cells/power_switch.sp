* lna_power switch resistance and leakage

.param iload=0.5m

* pass 0.5 mA through each switch
vdd vdd 0 {vdd}
xon vdd vddi_on 0 vssi_on vdd 0 lna_power
iheader vddi_on 0 {iload}
ifooter vdd vssi_on {iload}

* hold each switch off at V_DS = VDD
vdd_h vdd_h 0 {vdd}
vdd_f vdd_f 0 {vdd}
xoff vdd_h 0 0 vdd_f 0 vdd_h lna_power

.control
set num_threads=1
tran 10n 2u

* sample late in the run
echo measuring switches
let header_drop = -1
let footer_drop = -1
let header_leak = -1
let footer_leak = -1
let header_supply = -i(vdd_h)
let footer_supply = -i(vdd_f)
let header_node = v(vdd) - v(vddi_on)
meas tran header_drop find header_node at=1.9u
meas tran footer_drop find v(vssi_on) at=1.9u
meas tran header_leak find header_supply at=1.9u
meas tran footer_leak find footer_supply at=1.9u

* print only what was measured
if header_drop gt 0
  let header_drop_mv = header_drop * 1e3
  let header_ron_ohm = header_drop / 0.5m
  echo header_drop_mv = $&header_drop_mv
  echo header_ron_ohm = $&header_ron_ohm
end
if footer_drop gt 0
  let footer_drop_mv = footer_drop * 1e3
  let footer_ron_ohm = footer_drop / 0.5m
  echo footer_drop_mv = $&footer_drop_mv
  echo footer_ron_ohm = $&footer_ron_ohm
end
if header_leak gt 0
  let header_leak_na = header_leak * 1e9
  echo header_leak_na = $&header_leak_na
end
if footer_leak gt 0
  let footer_leak_na = footer_leak * 1e9
  echo footer_leak_na = $&footer_leak_na
end
.endc
.end
