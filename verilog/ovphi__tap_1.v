// Well tap, n-well to VPWR and substrate to VGND.
module ovphi__tap_1 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
