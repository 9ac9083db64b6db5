// Cell wrappers for run (a), "kit": the best SG13G2 standard cell for each role.
// Same wrapper names and ports as cells_fimora.v; leaf instances named `fix` are kept
// (dont_touch in OpenROAD), `maj` logic is left to abc.
//
// Delay-line cell: sg13g2_buf_1 by default (Liberty typ: ~65 ps a stage, rise/fall within
// a few ps, see reports/block_flow.md); define KIT_DLY_DLYGATE for the dlygate4sd1_1 line
// that kit-facts.md measured as the baseline (131/147 ps).

module fm_dly (input A, output X);
`ifdef KIT_DLY_DLYGATE
  (* keep *) sg13g2_dlygate4sd1_1 fix (.A(A), .X(X));
`else
  (* keep *) sg13g2_buf_1 fix (.A(A), .X(X));
`endif
endmodule

// The kit has no reset-less flop: the smallest flop with Q only, reset tied off (tie cell).
module fm_samp (input D, input CLK, output Q);
  (* keep *) sg13g2_dfrbpq_1 fix (.D(D), .CLK(CLK), .RESET_B(1'b1), .Q(Q));
endmodule

// No majority cell in the kit: behavioural, mapped by abc from kit gates.
module fm_maj3 (input A, input B, input C, output X);
  assign X = (A & B) | (A & C) | (B & C);
endmodule

// Tri-state inverter with active-low enable: EN is inverted here.
module fm_stg (input A, input EN, output Y);
  (* keep *) sg13g2_einvn_2 fix (.A(A), .TE_B(~EN), .Z(Y));
endmodule

module fm_stg_base (input A, input EN, output Y);
  (* keep *) sg13g2_einvn_4 fix (.A(A), .TE_B(~EN), .Z(Y));
endmodule

// No switched-load cell in the kit: a NAND2 gate load whose other input is EN.  With EN=1
// the gate switches with the node and adds its Miller (gate-drain) charge; with EN=0 the
// output is stuck high and only the gate-source capacitance stays.  Output left open.
module fm_cap1 (input EN, inout Y);
  (* keep *) sg13g2_nand2_1 fix (.A(Y), .B(EN), .Y());
endmodule
module fm_cap2 (input EN, inout Y);
  (* keep *) sg13g2_nand2_2 fix (.A(Y), .B(EN), .Y());
endmodule
module fm_cap4 (input EN, inout Y);
  (* keep *) sg13g2_nand2_2 fix (.A(Y), .B(EN), .Y());
  (* keep *) sg13g2_nand2_2 fix2 (.A(Y), .B(EN), .Y());
endmodule

// Bang-bang PD: a flop sampling REF on FB.
module fm_bbpd (input REF, input FB, output Q);
  (* keep *) sg13g2_dfrbpq_1 fix (.D(REF), .CLK(FB), .RESET_B(1'b1), .Q(Q));
endmodule

module fm_ckbuf (input A, output X);
  (* keep *) sg13g2_buf_4 fix (.A(A), .X(X));
endmodule

module fm_ringen (input RUN, input A, output Y);
  (* keep *) sg13g2_nand2_1 fix (.A(A), .B(RUN), .Y(Y));
endmodule
