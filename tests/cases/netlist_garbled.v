/* hand-written gate-level netlist for tests/test_netlist_spice.py */

(* top = 1 *)
module tiny(clk, rst_n, a, y, copy, one, q);
  input clk;
  input rst_n;
  input [1:0] a;
  output [1:0] y;
  output copy;
  output one;
  output q;
  wire _0_;
  wire \state[0] ;
  wire joined;
  assign joined = _0_;
  assign copy = a[1];
  assign one = 1'b1;
  sg13g2_nand2_1 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  sg13g2_inv_1 \inv$out  (
    .A(joined
    .Y(y[0])
  );
endmodule
