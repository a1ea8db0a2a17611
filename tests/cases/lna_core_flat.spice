* lna_core with the flat device names of an extraction
.subckt lna_core VDD VDDI VSS VSSI RFIN RFOUT VBN VBP VB1 PRE PRC PRCB VBF VBNS VBPS VBFS
X0 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
X1 RFIN G1 D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
X2 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
X3 XOUT XIN TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
X4 TOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.75 nf=1
X5 TOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.75 nf=1
X6 RFIN VBN VSSI VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
X7 VDDI D1 RFOUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
X8 RFOUT VBF VSSI VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
X9 D1 VDDI VSS sky130_fd_pr__res_high_po w=1.41 l=4.23
X10 XIN XOUT VSS sky130_fd_pr__res_high_po w=0.35 l=21
X11 G1 VB1 VSS sky130_fd_pr__res_high_po w=0.35 l=21
X12 XR XOUT VSS sky130_fd_pr__res_high_po w=5.73 l=8
X13 G1 PRC VB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
X14 G1 PRCB VB1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
X15 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X16 G1 XOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X17 XIN RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X18 RFIN VBN VSSI VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
X19 TOP VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.75 nf=1
X20 VSSI VBNS RFIN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
X21 RFOUT VBFS VSSI VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
.ends
