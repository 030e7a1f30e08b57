// Well tap: n-well to VPWR, substrate to VGND.
module ovphi__tap_1 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
