* gr_nand2_x1: two-input NAND of drive 1 inside guard rings, its series NMOS node contacted
.subckt gr_nand2_x1 A B Y VDD VSS
XMNA Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends gr_nand2_x1
