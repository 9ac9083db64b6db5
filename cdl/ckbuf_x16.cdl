* ckbuf_x16: written from the sizing by fimora (not extracted)
.SUBCKT ckbuf_x16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=5.25u l=0.13u ng=10 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=11.35u l=0.13u ng=10 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=11.865u l=0.13u ng=21 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=25.515u l=0.13u ng=21 m=1
.ENDS
