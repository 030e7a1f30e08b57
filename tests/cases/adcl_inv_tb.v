// Drives an ADCL inverter model through set, hold and reset.
module adcl_inv_tb;
  reg A;
  reg VPHI;
  wire Y;
  wire VPWR;
  wire VGND;

  `CELL dut (.A(A), .VPHI(VPHI), .Y(Y), .VPWR(VPWR), .VGND(VGND));

  task show;
    input [8*8-1:0] step;
    $display("%0s A=%b VPHI=%b Y=%b", step, A, VPHI, Y);
  endtask

  initial begin
    A = 1'b0; VPHI = 1'b0; #1 show("start");
    VPHI = 1'b1; #1 show("set");
    A = 1'b1; #1 show("hold_hi");
    VPHI = 1'b0; #1 show("reset");
    A = 1'b0; #1 show("hold_lo");
    A = 1'b1; #1 show("low_a1");
    VPHI = 1'b1; #1 show("high_a1");
    $finish;
  end
endmodule
