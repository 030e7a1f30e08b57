source tech/template.tcl

ovphi::begin ovphi__fill_2 2
ovphi::frame
ovphi::rails_pins
ovphi::finish ovphi__fill_2
