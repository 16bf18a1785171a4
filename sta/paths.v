// Timed paths of the sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dlxtp_1 Liberty, no
// parasitics.  A flop's D pin driven by a flop sees one CLK->Q arc whose load is the D
// pins on its net.
//   FF1 -> FF2 -> FF3      three-stage shift register: n1, n2 each drive one D pin
//   FF3 -> FF4, FF5        n3 drives two D pins
//   FF4 -> FF6, FF7, FF8   n4 drives three D pins
//   FF9 -> LAT1 -> FF10    LAT1 is open while clk is high and n5 changes in that half
//                          period, so FF10's D sees FF9's CLK->Q and then LAT1's D->Q
// din toggles every cycle.  Counting clock edges from 0, a flop k stages from din
// toggles at every edge from edge k on, so from edge 5 on every Q toggles.
module paths (clk, din, q5, q6, q7, q8, q10);
  input clk;
  input din;
  output q5;
  output q6;
  output q7;
  output q8;
  output q10;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;

  sky130_fd_sc_hd__dfxtp_1 FF1 (.CLK(clk), .D(din), .Q(n1));
  sky130_fd_sc_hd__dfxtp_1 FF2 (.CLK(clk), .D(n1), .Q(n2));
  sky130_fd_sc_hd__dfxtp_1 FF3 (.CLK(clk), .D(n2), .Q(n3));
  sky130_fd_sc_hd__dfxtp_1 FF4 (.CLK(clk), .D(n3), .Q(n4));
  sky130_fd_sc_hd__dfxtp_1 FF5 (.CLK(clk), .D(n3), .Q(q5));
  sky130_fd_sc_hd__dfxtp_1 FF6 (.CLK(clk), .D(n4), .Q(q6));
  sky130_fd_sc_hd__dfxtp_1 FF7 (.CLK(clk), .D(n4), .Q(q7));
  sky130_fd_sc_hd__dfxtp_1 FF8 (.CLK(clk), .D(n4), .Q(q8));

  sky130_fd_sc_hd__dfxtp_1 FF9 (.CLK(clk), .D(din), .Q(n5));
  sky130_fd_sc_hd__dlxtp_1 LAT1 (.D(n5), .GATE(clk), .Q(n6));
  sky130_fd_sc_hd__dfxtp_1 FF10 (.CLK(clk), .D(n6), .Q(q10));
endmodule
