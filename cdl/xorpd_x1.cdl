* xorpd_x1: written from the sizing by fimora (not extracted)
.SUBCKT xorpd_x1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MNIA AN A VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 m=1
MPIA AN A VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MNG10 n1 A G1_s1 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MPG10 n1 A VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MNG11 G1_s1 BN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MPG11 n1 BN VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MNO0a1 X n1 O0s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNO0b1 O0s1 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNO0a2 O0s2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNO0b2 X n2 O0s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPO0a1 X n1 VDD VDD sg13_lv_pmos w=0.645u l=0.13u ng=1 m=1
MPO0b1 X n2 VDD VDD sg13_lv_pmos w=0.645u l=0.13u ng=1 m=1
MPO0a2 X n1 VDD VDD sg13_lv_pmos w=0.645u l=0.13u ng=1 m=1
MPO0b2 X n2 VDD VDD sg13_lv_pmos w=0.645u l=0.13u ng=1 m=1
MNG20 n2 B G2_s1 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MPG20 n2 B VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MNG21 G2_s1 AN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MPG21 n2 AN VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MNIB BN B VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 m=1
MPIB BN B VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
.ENDS
