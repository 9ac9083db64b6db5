* ckbuf_x4: written from the sizing by fimora (not extracted)
.SUBCKT ckbuf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=1.32u l=0.13u ng=3 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=2.85u l=0.13u ng=3 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=2.97u l=0.13u ng=6 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=6.42u l=0.13u ng=6 m=1
.ENDS
