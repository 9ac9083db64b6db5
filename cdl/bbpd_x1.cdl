* bbpd_x1: written from the sizing by fimora (not extracted)
.SUBCKT bbpd_x1 REF FB Q VDD VSS
*.PININFO REF:I FB:I Q:O VDD:B VSS:B
MNI DB REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPI DB REF VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MN3 SB RB n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 SB RB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MND n1 REF tail VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MNS n1 VDD n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP5 n1 FB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP6 n2 FB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNT tail FB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 SB FB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MP2 RB FB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MNDB n2 DB tail VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MN4 RB SB n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 RB SB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MNGQ0 Q SB GQ_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPGQ0 Q SB VDD VDD sg13_lv_pmos w=0.435u l=0.13u ng=1 m=1
MNGQ1 GQ_s1 QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPGQ1 Q QB VDD VDD sg13_lv_pmos w=0.435u l=0.13u ng=1 m=1
MNGQB0 QB RB GQB_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPGQB0 QB RB VDD VDD sg13_lv_pmos w=0.435u l=0.13u ng=1 m=1
MNGQB1 GQB_s1 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPGQB1 QB Q VDD VDD sg13_lv_pmos w=0.435u l=0.13u ng=1 m=1
.ENDS
