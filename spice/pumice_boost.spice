* pumice-boost top level

.subckt pumice_boost VDD VSS RFIN RFOUT EN IREF LP

* blocks
xcore VDD VDDI VSS VSSI RFIN RFOUT VBN VBP VB1 PRE PRC PRCB VBF VBNS VBPS VBFS lna_core
xbias VDD VDDI VSS VSSI IREF ENI ENB PREB PRC PRCB JOIN JOINB PULL PULLB VBN VBP VB1 VBF VBNS VBPS VBFS lna_bias
xctrl VDD VSS EN LP ENI ENB PRE PREB PRC PRCB JOIN JOINB PULL PULLB lna_ctrl
xpower VDD VDDI VSS VSSI ENI ENB lna_power

* estimated wire loads between blocks
cwire_vddi VDDI VSS 150f
cwire_vssi VSSI VSS 150f
cwire_vbn VBN VSS 60f
cwire_vbp VBP VSS 60f
cwire_vb1 VB1 VSS 40f
cwire_vbf VBF VSS 60f
cwire_vbns VBNS VSS 60f
cwire_vbps VBPS VSS 60f
cwire_vbfs VBFS VSS 60f
cwire_pre PRE VSS 40f
cwire_preb PREB VSS 40f
cwire_prc PRC VSS 40f
cwire_prcb PRCB VSS 40f
cwire_join JOIN VSS 30f
cwire_joinb JOINB VSS 30f
cwire_pull PULL VSS 30f
cwire_pullb PULLB VSS 30f
cwire_eni ENI VSS 60f
cwire_enb ENB VSS 60f
cwire_lp LP VSS 30f
cwire_rfin RFIN VSS 50f
cwire_rfout RFOUT VSS 30f

.ends pumice_boost
