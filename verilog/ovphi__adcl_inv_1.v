// ADCL inverter, Y = !A, with minimum diodes.
module ovphi__adcl_inv_1 (A, VPHI, Y, VPWR, VGND);
  input A;
  input VPHI;
  output reg Y;
  inout VPWR;
  inout VGND;

  // set while VPHI is high and the pull-up conducts, reset while VPHI is low
  // and the pull-down conducts, held otherwise
  always @* begin
    if (VPHI && !A)
      Y = 1'b1;
    else if (!VPHI && A)
      Y = 1'b0;
  end
endmodule
