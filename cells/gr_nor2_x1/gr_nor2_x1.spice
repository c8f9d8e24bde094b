* gr_nor2_x1: two-input NOR of drive 1 inside guard rings, its series PMOS node contacted
.subckt gr_nor2_x1 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA Y A n1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB n1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends gr_nor2_x1
