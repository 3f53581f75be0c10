/* gate-level test netlist */
module counter(clk, rst_n, sel, out);
  (* hdlname = "clk" *)
  input clk;
  wire clk;
  input rst_n;
  input [1:0] sel;
  wire [1:0] sel;
  output out;
  wire out;
  wire _0_;
  wire \state[0] ;
  assign out = \state[0] ;
  sg13g2_nand2_1 _1_ (
    .A(sel[1]),
    .B(sel[0]),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .RESET_B(rst_n),
    .Q(\state[0] ),
    .Q_N()
  );
endmodule
