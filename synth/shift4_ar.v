// A 4-bit shift register with an asynchronous active-low reset: four register bits
// whose flip-flops Yosys maps onto the TERSE library's dfrtp_4 (synth/synth.tcl).
module shift4_ar (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       din,
  output reg  [3:0] q
);
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      q <= 4'd0;
    else
      q <= {q[2:0], din};
  end
endmodule
