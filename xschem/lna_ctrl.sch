v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=ENI}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=ENB}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=PRE}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=PREB}
T {input buffer} -400 -90 0 0 0.3 0.3 {}
T {on in power-down, so minimum L is fine} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=en_inv}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {pulls en_inv down quickly for ENI} 620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l5 lab=en_inv}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {off in power-down, L=0.5 for leakage} 1180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 lab=en_inv}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l11 lab=en_buf}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l12 lab=VDD}
T {drives R1 and the M10 and M12 gates} 1740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l13 lab=en_buf}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l14 lab=en_inv}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l16 lab=VSS}
T {precharge delay} -400 170 0 0 0.3 0.3 {}
T {330k with C1 sets PRE near 300 ns} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R1 W=0.35 L=332 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l17 lab=en_buf}
C {devices/lab_pin.sym} 0 290 0 1 {name=l18 lab=del}
C {devices/lab_pin.sym} -20 260 0 0 {name=l19 lab=VSS}
T {1 pF delay capacitor} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 1 {name=l20 lab=del}
C {devices/lab_pin.sym} 560 290 0 1 {name=l21 lab=VSS}
T {empties C1 within a few ns while EN is low} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 260 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l22 lab=del}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l23 lab=en_inv}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1140 260 0 1 {name=l25 lab=VSS}
T {delay sensing} -400 430 0 0 0.3 0.3 {}
T {strong, puts the PRE threshold near 0.55 VDD} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l27 lab=del}
C {devices/lab_pin.sym} 20 550 0 1 {name=l28 lab=del_high_n}
C {devices/lab_pin.sym} 20 520 0 1 {name=l29 lab=VDD}
T {weak against M6, L=1} 620 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 490 0 1 {name=l30 lab=del_high_n}
C {devices/lab_pin.sym} 540 520 0 0 {name=l31 lab=del}
C {devices/lab_pin.sym} 580 550 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 580 520 0 1 {name=l33 lab=VSS}
T {weak, puts the ENI threshold near 0.3 VDD} 1180 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 520 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 490 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l35 lab=del}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l36 lab=del_low_n}
C {devices/lab_pin.sym} 1140 520 0 1 {name=l37 lab=VDD}
T {strong against M8, leaks little when off} 1740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l38 lab=del_low_n}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l39 lab=del}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l41 lab=VSS}
T {precharge pulse} -400 690 0 0 0.3 0.3 {}
T {on in power-down, raises pre_n when EN falls} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l43 lab=en_buf}
C {devices/lab_pin.sym} 20 810 0 1 {name=l44 lab=pre_n}
C {devices/lab_pin.sym} 20 780 0 1 {name=l45 lab=VDD}
T {ends PRE when DEL crosses, no V_DS in power-down} 620 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 780 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 750 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 540 780 0 0 {name=l47 lab=del_high_n}
C {devices/lab_pin.sym} 580 810 0 1 {name=l48 lab=pre_n}
C {devices/lab_pin.sym} 580 780 0 1 {name=l49 lab=VDD}
T {1 um stack starts PRE in under 1 ns} 1180 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 780 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l50 lab=pre_n}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l51 lab=en_buf}
C {devices/lab_pin.sym} 1140 810 0 1 {name=l52 lab=pre_mid}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l53 lab=VSS}
T {1 um stack starts PRE in under 1 ns} 1740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l54 lab=pre_mid}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l55 lab=del_high_n}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l57 lab=VSS}
T {precharge drivers} -400 950 0 0 0.3 0.3 {}
T {off in power-down, L=0.5, drives 200 fF in 1 ns} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l59 lab=pre_n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l60 lab=PRE}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l61 lab=VDD}
T {2 um ends PRE quickly} 620 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1040 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1010 0 1 {name=l62 lab=PRE}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l63 lab=pre_n}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l65 lab=VSS}
T {on in power-down, 2 um drives PREB} 1180 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1040 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1010 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1100 1040 0 0 {name=l67 lab=PRE}
C {devices/lab_pin.sym} 1140 1070 0 1 {name=l68 lab=PREB}
C {devices/lab_pin.sym} 1140 1040 0 1 {name=l69 lab=VDD}
T {1 um PREB pull-down} 1740 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 1 {name=l70 lab=PREB}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l71 lab=PRE}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l73 lab=VSS}
T {enable gate} -400 1210 0 0 0.3 0.3 {}
T {off in power-down, L=0.5, W=2 for a fast ENI} 60 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M18 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l75 lab=en_inv}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l76 lab=enable}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l77 lab=VDD}
T {off in power-down, L=0.5, holds enable until DEL is low} 620 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1300 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1270 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l79 lab=del_low_n}
C {devices/lab_pin.sym} 580 1330 0 1 {name=l80 lab=enable}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l81 lab=VDD}
T {1 um stack, the ENI fall is not critical} 1180 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1300 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1270 0 1 {name=l82 lab=enable}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l83 lab=en_inv}
C {devices/lab_pin.sym} 1140 1330 0 1 {name=l84 lab=enable_mid}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l85 lab=VSS}
T {1 um stack, the ENI fall is not critical} 1740 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l86 lab=enable_mid}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l87 lab=del_low_n}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1700 1300 0 1 {name=l89 lab=VSS}
T {enable drivers} -400 1470 0 0 0.3 0.3 {}
T {on in power-down, 2 um drives the M24 gate} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l91 lab=enable}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l92 lab=enable_n}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l93 lab=VDD}
T {1 um, on the ENI rise path} 620 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1560 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1530 0 1 {name=l94 lab=enable_n}
C {devices/lab_pin.sym} 540 1560 0 0 {name=l95 lab=enable}
C {devices/lab_pin.sym} 580 1590 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 580 1560 0 1 {name=l97 lab=VSS}
T {off in power-down, L=0.5, W=8 drives 300 fF well inside 5 ns} 1180 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1560 0 0 {name=M24 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1530 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1100 1560 0 0 {name=l99 lab=enable_n}
C {devices/lab_pin.sym} 1140 1590 0 1 {name=l100 lab=ENI}
C {devices/lab_pin.sym} 1140 1560 0 1 {name=l101 lab=VDD}
T {2 um ENI pull-down} 1740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l102 lab=ENI}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l103 lab=enable_n}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1700 1560 0 1 {name=l105 lab=VSS}
T {header gate driver} -400 1730 0 0 0.3 0.3 {}
T {lifts ENB and C2 quickly to cut the header, L=0.5 keeps its leakage off R2} 60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M26 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l107 lab=enable}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l108 lab=ENB}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l109 lab=VDD}
T {125k with C2 and the header gate sets the 20-50 ns VDDI ramp} 620 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1820 0 0 {name=R2 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1790 0 1 {name=l110 lab=ENB}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l111 lab=enb_pull}
C {devices/lab_pin.sym} 540 1820 0 0 {name=l112 lab=VSS}
T {0.4 pF swamps the unknown clamp load} 1180 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1820 0 0 {name=C2 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 1 {name=l113 lab=ENB}
C {devices/lab_pin.sym} 1120 1850 0 1 {name=l114 lab=VSS}
T {1 um switch, R2 sets the current} 1740 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l115 lab=enb_pull}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l116 lab=enable}
C {devices/lab_pin.sym} 1700 1850 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1700 1820 0 1 {name=l118 lab=VSS}
