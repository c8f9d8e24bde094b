* ls_bank8: eight ls_rsc_x1 up shifters in one row, with a tap and two row ends
.subckt ls_bank8 A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] Y[0] Y[1] Y[2] Y[3] Y[4] Y[5] Y[6] Y[7] VDD VSS
X0 A[0] Y[0] VDD VSS ls_rsc_x1
X1 A[1] Y[1] VDD VSS ls_rsc_x1
X2 A[2] Y[2] VDD VSS ls_rsc_x1
X3 A[3] Y[3] VDD VSS ls_rsc_x1
X4 A[4] Y[4] VDD VSS ls_rsc_x1
X5 A[5] Y[5] VDD VSS ls_rsc_x1
X6 A[6] Y[6] VDD VSS ls_rsc_x1
X7 A[7] Y[7] VDD VSS ls_rsc_x1
.ends ls_bank8
