`timescale 1ps / 1ps

// dll_ctrl for d_cosim, which needs one input vector and one output vector
// in:  RST_N CLK EN CAL_START INWIN EARLY LSEL IRESET FUSE_VALID FUSE_TRIM[5:0], first bit highest
// out: DLL_RSTN TRIM[5:0] LOCKED LOL CAL_DONE CAL_OOR
// The register port is left idle.
module dll_ctrl_cosim (
    input  logic [14:0] in,
    output logic [10:0] out
);

    dll_ctrl u_ctrl (
        .RST_N(in[14]),
        .CLK(in[13]),
        .EN(in[12]),
        .CAL_START(in[11]),
        .INWIN(in[10]),
        .EARLY(in[9]),
        .LSEL(in[8]),
        .IRESET(in[7]),
        .FUSE_VALID(in[6]),
        .FUSE_TRIM(in[5:0]),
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
