v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=VDDI}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=VSSI}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=IREF}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=ENI}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=ENB}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=PREB}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=PRC}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=PRCB}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=JOIN}
C {devices/ipin.sym} -600 -70 0 0 {name=p12 lab=JOINB}
C {devices/ipin.sym} -600 -40 0 0 {name=p13 lab=PULL}
C {devices/ipin.sym} -600 -10 0 0 {name=p14 lab=PULLB}
C {devices/opin.sym} -600 20 0 0 {name=p15 lab=VBN}
C {devices/opin.sym} -600 50 0 0 {name=p16 lab=VBP}
C {devices/opin.sym} -600 80 0 0 {name=p17 lab=VB1}
C {devices/opin.sym} -600 110 0 0 {name=p18 lab=VBF}
C {devices/opin.sym} -600 140 0 0 {name=p19 lab=VBNS}
C {devices/opin.sym} -600 170 0 0 {name=p20 lab=VBPS}
C {devices/opin.sym} -600 200 0 0 {name=p21 lab=VBFS}
T {Reference} -600 90 0 0 0.3 0.3 {}
T {IREF switch, low threshold so it conducts at 0.8 V} -370 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 200 0 0 {name=MIN W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -420 200 0 0 {name=l2 lab=ENI}
C {devices/lab_pin.sym} -380 230 0 1 {name=l3 lab=ref}
C {devices/lab_pin.sym} -380 200 0 1 {name=l4 lab=VSS}
T {R unit diode, 10 uA, pin near 0.8 V} -30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 200 0 0 {name=MREF W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 170 0 1 {name=l5 lab=ref}
C {devices/lab_pin.sym} -80 200 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} -40 230 0 1 {name=l7 lab=VSSI}
C {devices/lab_pin.sym} -40 200 0 1 {name=l8 lab=VSS}
T {0.6 pF, shares the pin charge at wake-up} 310 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 200 0 0 {name=CREF model=cap_mim_m3_1 W=17.2 L=17.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l9 lab=ref}
C {devices/lab_pin.sym} 280 230 0 1 {name=l10 lab=VSSI}
T {VBP branch} -600 350 0 0 0.3 0.3 {}
T {two R unit sinks, 20 uA, to halve the diode mismatch} -370 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 460 0 0 {name=MSNK[1:0] W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 430 0 1 {name=l11 lab=pgate}
C {devices/lab_pin.sym} -420 460 0 0 {name=l12 lab=ref}
C {devices/lab_pin.sym} -380 490 0 1 {name=l13 lab=VSSI}
C {devices/lab_pin.sym} -380 460 0 1 {name=l14 lab=VSS}
T {P unit diode, four over four in series for the area of eight at 20 uA. Its V_SG is that of one unit at about 10.4 uA, which each M4 unit then carries.} -30 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 460 0 0 {name=MPDA[3:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 110 460 0 0 {name=MPDB[3:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 430 0 1 {name=l201 lab=pdmid}
C {devices/lab_pin.sym} 90 460 0 0 {name=l202 lab=pgate}
C {devices/lab_pin.sym} 130 490 0 1 {name=l203 lab=pgate}
C {devices/lab_pin.sym} 130 460 0 1 {name=l204 lab=VDD}
C {devices/lab_pin.sym} -40 430 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -80 460 0 0 {name=l16 lab=pgate}
C {devices/lab_pin.sym} -40 490 0 1 {name=l17 lab=pdmid}
C {devices/lab_pin.sym} -40 460 0 1 {name=l18 lab=VDD}
T {60k, tau 0.25 us with the core's gates} 310 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 280 460 0 0 {name=RBP W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 430 0 1 {name=l19 lab=pgate}
C {devices/lab_pin.sym} 280 490 0 1 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 260 460 0 0 {name=l21 lab=VSS}
T {0.8 pF, core adds about 3.3 pF} 650 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 460 0 0 {name=CBP model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 620 490 0 1 {name=l23 lab=VDD}
T {VBF branch} -600 610 0 0 0.3 0.3 {}
T {P units two over two like the diode, 10 uA into the F diode} -370 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 720 0 0 {name=MPFA[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -230 720 0 0 {name=MPFB[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -210 690 0 1 {name=l205 lab=pfmid}
C {devices/lab_pin.sym} -250 720 0 0 {name=l206 lab=pgate}
C {devices/lab_pin.sym} -210 750 0 1 {name=l207 lab=fbias}
C {devices/lab_pin.sym} -210 720 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} -380 690 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -420 720 0 0 {name=l25 lab=pgate}
C {devices/lab_pin.sym} -380 750 0 1 {name=l26 lab=pfmid}
C {devices/lab_pin.sym} -380 720 0 1 {name=l27 lab=VDD}
T {F unit diode, the M7 unit} -30 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 720 0 0 {name=MFD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 690 0 1 {name=l28 lab=fbias}
C {devices/lab_pin.sym} -80 720 0 0 {name=l29 lab=fbias}
C {devices/lab_pin.sym} -40 750 0 1 {name=l30 lab=VSSI}
C {devices/lab_pin.sym} -40 720 0 1 {name=l31 lab=VSS}
T {100k, tau 0.2 us with the core's gates} 310 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 280 720 0 0 {name=RBF W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 690 0 1 {name=l32 lab=fbias}
C {devices/lab_pin.sym} 280 750 0 1 {name=l33 lab=VBF}
C {devices/lab_pin.sym} 260 720 0 0 {name=l34 lab=VSS}
T {1.2 pF, core adds 0.8 pF} 650 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 720 0 0 {name=CBF model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 690 0 1 {name=l35 lab=VBF}
C {devices/lab_pin.sym} 620 750 0 1 {name=l36 lab=VSSI}
T {VBN branch} -600 870 0 0 0.3 0.3 {}
T {P units two over two like the diode, 10 uA into the N diode} -370 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 980 0 0 {name=MPBNA[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -230 980 0 0 {name=MPBNB[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -210 950 0 1 {name=l209 lab=pnmid}
C {devices/lab_pin.sym} -250 980 0 0 {name=l210 lab=pgate}
C {devices/lab_pin.sym} -210 1010 0 1 {name=l211 lab=nbias}
C {devices/lab_pin.sym} -210 980 0 1 {name=l212 lab=VDD}
C {devices/lab_pin.sym} -380 950 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -420 980 0 0 {name=l38 lab=pgate}
C {devices/lab_pin.sym} -380 1010 0 1 {name=l39 lab=pnmid}
C {devices/lab_pin.sym} -380 980 0 1 {name=l40 lab=VDD}
T {N unit diode, the M5 unit} -30 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 980 0 0 {name=MNB W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 950 0 1 {name=l41 lab=nbias}
C {devices/lab_pin.sym} -80 980 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} -40 1010 0 1 {name=l43 lab=VSSI}
C {devices/lab_pin.sym} -40 980 0 1 {name=l44 lab=VSS}
T {100k, tau 0.16 us with the core's gates} 310 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 280 980 0 0 {name=RBN W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 950 0 1 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 260 980 0 0 {name=l47 lab=VSS}
T {1.2 pF, core adds 0.4 pF} 650 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 980 0 0 {name=CBN model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 1 {name=l48 lab=VBN}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l49 lab=VSSI}
T {VB1 replica} -600 1130 0 0 0.3 0.3 {}
T {P units two over two like the diode, 10 uA into replica} -370 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1240 0 0 {name=MPB1A[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -230 1240 0 0 {name=MPB1B[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -210 1210 0 1 {name=l213 lab=p1mid}
C {devices/lab_pin.sym} -250 1240 0 0 {name=l214 lab=VBP}
C {devices/lab_pin.sym} -210 1270 0 1 {name=l215 lab=VB1}
C {devices/lab_pin.sym} -210 1240 0 1 {name=l216 lab=VDD}
C {devices/lab_pin.sym} -380 1210 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} -420 1240 0 0 {name=l51 lab=VBP}
C {devices/lab_pin.sym} -380 1270 0 1 {name=l52 lab=p1mid}
C {devices/lab_pin.sym} -380 1240 0 1 {name=l53 lab=VDD}
T {M1 scaled 1/31} -30 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 1240 0 0 {name=MR W=4.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 1210 0 1 {name=l54 lab=VB1}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l55 lab=VB1}
C {devices/lab_pin.sym} -40 1270 0 1 {name=l56 lab=rsource}
C {devices/lab_pin.sym} -40 1240 0 1 {name=l57 lab=VSS}
T {48k, RFIN near 0.5 V} 310 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 280 1240 0 0 {name=RR W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l58 lab=rsource}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l59 lab=VSSI}
C {devices/lab_pin.sym} 260 1240 0 0 {name=l60 lab=VSS}
T {0.4 pF, RF ground for the 20k} 650 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1240 0 0 {name=CB1 model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1210 0 1 {name=l61 lab=VB1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l62 lab=VSSI}
T {Power-down clamps} -600 1390 0 0 0.3 0.3 {}
T {VBN clamp, holds leakage only} -370 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1500 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1470 0 1 {name=l63 lab=VBN}
C {devices/lab_pin.sym} -420 1500 0 0 {name=l64 lab=ENB}
C {devices/lab_pin.sym} -380 1530 0 1 {name=l65 lab=vbnclamp}
C {devices/lab_pin.sym} -380 1500 0 1 {name=l66 lab=VSS}
T {releases at PRE, ENB is slow} -30 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 1500 0 0 {name=MCN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 1470 0 1 {name=l67 lab=vbnclamp}
C {devices/lab_pin.sym} -80 1500 0 0 {name=l68 lab=PREB}
C {devices/lab_pin.sym} -40 1530 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} -40 1500 0 1 {name=l70 lab=VSS}
T {VB1 clamp, holds leakage only} 310 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1500 0 0 {name=MC11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l71 lab=VB1}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l72 lab=ENB}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l73 lab=vb1clamp}
C {devices/lab_pin.sym} 300 1500 0 1 {name=l74 lab=VSS}
T {releases at PRE, ENB is slow} 650 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1500 0 0 {name=MC12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1470 0 1 {name=l75 lab=vb1clamp}
C {devices/lab_pin.sym} 600 1500 0 0 {name=l76 lab=PREB}
C {devices/lab_pin.sym} 640 1530 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 640 1500 0 1 {name=l78 lab=VSS}
T {VBF clamp, holds leakage only} 990 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=MCF1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l79 lab=VBF}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l80 lab=ENB}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l81 lab=vbfclamp}
C {devices/lab_pin.sym} 980 1500 0 1 {name=l82 lab=VSS}
T {releases at PRE, ENB is slow} 1330 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=MCF2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l83 lab=vbfclamp}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l84 lab=PREB}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l86 lab=VSS}
T {VBP clamp, L 0.5 for low leakage} 1670 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1500 0 0 {name=MCP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1470 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l88 lab=ENI}
C {devices/lab_pin.sym} 1660 1530 0 1 {name=l89 lab=VBP}
C {devices/lab_pin.sym} 1660 1500 0 1 {name=l90 lab=VDD}
T {VBP precharge} -600 1650 0 0 0.3 0.3 {}
T {gate switch, no DC drop} -370 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1760 0 0 {name=MGN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1730 0 1 {name=l91 lab=ref}
C {devices/lab_pin.sym} -420 1760 0 0 {name=l92 lab=PRC}
C {devices/lab_pin.sym} -380 1790 0 1 {name=l93 lab=pregate}
C {devices/lab_pin.sym} -380 1760 0 1 {name=l94 lab=VSS}
T {gate switch, no DC drop} -30 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 1760 0 0 {name=MGP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 1730 0 1 {name=l95 lab=ref}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l96 lab=PRCB}
C {devices/lab_pin.sym} -40 1790 0 1 {name=l97 lab=pregate}
C {devices/lab_pin.sym} -40 1760 0 1 {name=l98 lab=VDD}
T {holds the R unit copy off} 310 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1760 0 0 {name=MGD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1730 0 1 {name=l99 lab=pregate}
C {devices/lab_pin.sym} 260 1760 0 0 {name=l100 lab=PRCB}
C {devices/lab_pin.sym} 300 1790 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 300 1760 0 1 {name=l102 lab=VSS}
T {10 copies of the F unit reference, 0.1 mA} 650 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1760 0 0 {name=MNC[9:0] W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l103 lab=vbppre}
C {devices/lab_pin.sym} 600 1760 0 0 {name=l104 lab=vbfref}
C {devices/lab_pin.sym} 640 1790 0 1 {name=l105 lab=VSSI}
C {devices/lab_pin.sym} 640 1760 0 1 {name=l106 lab=VSS}
T {upper half of five MPD copies, 20 over 20 P units} 990 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1760 0 0 {name=MCA[19:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l302 lab=vbppre}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l303 lab=vbppremid}
C {devices/lab_pin.sym} 980 1760 0 1 {name=l304 lab=VDD}
T {weak, turns the copies off after PRC} 1330 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1760 0 0 {name=MPU W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l112 lab=PRC}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l113 lab=vbppre}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=l114 lab=VDD}
T {VBP precharge switch, L 0.5 for low leakage} 1670 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1760 0 0 {name=MTN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1730 0 1 {name=l115 lab=vbppre}
C {devices/lab_pin.sym} 1620 1760 0 0 {name=l116 lab=PRC}
C {devices/lab_pin.sym} 1660 1790 0 1 {name=l117 lab=VBP}
C {devices/lab_pin.sym} 1660 1760 0 1 {name=l118 lab=VSS}
T {VBP precharge switch, L 0.5 for low leakage} 2010 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1760 0 0 {name=MTP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1730 0 1 {name=l119 lab=vbppre}
C {devices/lab_pin.sym} 1960 1760 0 0 {name=l120 lab=PRCB}
C {devices/lab_pin.sym} 2000 1790 0 1 {name=l121 lab=VBP}
C {devices/lab_pin.sym} 2000 1760 0 1 {name=l122 lab=VDD}
T {lower half, so vbppre is the V_SG of MPD at 20 uA} 2350 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 1760 0 0 {name=MCB[19:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1730 0 1 {name=l305 lab=vbppremid}
C {devices/lab_pin.sym} 2300 1760 0 0 {name=l306 lab=vbppre}
C {devices/lab_pin.sym} 2340 1790 0 1 {name=l307 lab=vbppre}
C {devices/lab_pin.sym} 2340 1760 0 1 {name=l308 lab=VDD}
T {VBN precharge} -600 1910 0 0 0.3 0.3 {}
T {five MPBN copies, 10 over 10 P units on pgate} -370 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 2020 0 0 {name=MQNA[9:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1990 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} -420 2020 0 0 {name=l310 lab=pgate}
C {devices/lab_pin.sym} -380 2050 0 1 {name=l311 lab=vbnpremid}
C {devices/lab_pin.sym} -380 2020 0 1 {name=l312 lab=VDD}
T {5 N unit diodes at the MNB current} -30 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 2020 0 0 {name=MNN[4:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 1990 0 1 {name=l127 lab=vbnpre}
C {devices/lab_pin.sym} -80 2020 0 0 {name=l128 lab=vbnpre}
C {devices/lab_pin.sym} -40 2050 0 1 {name=l129 lab=VSSI}
C {devices/lab_pin.sym} -40 2020 0 1 {name=l130 lab=VSS}
T {VBN precharge switch, wide for 1.62 V} 310 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2020 0 0 {name=MTNN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1990 0 1 {name=l131 lab=vbnpre}
C {devices/lab_pin.sym} 260 2020 0 0 {name=l132 lab=PRC}
C {devices/lab_pin.sym} 300 2050 0 1 {name=l133 lab=VBN}
C {devices/lab_pin.sym} 300 2020 0 1 {name=l134 lab=VSS}
T {VBN precharge switch, wide for 1.62 V} 650 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2020 0 0 {name=MTNP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1990 0 1 {name=l135 lab=vbnpre}
C {devices/lab_pin.sym} 600 2020 0 0 {name=l136 lab=PRCB}
C {devices/lab_pin.sym} 640 2050 0 1 {name=l137 lab=VBN}
C {devices/lab_pin.sym} 640 2020 0 1 {name=l138 lab=VDD}
T {lower half, 50 uA} 990 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2020 0 0 {name=MQNB[9:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1990 0 1 {name=l313 lab=vbnpremid}
C {devices/lab_pin.sym} 940 2020 0 0 {name=l314 lab=pgate}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l315 lab=vbnpresw}
C {devices/lab_pin.sym} 980 2020 0 1 {name=l316 lab=VDD}
T {stops the copies after PRC, wide so the stacks keep their V_SD} 1330 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2020 0 0 {name=MQNS W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1990 0 1 {name=l317 lab=vbnpresw}
C {devices/lab_pin.sym} 1280 2020 0 0 {name=l318 lab=PRCB}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l319 lab=vbnpre}
C {devices/lab_pin.sym} 1320 2020 0 1 {name=l320 lab=VDD}
T {VB1 precharge} -600 2170 0 0 0.3 0.3 {}
T {16 MPB1 copies, 32 over 32 P units on vbppre} -370 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 2280 0 0 {name=MQA[31:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 2250 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} -420 2280 0 0 {name=l322 lab=vbppre}
C {devices/lab_pin.sym} -380 2310 0 1 {name=l323 lab=vb1premid}
C {devices/lab_pin.sym} -380 2280 0 1 {name=l324 lab=VDD}
T {16 replica units} -30 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 2280 0 0 {name=MR1[15:0] W=4.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 2250 0 1 {name=l143 lab=vb1pre}
C {devices/lab_pin.sym} -80 2280 0 0 {name=l144 lab=vb1pre}
C {devices/lab_pin.sym} -40 2310 0 1 {name=l145 lab=rsourcepre}
C {devices/lab_pin.sym} -40 2280 0 1 {name=l146 lab=VSS}
T {16 units, the same as RR} 310 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 280 2280 0 0 {name=RR1[15:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 2250 0 1 {name=l147 lab=rsourcepre}
C {devices/lab_pin.sym} 280 2310 0 1 {name=l148 lab=VSSI}
C {devices/lab_pin.sym} 260 2280 0 0 {name=l149 lab=VSS}
T {VB1 precharge switch, keeps driver under 2k} 650 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2280 0 0 {name=MT1N W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2250 0 1 {name=l150 lab=vb1pre}
C {devices/lab_pin.sym} 600 2280 0 0 {name=l151 lab=PRC}
C {devices/lab_pin.sym} 640 2310 0 1 {name=l152 lab=VB1}
C {devices/lab_pin.sym} 640 2280 0 1 {name=l153 lab=VSS}
T {VB1 precharge switch, keeps driver under 2k} 990 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2280 0 0 {name=MT1P W=32 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2250 0 1 {name=l154 lab=vb1pre}
C {devices/lab_pin.sym} 940 2280 0 0 {name=l155 lab=PRCB}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l156 lab=VB1}
C {devices/lab_pin.sym} 980 2280 0 1 {name=l157 lab=VDD}
T {lower half, 0.16 mA} 1330 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2280 0 0 {name=MQB[31:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2250 0 1 {name=l325 lab=vb1premid}
C {devices/lab_pin.sym} 1280 2280 0 0 {name=l326 lab=vbppre}
C {devices/lab_pin.sym} 1320 2310 0 1 {name=l327 lab=vb1pre}
C {devices/lab_pin.sym} 1320 2280 0 1 {name=l328 lab=VDD}
T {VBF precharge} -600 2430 0 0 0.3 0.3 {}
T {three MPF copies, 6 over 6 P units on pgate} -370 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 2540 0 0 {name=MQFA[5:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 2510 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} -420 2540 0 0 {name=l330 lab=pgate}
C {devices/lab_pin.sym} -380 2570 0 1 {name=l331 lab=vbfpremid}
C {devices/lab_pin.sym} -380 2540 0 1 {name=l332 lab=VDD}
T {3 F unit diodes at the MFD current} -30 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 2540 0 0 {name=MFF[2:0] W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 2510 0 1 {name=l162 lab=vbfpre}
C {devices/lab_pin.sym} -80 2540 0 0 {name=l163 lab=vbfpre}
C {devices/lab_pin.sym} -40 2570 0 1 {name=l164 lab=VSSI}
C {devices/lab_pin.sym} -40 2540 0 1 {name=l165 lab=VSS}
T {VBF precharge switch, wide for 1.62 V} 310 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2540 0 0 {name=MTFN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2510 0 1 {name=l166 lab=vbfpre}
C {devices/lab_pin.sym} 260 2540 0 0 {name=l167 lab=PRC}
C {devices/lab_pin.sym} 300 2570 0 1 {name=l168 lab=VBF}
C {devices/lab_pin.sym} 300 2540 0 1 {name=l169 lab=VSS}
T {VBF precharge switch, wide for 1.62 V} 650 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2540 0 0 {name=MTFP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2510 0 1 {name=l170 lab=vbfpre}
C {devices/lab_pin.sym} 600 2540 0 0 {name=l171 lab=PRCB}
C {devices/lab_pin.sym} 640 2570 0 1 {name=l172 lab=VBF}
C {devices/lab_pin.sym} 640 2540 0 1 {name=l173 lab=VDD}
T {lower half, 30 uA} 990 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2540 0 0 {name=MQFB[5:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2510 0 1 {name=l333 lab=vbfpremid}
C {devices/lab_pin.sym} 940 2540 0 0 {name=l334 lab=pgate}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l335 lab=vbfpresw}
C {devices/lab_pin.sym} 980 2540 0 1 {name=l336 lab=VDD}
T {stops the copies after PRC, wide so the stacks keep their V_SD} 1330 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2540 0 0 {name=MQFS W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2510 0 1 {name=l337 lab=vbfpresw}
C {devices/lab_pin.sym} 1280 2540 0 0 {name=l338 lab=PRCB}
C {devices/lab_pin.sym} 1320 2570 0 1 {name=l339 lab=vbfpre}
C {devices/lab_pin.sym} 1320 2540 0 1 {name=l340 lab=VDD}
T {Precharge reference} -600 2690 0 0 0.3 0.3 {}
T {R unit copy, 10 uA while PRC is high} -370 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 2800 0 0 {name=MNRR W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 2770 0 1 {name=l341 lab=vbpref}
C {devices/lab_pin.sym} -420 2800 0 0 {name=l342 lab=pregate}
C {devices/lab_pin.sym} -380 2830 0 1 {name=l343 lab=VSSI}
C {devices/lab_pin.sym} -380 2800 0 1 {name=l344 lab=VSS}
T {P diode two over two, like MPBN} -30 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 2800 0 0 {name=MPQA[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 2770 0 1 {name=l345 lab=VDD}
C {devices/lab_pin.sym} -80 2800 0 0 {name=l346 lab=vbpref}
C {devices/lab_pin.sym} -40 2830 0 1 {name=l347 lab=vbprefmid}
C {devices/lab_pin.sym} -40 2800 0 1 {name=l348 lab=VDD}
T {lower half of the diode} 310 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 2800 0 0 {name=MPQB[1:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 1 {name=l349 lab=vbprefmid}
C {devices/lab_pin.sym} 260 2800 0 0 {name=l350 lab=vbpref}
C {devices/lab_pin.sym} 300 2830 0 1 {name=l351 lab=vbpref}
C {devices/lab_pin.sym} 300 2800 0 1 {name=l352 lab=VDD}
T {two copies, 20 uA into the F diodes} 650 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2800 0 0 {name=MPRA[3:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2770 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 600 2800 0 0 {name=l354 lab=vbpref}
C {devices/lab_pin.sym} 640 2830 0 1 {name=l355 lab=vbfrefmid}
C {devices/lab_pin.sym} 640 2800 0 1 {name=l356 lab=VDD}
T {lower half of the copies} 990 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2800 0 0 {name=MPRB[3:0] W=8 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2770 0 1 {name=l357 lab=vbfrefmid}
C {devices/lab_pin.sym} 940 2800 0 0 {name=l358 lab=vbpref}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l359 lab=vbfref}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l360 lab=VDD}
T {F unit diodes, the geometry of MNC} 1330 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2800 0 0 {name=MFR[1:0] W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2770 0 1 {name=l361 lab=vbfref}
C {devices/lab_pin.sym} 1280 2800 0 0 {name=l362 lab=vbfref}
C {devices/lab_pin.sym} 1320 2830 0 1 {name=l363 lab=VSSI}
C {devices/lab_pin.sym} 1320 2800 0 1 {name=l364 lab=VSS}
T {holds MNC off after PRC} 1670 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2800 0 0 {name=MFRD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2770 0 1 {name=l365 lab=vbfref}
C {devices/lab_pin.sym} 1620 2800 0 0 {name=l366 lab=PRCB}
C {devices/lab_pin.sym} 1660 2830 0 1 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 1660 2800 0 1 {name=l368 lab=VSS}
T {Switched gate lines} -600 3090 0 0 0.3 0.3 {}
T {joins VBPS to VBP in full power} -370 3220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 3180 0 0 {name=MSPN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 3150 0 1 {name=l217 lab=VBP}
C {devices/lab_pin.sym} -420 3180 0 0 {name=l218 lab=JOIN}
C {devices/lab_pin.sym} -380 3210 0 1 {name=l219 lab=VBPS}
C {devices/lab_pin.sym} -380 3180 0 1 {name=l220 lab=VSS}
T {joins VBPS to VBP in full power} -30 3220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 3180 0 0 {name=MSPP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 3150 0 1 {name=l221 lab=VBP}
C {devices/lab_pin.sym} -80 3180 0 0 {name=l222 lab=JOINB}
C {devices/lab_pin.sym} -40 3210 0 1 {name=l223 lab=VBPS}
C {devices/lab_pin.sym} -40 3180 0 1 {name=l224 lab=VDD}
T {holds the 44 M4S gates at VDD in low power} 310 3220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 3180 0 0 {name=MSPU W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 3150 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 260 3180 0 0 {name=l226 lab=PULLB}
C {devices/lab_pin.sym} 300 3210 0 1 {name=l227 lab=VBPS}
C {devices/lab_pin.sym} 300 3180 0 1 {name=l228 lab=VDD}
T {joins VBNS to VBN in full power} -370 3480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 3440 0 0 {name=MSNN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 3410 0 1 {name=l229 lab=VBN}
C {devices/lab_pin.sym} -420 3440 0 0 {name=l230 lab=JOIN}
C {devices/lab_pin.sym} -380 3470 0 1 {name=l231 lab=VBNS}
C {devices/lab_pin.sym} -380 3440 0 1 {name=l232 lab=VSS}
T {joins VBNS to VBN in full power} -30 3480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 3440 0 0 {name=MSNP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 3410 0 1 {name=l233 lab=VBN}
C {devices/lab_pin.sym} -80 3440 0 0 {name=l234 lab=JOINB}
C {devices/lab_pin.sym} -40 3470 0 1 {name=l235 lab=VBNS}
C {devices/lab_pin.sym} -40 3440 0 1 {name=l236 lab=VDD}
T {holds the 6 M5S gates at VSS in low power} 310 3480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 3440 0 0 {name=MSND W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 3410 0 1 {name=l237 lab=VBNS}
C {devices/lab_pin.sym} 260 3440 0 0 {name=l238 lab=PULL}
C {devices/lab_pin.sym} 300 3470 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 300 3440 0 1 {name=l240 lab=VSS}
T {joins VBFS to VBF in full power} -370 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 3700 0 0 {name=MSFN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 3670 0 1 {name=l241 lab=VBF}
C {devices/lab_pin.sym} -420 3700 0 0 {name=l242 lab=JOIN}
C {devices/lab_pin.sym} -380 3730 0 1 {name=l243 lab=VBFS}
C {devices/lab_pin.sym} -380 3700 0 1 {name=l244 lab=VSS}
T {joins VBFS to VBF in full power} -30 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 3700 0 0 {name=MSFP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 3670 0 1 {name=l245 lab=VBF}
C {devices/lab_pin.sym} -80 3700 0 0 {name=l246 lab=JOINB}
C {devices/lab_pin.sym} -40 3730 0 1 {name=l247 lab=VBFS}
C {devices/lab_pin.sym} -40 3700 0 1 {name=l248 lab=VDD}
T {holds the 19 M7S gates at VSS in low power} 310 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 3700 0 0 {name=MSFD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 3670 0 1 {name=l249 lab=VBFS}
C {devices/lab_pin.sym} 260 3700 0 0 {name=l250 lab=PULL}
C {devices/lab_pin.sym} 300 3730 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 300 3700 0 1 {name=l252 lab=VSS}
