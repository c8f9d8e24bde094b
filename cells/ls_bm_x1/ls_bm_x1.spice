* ls_bm_x1: reference up shifter bm-ls of drive 1
* Cross-coupled half latch after "Single supply CMOS up level shifter", Section I and Fig. 1
.subckt ls_bm_x1 A Y VDD VDDL VSS
* input inverter on VDDL
XMP2 ab A VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN2 ab A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* left half
XMP0 n1 r VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XD0 VDD VDD n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP1 l A n1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN0 l A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* right half
XMP4 n4 l VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XD1 VDD VDD n4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP5 r ab n4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN1 r ab VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* output inverter
XMP3 Y r VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Y r VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ls_bm_x1
