source tech/template.tcl
source tech/draw.tcl
source cells/adcl_gate.tcl

ovphi::adcl::nand2 ovphi__adcl_nand2_1 {
    sites 25
    pullup 0.55
    pulldown 0.42
    d1 0.42
    d2 0.42
    c0_length 7.73
}
