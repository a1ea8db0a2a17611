* pumice-boost top level

.subckt pumice_boost VDD VSS RFIN RFOUT EN IREF

* blocks
xcore VDD VDDI VSS VSSI RFIN RFOUT VBN VBP VB1 PRE PREB VBF lna_core
xbias VDD VDDI VSS VSSI IREF ENI ENB PRE PREB VBN VBP VB1 VBF lna_bias
xctrl VDD VSS EN ENI ENB PRE PREB lna_ctrl
xpower VDD VDDI VSS VSSI ENI ENB lna_power

* estimated wire loads between blocks
cwire_vddi VDDI VSS 150f
cwire_vssi VSSI VSS 150f
cwire_vbn VBN VSS 60f
cwire_vbp VBP VSS 60f
cwire_vb1 VB1 VSS 40f
cwire_vbf VBF VSS 60f
cwire_pre PRE VSS 40f
cwire_preb PREB VSS 40f
cwire_eni ENI VSS 60f
cwire_enb ENB VSS 60f
cwire_rfin RFIN VSS 50f
cwire_rfout RFOUT VSS 30f

.ends pumice_boost
