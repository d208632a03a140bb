// A small gate-level netlist in Yosys's style, written here as a test input for tools/v2spice.py.
module tiny(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire [1:0] s;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(d),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .RESET_B(1'h1),
    .Q(s[1])
  );
  sky130_fd_sc_hd__buf_1 _3_ (
    .A(s[1]),
    .X(q)
  );
endmodule
