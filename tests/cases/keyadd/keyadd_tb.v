// Key addition block on all 256 vectors, six VPHI cycles each.
module keyadd_tb;
  reg [3:0] d, k;
  reg VPHI;
  wire [3:0] y;
  integer vector, cycle;

  ovphi_keyadd_sr block (.d(d), .k(k), .VPHI(VPHI), .y(y));

  initial begin
    VPHI = 1'b0;
    for (vector = 0; vector < 256; vector = vector + 1) begin
      {d, k} = vector;
      for (cycle = 0; cycle < 6; cycle = cycle + 1) begin
        #1 VPHI = 1'b1;
        #1 VPHI = 1'b0;
      end
      #1 $display("%0d %0d %0d", d, k, y);
    end
    $finish;
  end
endmodule
