* gr_inv_x4: inverter of drive 4 inside guard rings, four fingers of each device
.subckt gr_inv_x4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=1 m=1
.ends gr_inv_x4
