// Filler, four sites.
module ovphi__fill_4 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
