source tech/template.tcl

ovphi::begin ovphi__fill_4 4 "CORE SPACER"
ovphi::frame
ovphi::rails_pins
ovphi::finish ovphi__fill_4
