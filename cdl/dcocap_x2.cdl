* dcocap_x2: written from the sizing by fimora (not extracted)
.SUBCKT dcocap_x2 EN Y VDD VSS
*.PININFO EN:I Y:B VDD:B VSS:B
MNI ENB EN VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 m=1
MPI ENB EN VDD VDD sg13_lv_pmos w=0.475u l=0.13u ng=1 m=1
MNC ENB Y ENB VSS sg13_lv_nmos w=1u l=0.26u ng=2 m=1
MPC EN Y EN VDD sg13_lv_pmos w=1u l=0.26u ng=2 m=1
.ENDS
