* lna_core inverter gain with replica bias

* supplies and replica bias units, one of each array
vsupply vdd 0 {vdd}
rheader vdd vddi 2
vfooter vssi 0 0
vpre pre 0 0
vprcb prcb 0 {vdd}
ivbp vbp 0 9.6u
xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ivbn vdd vbn 9.55u
xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivbf vdd vbf 10u
xvbf vbf vbf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvb1 vb1 vb1 replica_source 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ivb1 vdd vb1 8u
vreplica replica_source 0 0.3

* 50 ohm port through the DC block, follower into the mixer cap
vport port_source 0 dc 0 ac 1
rport port_source port 50
cblock port rfin 100p
cload rfout 0 2p

* core in full power, switched lines on their main lines and the R_G switch open
xcore vdd vddi 0 vssi rfin rfout vbn vbp vb1 pre pre prcb vbf vbn vbp vbf lna_core

.control
set num_threads=1
op
print v(rfin) v(xcore.xin) v(xcore.xout) v(xcore.top) v(xcore.d1) v(rfout) i(vsupply)
ac lin 1 403e6 403e6
let inverter_gain = mag(v(xcore.xout)/v(xcore.xin))
echo "inverter_gain = $&inverter_gain"
.endc
.end
