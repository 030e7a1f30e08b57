source tech/template.tcl
source tech/adcl_inv.tcl

ovphi::adcl_inv ovphi__adcl_inv_1 0.42 0.42
