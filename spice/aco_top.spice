* AreaCoreOscillator macro: the four blocks and the pad loads
* T0, T1, T2: the core's reactance trim code, strapped on the board
.subckt aco_top VDD VSS VSSC EN IREF RES OUT T0 T1 T2
* the mirror's bases (VBS) tie to VB here; bias_loop breaks the loop between them
xbias VDD VSS EN IREF VB VBUF VCAS VREF IBL VB aco_bias
* the LDO senses the rail at the core
xldo VDD VSS EN VREF IBL VCC VCC aco_ldo
xcore RES C VCC VB VSSC T0 T1 T2 aco_core
xbuf VDD VSS C VBUF VCAS OUT aco_buf

* PAD AND ROUTE LOADS
* 50 um RF pads with ground shield, about 50 fF each
xcpres RES VSSC cparasitic C=50f
xcpout OUT VSS cparasitic C=50f
* rail route between LDO and core, about 1 mm of Metal5 pair
xcpvcc VCC VSSC cparasitic C=100f
.ends aco_top
