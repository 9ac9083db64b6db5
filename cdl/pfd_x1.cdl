* pfd_x1: written from the sizing by fimora (not extracted)
.SUBCKT pfd_x1 REF FB UP DN VDD VSS
*.PININFO REF:I FB:I UP:O DN:O VDD:B VSS:B
MNIR r REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPIR r REF VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG10 n1 r G1_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG10 n1 r VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG11 G1_s1 U VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG11 n1 U VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG20 n2 n1 G2_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG20 n2 n1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG21 G2_s1 n3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG21 n2 n3 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG30 n3 n2 G3_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG30 n3 n2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG31 G3_s1 RSD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG31 n3 RSD VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNGU0 U n1 GU_s1 VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MPGU0 U n1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNGU1 GU_s1 n2 GU_s2 VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MPGU1 U n2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNGU2 GU_s2 RSD VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MPGU2 U RSD VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNOU UP U VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPOU UP U VDD VDD sg13_lv_pmos w=1.075u l=0.13u ng=1 m=1
MNGR0 RSD UP GR_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPGR0 RSD UP VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNGR1 GR_s1 DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPGR1 RSD DN VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNIF v FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPIF v FB VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG40 m1 v G4_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG40 m1 v VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG41 G4_s1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG41 m1 D VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG50 m2 m1 G5_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG50 m2 m1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG51 G5_s1 m3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG51 m2 m3 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG60 m3 m2 G6_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG60 m3 m2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNG61 G6_s1 RSD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG61 m3 RSD VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNGD0 D m1 GD_s1 VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MPGD0 D m1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNGD1 GD_s1 m2 GD_s2 VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MPGD1 D m2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNGD2 GD_s2 RSD VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MPGD2 D RSD VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MNOD DN D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPOD DN D VDD VDD sg13_lv_pmos w=1.075u l=0.13u ng=1 m=1
.ENDS
