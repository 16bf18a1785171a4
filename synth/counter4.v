// A 4-bit up-counter with synchronous reset and enable: four register bits.
// Yosys maps its flip-flops onto the TERSE library (synth/synth.tcl).
module counter4 (
  input  wire       clk,
  input  wire       rst,
  input  wire       en,
  output reg  [3:0] q
);
  always @(posedge clk) begin
    if (rst)
      q <= 4'd0;
    else if (en)
      q <= q + 4'd1;
  end
endmodule
