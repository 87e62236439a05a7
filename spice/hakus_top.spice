.subckt hakus_top RFP RFN VSTORE VOUT EN RANGE VREF VSS
xrect RFP RFN VSTORE RANGE VSS hakus_rect
xdiv VSTORE t_reg t_rise t_fall VSS hakus_div
xbias VSTORE pb nb VSS hakus_bias
xreg VSTORE VREF t_reg pb nb VSS hakus_reg
xdet VSTORE VREF t_rise t_fall pb nb EN VSS hakus_det
xsw VSTORE EN VOUT VSS hakus_sw

* wires between blocks until the macro is drawn
* taps run 80 um to the regulator and 100 um to the detector, PB and NB 150 um to both
cw1 t_reg VSS 8f
cw2 t_rise VSS 10f
cw3 t_fall VSS 10f
cw4 pb VSS 15f
cw5 nb VSS 15f
.ends hakus_top
