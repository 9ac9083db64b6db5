* tdc_vfast: written from the sizing by fimora (not extracted)
.SUBCKT tdc_vfast A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=0.805u l=0.13u ng=1 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.81u l=0.13u ng=2 m=1
MNL VDD VSS VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPL VSS VDD VSS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ENDS
