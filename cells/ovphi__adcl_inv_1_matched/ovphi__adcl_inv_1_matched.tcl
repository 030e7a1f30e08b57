source tech/template.tcl
source tech/adcl_inv.tcl

ovphi::adcl_inv ovphi__adcl_inv_1_matched 1.5 0.75
