* test environment of the IP

* supply through 1 ohm; vsupply is defined by each testbench
rsupply vdd_source vdd 1

* enable through 500 ohm; ven is defined by each testbench
renable enable_source en 500

* low-power select through 500 ohm; vlp is defined by each testbench from its lp (0 or 1)
rlowpower lp_source lp 500

* reference output stage: a pfet mirror from VDD into IREF, switched with the enable source
* The mirror's diode runs from a copy of VDD, so only the 10 uA output is drawn from the measured supply.
ereference reference_supply 0 vdd 0 1
greference reference_gate 0 enable_source 0 {10u/vdd}
xreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreference iref reference_gate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
rref vdd iref 10meg
cref vdd iref 1p

* 50 ohm port, 100 pF DC block, pad; vport is defined by each testbench
rport port_source port 50
cblock port rfin 100p
cpad rfin 0 0.2p

* device under test
.include spice/pumice_boost.spice
xdut vdd 0 rfin rfout en iref lp pumice_boost

* passive mixer held on into the baseband load
xcmix mix rfout sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xswitch1 mix vdd baseband 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch2 mix vdd baseband 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rbaseband baseband 0 1k
