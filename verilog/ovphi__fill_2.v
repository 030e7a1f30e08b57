// Filler, two sites.
module ovphi__fill_2 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
