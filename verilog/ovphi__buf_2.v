// Static buffer from VPWR, X = A, twice the output drive.
module ovphi__buf_2 (A, X, VPWR, VGND);
  input A;
  output X;
  inout VPWR;
  inout VGND;

  assign X = A;
endmodule
