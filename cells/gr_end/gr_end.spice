* gr_end: row end, ties under both rails, no devices
.subckt gr_end VDD VSS
.ends gr_end
