module pair(clk, pd, d, q, qn, high);
  input clk;
  input pd;
  input d;
  output q;
  output qn;
  output high;
  wire reset_b;
  wire [1:0] stage;
  wire \stage_out ;
  sg13g2_inv_1 reset_inverter (
    .A(pd),
    .Y(reset_b)
  );
  (* src = "pair.sv:12.3" *)
  sg13g2_dfrbp_1 \stage[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(d),
    .Q(stage[0]),
    .Q_N(),
    .RESET_B(reset_b)
  );
  sg13g2_dfrbpq_1 second (.CLK(clk), .D(stage[0]), .Q(stage[1]), .RESET_B(1'b1));
  sg13g2_nand2_1 gate (.A(\stage_out ), .B(1'h1), .Y(qn));
  sg13g2_tiehi tie (.L_HI(high));
  assign \stage_out  = stage[1];
  assign q = \stage_out ;
endmodule
