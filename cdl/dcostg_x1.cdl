* dcostg_x1: written from the sizing by fimora (not extracted)
.SUBCKT dcostg_x1 A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MNI ENB EN VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 m=1
MPI ENB EN VDD VDD sg13_lv_pmos w=0.475u l=0.13u ng=1 m=1
MNA0 Y A n0 VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MNE0 n0 EN VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MPA0 Y A p0 VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
MPE0 p0 ENB VDD VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
MNA1 Y A n1 VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MNE1 n1 EN VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MPA1 Y A p1 VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
MPE1 p1 ENB VDD VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
MNA2 Y A n2 VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MNE2 n2 EN VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MPA2 Y A p2 VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
MPE2 p2 ENB VDD VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
MNA3 Y A n3 VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MNE3 n3 EN VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MPA3 Y A p3 VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
MPE3 p3 ENB VDD VDD sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
.ENDS
