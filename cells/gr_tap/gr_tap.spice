* gr_tap: well and substrate ties, no devices
.subckt gr_tap VDD VSS
.ends gr_tap
