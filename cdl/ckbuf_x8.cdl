* ckbuf_x8: written from the sizing by fimora (not extracted)
.SUBCKT ckbuf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=2.625u l=0.13u ng=5 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=5.75u l=0.13u ng=5 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=5.94u l=0.13u ng=11 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=12.925u l=0.13u ng=11 m=1
.ENDS
