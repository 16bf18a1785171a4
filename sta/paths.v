// Timed paths of the sky130_fd_sc_hd__dfxtp_1 Liberty: flops only, no parasitics,
// so each D pin's arrival is one CLK->Q arc whose load is the D pins it drives.
//   FF1 -> FF2 -> FF3      three-stage shift register: n1, n2 each drive one D pin
//   FF3 -> FF4, FF5        n3 drives two D pins
//   FF4 -> FF6, FF7, FF8   n4 drives three D pins
// din toggles every cycle.  Counting clock edges from 0, a flop k stages from din
// toggles at every edge from edge k on, so from edge 5 on every Q toggles.
module paths (clk, din, q5, q6, q7, q8);
  input clk;
  input din;
  output q5;
  output q6;
  output q7;
  output q8;
  wire n1;
  wire n2;
  wire n3;
  wire n4;

  sky130_fd_sc_hd__dfxtp_1 FF1 (.CLK(clk), .D(din), .Q(n1));
  sky130_fd_sc_hd__dfxtp_1 FF2 (.CLK(clk), .D(n1), .Q(n2));
  sky130_fd_sc_hd__dfxtp_1 FF3 (.CLK(clk), .D(n2), .Q(n3));
  sky130_fd_sc_hd__dfxtp_1 FF4 (.CLK(clk), .D(n3), .Q(n4));
  sky130_fd_sc_hd__dfxtp_1 FF5 (.CLK(clk), .D(n3), .Q(q5));
  sky130_fd_sc_hd__dfxtp_1 FF6 (.CLK(clk), .D(n4), .Q(q6));
  sky130_fd_sc_hd__dfxtp_1 FF7 (.CLK(clk), .D(n4), .Q(q7));
  sky130_fd_sc_hd__dfxtp_1 FF8 (.CLK(clk), .D(n4), .Q(q8));
endmodule
