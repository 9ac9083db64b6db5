* tdc_dly_x2: written from the sizing by fimora (not extracted)
.SUBCKT tdc_dly_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=2 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=1.485u l=0.13u ng=3 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=3.375u l=0.13u ng=3 m=1
.ENDS
