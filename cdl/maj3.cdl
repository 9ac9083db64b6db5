* maj3: written from the sizing by fimora (not extracted)
.SUBCKT maj3 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MNI X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPI X xb VDD VDD sg13_lv_pmos w=1.075u l=0.13u ng=1 m=1
MN1 n1 A VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MN2 xb B n1 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MN3 xb C n2 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MN4 n2 A VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MN5 n2 B VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP1 p1 A VDD VDD sg13_lv_pmos w=0.955u l=0.13u ng=1 m=1
MP2 xb B p1 VDD sg13_lv_pmos w=0.955u l=0.13u ng=1 m=1
MP3 xb C p2 VDD sg13_lv_pmos w=0.955u l=0.13u ng=1 m=1
MP4 p2 A VDD VDD sg13_lv_pmos w=0.955u l=0.13u ng=1 m=1
MP5 p2 B VDD VDD sg13_lv_pmos w=0.955u l=0.13u ng=1 m=1
.ENDS
