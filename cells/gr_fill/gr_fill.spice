* gr_fill: filler of one site, no devices
.subckt gr_fill VDD VSS
.ends gr_fill
