source tech/template.tcl
source tech/draw.tcl
source cells/adcl_gate.tcl

ovphi::adcl::inverter ovphi__adcl_inv_1_matched {
    sites 17
    pullup 0.55
    pulldown 0.42
    d1 0.55
    d2 0.42
    c0_length 4.85
}
