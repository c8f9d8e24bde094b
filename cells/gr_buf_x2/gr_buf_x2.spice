* gr_buf_x2: buffer of drive 2 inside guard rings
.subckt gr_buf_x2 A Y VDD VSS
* input stage
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* output stage, two fingers of each device
XMN2 Y n1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMP2 Y n1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
.ends gr_buf_x2
