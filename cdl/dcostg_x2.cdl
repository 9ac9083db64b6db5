* dcostg_x2: written from the sizing by fimora (not extracted)
.SUBCKT dcostg_x2 A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MNI ENB EN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MPI ENB EN VDD VDD sg13_lv_pmos w=0.955u l=0.13u ng=1 m=1
MNA0 Y A n0 VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MNE0 n0 EN VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MPA0 Y A p0 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MPE0 p0 ENB VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MNA1 Y A n1 VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MNE1 n1 EN VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MPA1 Y A p1 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MPE1 p1 ENB VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MNA2 Y A n2 VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MNE2 n2 EN VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MPA2 Y A p2 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MPE2 p2 ENB VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MNA3 Y A n3 VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MNE3 n3 EN VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MPA3 Y A p3 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MPE3 p3 ENB VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MNA4 Y A n4 VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MNE4 n4 EN VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MPA4 Y A p4 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MPE4 p4 ENB VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MNA5 Y A n5 VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MNE5 n5 EN VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MPA5 Y A p5 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MPE5 p5 ENB VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MNA6 Y A n6 VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MNE6 n6 EN VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
MPA6 Y A p6 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MPE6 p6 ENB VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
.ENDS
