* gr_antenna: N+ antenna diode on A inside a ptap1 ring
.subckt gr_antenna A VDD VSS
XD VSS A dantenna w=0.3u l=2.4u
.ends gr_antenna
