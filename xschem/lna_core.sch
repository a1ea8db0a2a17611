v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VDDI}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=VSSI}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=RFIN}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=RFOUT}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=VB1}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=PRE}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=PRC}
C {devices/ipin.sym} -400 -270 0 0 {name=p12 lab=PRCB}
C {devices/ipin.sym} -400 -240 0 0 {name=p13 lab=VBF}
C {devices/ipin.sym} -400 -210 0 0 {name=p14 lab=VBNS}
C {devices/ipin.sym} -400 -180 0 0 {name=p15 lab=VBPS}
C {devices/ipin.sym} -400 -150 0 0 {name=p16 lab=VBFS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=148 L=0.15 nf=37 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=RFIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=G1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {gm1 about 5 mS at 0.3 mA, 4 um fingers contacted at both ends} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RL W=1.41 L=4.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=VDDI}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=D1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {3 squares, 0.45 V drop, gain traded for IIP3} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5[24:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l8 lab=RFIN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=VSSI}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l11 lab=VSS}
T {25 sink units on VBN, on in both modes} 760 -20 0 0 0.2 0.2 {}
T {L=2 keeps gm5 low for noise} 760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CIN model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l12 lab=XIN}
C {devices/lab_pin.sym} 0 330 0 1 {name=l13 lab=RFIN}
T {27 pF in 15 units, 20x inverter input, bottom plate on RFIN} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 W=360 L=0.15 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l14 lab=XOUT}
C {devices/lab_pin.sym} 420 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 lab=XIN}
C {devices/lab_pin.sym} 420 300 0 1 {name=l17 lab=VSS}
T {weak inversion, gm about 15 mS, 4 um fingers} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M3 W=480 L=0.15 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l18 lab=TOP}
C {devices/lab_pin.sym} 720 330 0 1 {name=l19 lab=XOUT}
C {devices/lab_pin.sym} 680 300 0 0 {name=l20 lab=XIN}
C {devices/lab_pin.sym} 720 300 0 1 {name=l21 lab=TOP}
T {well on TOP, gm about 11 mS, 4 um fingers} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RF W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l22 lab=XOUT}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l23 lab=XIN}
C {devices/lab_pin.sym} 980 300 0 0 {name=l24 lab=VSS}
T {20 k self-bias, 1 MHz corner} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=ROUT W=5.73 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l25 lab=XOUT}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l26 lab=XR}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l27 lab=VSS}
T {1.4 squares, holds A near 4} 1340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=COUT model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l28 lab=XR}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l29 lab=VSS}
T {14 pF in 8 units, AC ground for ROUT} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MFN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l61 lab=XIN}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l62 lab=XOUT}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l63 lab=PRE}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l64 lab=VSS}
T {precharge switch across RF, nfet alone since XIN sits near 0.7 V, 4 um} 1960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4[39:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=TOP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l35 lab=VDD}
T {40 source units on VBP, on in both modes, L 0.75 for output resistance} 60 580 0 0 0.2 0.2 {}
T {source on VDD keeps the header drop out of the stack} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CTOP model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l36 lab=TOP}
C {devices/lab_pin.sym} 400 630 0 1 {name=l37 lab=VSS}
T {20 pF in 11 units, 20 ohm at 403 MHz} 440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l38 lab=G1}
C {devices/lab_pin.sym} 700 630 0 1 {name=l39 lab=XOUT}
T {5.4 pF in 3 units, bottom plate on XOUT} 740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RG W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l40 lab=VB1}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l41 lab=G1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l42 lab=VSS}
T {20 k gate bias} 1040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MPN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l43 lab=G1}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l44 lab=VB1}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l45 lab=PRC}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l46 lab=VSS}
T {shorts RG at EN and LP edges} 1360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l47 lab=VB1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l48 lab=G1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l49 lab=PRCB}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l50 lab=VDD}
T {shorts RG at EN and LP edges} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M6 W=120 L=0.15 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l51 lab=VDDI}
C {devices/lab_pin.sym} 20 930 0 1 {name=l52 lab=RFOUT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l53 lab=D1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l54 lab=VSS}
T {low-threshold follower lifts RFOUT for the sink at 1.62 V} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M7[14:0] W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l55 lab=RFOUT}
C {devices/lab_pin.sym} 420 930 0 1 {name=l56 lab=VSSI}
C {devices/lab_pin.sym} 380 900 0 0 {name=l57 lab=VBF}
C {devices/lab_pin.sym} 420 900 0 1 {name=l58 lab=VSS}
T {15 low-overdrive units on VBF, on in both modes, saturated at 0.2 V} 460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=CDEC model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 1 {name=l59 lab=VDDI}
C {devices/lab_pin.sym} 700 930 0 1 {name=l60 lab=VSS}
T {11 pF VDDI decoupling in 6 units} 740 880 0 0 0.2 0.2 {}
T {Low-power switched units} -400 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M4S[43:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=VBPS}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 lab=TOP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=VDD}
T {44 source units on VBPS, off in low power} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M5S[5:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l69 lab=RFIN}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l70 lab=VBNS}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l71 lab=VSSI}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l72 lab=VSS}
T {6 sink units on VBNS, off in low power} 760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M7S[18:0] W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l73 lab=RFOUT}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l74 lab=VBFS}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l75 lab=VSSI}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l76 lab=VSS}
T {19 follower sink units on VBFS, off in low power} 1360 1180 0 0 0.2 0.2 {}
