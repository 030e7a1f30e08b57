// Filler, one site.
module ovphi__fill_1 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
