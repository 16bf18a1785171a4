// A 4-bit latch, transparent while en is high: four storage bits that Yosys maps onto
// the TERSE library's dlxtp_1 (synth/synth.tcl).
module latch4 (
  input  wire       en,
  input  wire [3:0] d,
  output reg  [3:0] q
);
  always @*
    if (en)
      q = d;
endmodule
