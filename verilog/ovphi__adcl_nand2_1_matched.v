// ADCL two-input NAND, Y = !(A & B), with diodes as wide as the logic devices on their side.
module ovphi__adcl_nand2_1_matched (A, B, VPHI, Y, VPWR, VGND);
  input A;
  input B;
  input VPHI;
  output reg Y;
  inout VPWR;
  inout VGND;

  // set while VPHI is high and the pull-up conducts, reset while VPHI is low
  // and the pull-down conducts, held otherwise
  always @* begin
    if (VPHI && !(A && B))
      Y = 1'b1;
    else if (!VPHI && A && B)
      Y = 1'b0;
  end
endmodule
