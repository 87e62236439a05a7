.subckt hakus_top RFP RFN VSTORE VOUT EN RANGE VREF VSS
xrect RFP RFN VSTORE RANGE VSS hakus_rect
xdiv VSTORE t_reg t_rise t_fall VSS hakus_div
xbias VSTORE pb nb VSS hakus_bias
xreg VSTORE VREF t_reg pb nb VSS hakus_reg
xdet VSTORE VREF t_rise t_fall pb nb EN VSS hakus_det
xsw VSTORE EN VOUT VSS hakus_sw
.ends hakus_top
