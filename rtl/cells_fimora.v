// Cell wrappers for run (b), "fimora": every placed-by-hand role is one fimora cell.
// The same RTL (tdc32.v, dcoctl.v) is synthesised against cells_kit.v for run (a).
// Leaf instances are named `fix` (kept by yosys: (* keep *); untouched in the flow: dont_touch in
// OpenROAD, DONT_USE for abc) or `maj` (free logic, abc may also use the cell).
// In simulation these resolve to rtl/models/fimora_models.v; in synthesis to the
// fimora Liberty (lib/fimora_typ.lib).

module fm_dly (input A, output X);          // one TDC delay-line stage
  (* keep *) tdc_dly_x1 fix (.A(A), .X(X));
endmodule

module fm_samp (input D, input CLK, output Q); // tap sampling flop (no reset)
  (* keep *) tdc_samp fix (.D(D), .CLK(CLK), .Q(Q));
endmodule

module fm_maj3 (input A, input B, input C, output X); // bubble corrector
  maj3 maj (.A(A), .B(B), .C(C), .X(X));
endmodule

module fm_stg (input A, input EN, output Y);  // DCO unit stage (switchable)
  (* keep *) dcostg_x1 fix (.A(A), .EN(EN), .Y(Y));
endmodule

module fm_stg_base (input A, input EN, output Y); // DCO base stage (on while running)
  (* keep *) dcostg_x2 fix (.A(A), .EN(EN), .Y(Y));
endmodule

module fm_cap1 (input EN, inout Y);
  (* keep *) dcocap_x1 fix (.EN(EN), .Y(Y));
endmodule
module fm_cap2 (input EN, inout Y);
  (* keep *) dcocap_x2 fix (.EN(EN), .Y(Y));
endmodule
module fm_cap4 (input EN, inout Y);
  (* keep *) dcocap_x4 fix (.EN(EN), .Y(Y));
endmodule

module fm_bbpd (input REF, input FB, output Q);
  (* keep *) bbpd_x1 fix (.REF(REF), .FB(FB), .Q(Q));
endmodule

module fm_ckbuf (input A, output X);
  (* keep *) ckbuf_x4 fix (.A(A), .X(X));
endmodule

// Ring enable (NAND2 of RUN and the ring's last node): a kit cell in both runs,
// since fimora has no NAND; it also starts the ring from a known state.
module fm_ringen (input RUN, input A, output Y);
  (* keep *) sg13g2_nand2_1 fix (.A(A), .B(RUN), .Y(Y));
endmodule
