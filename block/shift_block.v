// Input byte shifter

module shift_block (
    input  [7:0] a,
    output [7:0] y,
    output       any23,
    output       all45,
    inout        VDD,
    inout        VDDL,
    inout        VSS
);
    wire [7:0] shifted;
    wire       restored1;

    // Drain the charge of each input's long route from the core at its shifter's input
    gr_antenna antenna0 (.A(a[0]));
    gr_antenna antenna1 (.A(a[1]));
    gr_antenna antenna2 (.A(a[2]));
    gr_antenna antenna3 (.A(a[3]));
    gr_antenna antenna4 (.A(a[4]));
    gr_antenna antenna5 (.A(a[5]));
    gr_antenna antenna6 (.A(a[6]));
    gr_antenna antenna7 (.A(a[7]));

    // Shift bits 0 to 5 up
    ls_rsc_x1 shift0 (.A(a[0]), .Y(shifted[0]));
    ls_rsc_x1 shift1 (.A(a[1]), .Y(shifted[1]));
    ls_rsc_x1 shift2 (.A(a[2]), .Y(shifted[2]));
    ls_rsc_x1 shift3 (.A(a[3]), .Y(shifted[3]));
    ls_rsc_x1 shift4 (.A(a[4]), .Y(shifted[4]));
    ls_rsc_x1 shift5 (.A(a[5]), .Y(shifted[5]));

    // Shift bit 6 up with the strong shifter
    ls_rsc_x4 shift6 (.A(a[6]), .Y(shifted[6]));

    // Shift bit 7 up on the VDDL supply
    ls_bm_x1 shift7 (.A(a[7]), .Y(shifted[7]));

    // Restore the polarity and drive the outputs, bit 0 with the strong inverter and bit 1 through a buffer
    gr_inv_x4 drive0 (.A(shifted[0]), .Y(y[0]));
    gr_buf_x2 drive1 (.A(restored1), .Y(y[1]));
    gr_inv_x1 restore1 (.A(shifted[1]), .Y(restored1));
    gr_inv_x1 drive2 (.A(shifted[2]), .Y(y[2]));
    gr_inv_x1 drive3 (.A(shifted[3]), .Y(y[3]));
    gr_inv_x1 drive4 (.A(shifted[4]), .Y(y[4]));
    gr_inv_x1 drive5 (.A(shifted[5]), .Y(y[5]));
    gr_inv_x1 drive6 (.A(shifted[6]), .Y(y[6]));
    gr_inv_x1 drive7 (.A(shifted[7]), .Y(y[7]));

    // Combine the shifted bits, which are inverted: any23 = a[2] | a[3] and all45 = a[4] & a[5]
    gr_nand2_x1 combine23 (.A(shifted[2]), .B(shifted[3]), .Y(any23));
    gr_nor2_x1 combine45 (.A(shifted[4]), .B(shifted[5]), .Y(all45));
endmodule
