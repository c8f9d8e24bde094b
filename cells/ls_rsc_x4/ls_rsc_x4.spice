* ls_rsc_x4: single-supply up shifter rsc-ls of drive 4
* Topology after "Single supply CMOS up level shifter", Section II and Fig. 2
.subckt ls_rsc_x4 A Y VDD VSS
* diode limiter, reservoir on n1 and input inverter
XD0 VDD VDD n1 VSS sg13_lv_nmos w=12u l=0.13u ng=1 m=1
XMR n1 VSS n1 VDD sg13_lv_pmos w=3u l=1.44u ng=1 m=1
XMP1 n2 A n1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 n2 A n5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* fast path and series string to ground
XMN0 n5 n4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN5 n5 n3 s1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN6 s1 n3 s2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN7 s2 n3 s3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN8 s3 n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* keeper
XMP0 n2 n3 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
* inverter n2 to n3
XMP2 n3 n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 n3 n2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* inverter n3 to n4
XMP4 n4 n3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN4 n4 n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* output inverter
XMP3 Y n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=4
XMN3 Y n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=4
.ends ls_rsc_x4
