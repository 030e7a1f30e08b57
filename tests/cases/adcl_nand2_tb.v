// Drives an ADCL NAND model through set, hold and reset on each input.
module adcl_nand2_tb;
  reg A;
  reg B;
  reg VPHI;
  wire Y;
  wire VPWR;
  wire VGND;

  `CELL dut (.A(A), .B(B), .VPHI(VPHI), .Y(Y), .VPWR(VPWR), .VGND(VGND));

  task show;
    input [8*8-1:0] step;
    $display("%0s A=%b B=%b VPHI=%b Y=%b", step, A, B, VPHI, Y);
  endtask

  initial begin
    A = 1'b1; B = 1'b1; VPHI = 1'b0; #1 show("start");
    VPHI = 1'b1; #1 show("hold_0");
    B = 1'b0; #1 show("set_b");
    B = 1'b1; #1 show("hold_hi");
    VPHI = 1'b0; #1 show("reset");
    A = 1'b0; #1 show("hold_lo");
    VPHI = 1'b1; #1 show("set_a");
    A = 1'b1; #1 show("hold_a1");
    A = 1'b0; B = 1'b0; VPHI = 1'b0; #1 show("low_00");
    VPHI = 1'b1; #1 show("set_00");
    A = 1'b1; VPHI = 1'b0; #1 show("low_10");
    A = 1'b0; B = 1'b1; #1 show("low_01");
    $finish;
  end
endmodule
