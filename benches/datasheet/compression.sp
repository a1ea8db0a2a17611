* pumice-boost single-tone compression

.include benches/environment.spice
vsupply vdd_source 0 {vdd}
ven enable_source 0 {vdd}
.param lp=0
vlp lp_source 0 {lp*vdd}
.param tone_emf=6.325m
vport port_source 0 sin(0 {tone_emf} 403e6)

.control
set num_threads=1
save v(rfin) v(baseband)

* available power per level in dBm below 0, from -40 to -10 dBm
foreach loss 40 34 30 28 26 24 22 20 18 16 14 12 10
  let emf = sqrt(8*50*1e-3*10^(-$loss/10))
  alterparam tone_emf = $&emf
  reset
  tran 40p 0.6u 0 40p

  * fundamental at the baseband load over the last 100 periods, against the source EMF
  let phase = 2*pi*403e6*time
  let inphase = v(baseband)*cos(phase)
  let quadrature = v(baseband)*sin(phase)
  meas tran inphase_area integ inphase from=351.86n to=0.6u
  meas tran quadrature_area integ quadrature from=351.86n to=0.6u
  let amplitude = 2*sqrt(inphase_area^2 + quadrature_area^2)/(0.6u - 351.86n)
  let gain = db(amplitude/emf)
  echo "gain_m{$loss}_db = $&gain"
end
.endc
.end
