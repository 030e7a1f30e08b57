// Static buffer from VPWR.
module ovphi__buf_2 (A, X, VPWR, VGND);
  input A;
  output X;
  inout VPWR;
  inout VGND;

  assign X = A;
endmodule
