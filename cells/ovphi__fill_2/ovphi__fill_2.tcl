source tech/template.tcl

ovphi::begin ovphi__fill_2 2 "CORE SPACER"
ovphi::frame
ovphi::rails_pins
ovphi::finish ovphi__fill_2
