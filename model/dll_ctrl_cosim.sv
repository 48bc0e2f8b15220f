`timescale 1ps / 1ps

// dll_ctrl for d_cosim, which needs one input vector and one output vector
// in:  RST_N CLK EN CAL_START INWIN EARLY LSEL IRESET, first bit highest
// out: DLL_RSTN TRIM[5:0] LOCKED LOL CAL_DONE CAL_OOR
// The fuses read as not valid, so the code starts at 32, and the register port is idle.
module dll_ctrl_cosim (
    input  logic [7:0]  in,
    output logic [10:0] out
);

    dll_ctrl u_ctrl (
        .RST_N(in[7]),
        .CLK(in[6]),
        .EN(in[5]),
        .CAL_START(in[4]),
        .FUSE_TRIM(6'd0),
        .FUSE_VALID(1'b0),
        .INWIN(in[3]),
        .EARLY(in[2]),
        .LSEL(in[1]),
        .IRESET(in[0]),
        .HCLK(1'b0),
        .HREQ(1'b0),
        .HWE(1'b0),
        .HADDR(2'd0),
        .HWDATA(8'd0),
        .HACK(),
        .HRDATA(),
        .DLL_RSTN(out[10]),
        .TRIM(out[9:4]),
        .LOCKED(out[3]),
        .LOL(out[2]),
        .CAL_DONE(out[1]),
        .CAL_OOR(out[0])
    );

endmodule
