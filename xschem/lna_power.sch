v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -230 0 0 {name=p2 lab=VDDI}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -300 -170 0 0 {name=p4 lab=VSSI}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=ENI}
C {devices/ipin.sym} -300 -110 0 0 {name=p6 lab=ENB}
T {header, 52 um in 4 fingers holds the ss_cold drop to 45 mV at 0.5 mA (32 um gives about 75 mV)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=52 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDDI}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {footer, 24 um holds the drop under 24 mV at 0.5 mA at every corner} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=VSSI}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=ENI}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
