// Four ADCL inverters for the VPHI network's orientation test.
module vphi_orient (a, VPHI, y);
  input a;
  input VPHI;
  output [3:0] y;

  ovphi__adcl_inv_1 r0 (.A(a), .VPHI(VPHI), .Y(y[0]));
  ovphi__adcl_inv_1 mx (.A(a), .VPHI(VPHI), .Y(y[1]));
  ovphi__adcl_inv_1 my (.A(a), .VPHI(VPHI), .Y(y[2]));
  ovphi__adcl_inv_1 r180 (.A(a), .VPHI(VPHI), .Y(y[3]));
endmodule
