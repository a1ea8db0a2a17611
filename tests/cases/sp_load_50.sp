* matched load on port 1

vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
rload p1 0 50
rtermination p2 0 50

.control
set num_threads=1
set filetype=ascii
sp lin 21 300e6 500e6
write sp_load_50.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
