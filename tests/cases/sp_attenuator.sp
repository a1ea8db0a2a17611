* 3 dB resistive pi attenuator between 50 ohm ports

vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
rshunt1 p1 0 292.4
rseries p1 p2 17.61
rshunt2 p2 0 292.4
.temp 27

.control
set num_threads=1
set filetype=ascii
sp lin 21 300e6 500e6 1
write sp_attenuator.raw S_1_1 S_1_2 S_2_1 S_2_2 NFmin SOpt Rn
.endc
.end
