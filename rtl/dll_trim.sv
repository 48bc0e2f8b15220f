module dll_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fuse_load,
    input  logic [5:0] fuse_trim,
    input  logic       fuse_valid,
    input  logic       host_write,
    input  logic [5:0] host_code,
    input  logic       cal_write,
    input  logic [5:0] cal_code,
    output logic [5:0] trim,
    output logic [5:0] fuse_shadow,
    output logic       fuse_valid_shadow
);

    localparam logic [5:0] MID_CODE = 6'd32;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= MID_CODE;
            fuse_shadow <= '0;
            fuse_valid_shadow <= 1'b0;
        end else if (fuse_load) begin
            fuse_shadow <= fuse_trim;
            fuse_valid_shadow <= fuse_valid;
            trim <= fuse_valid ? fuse_trim : MID_CODE;
        end else if (cal_write) begin
            trim <= cal_code;
        end else if (host_write) begin
            trim <= host_code;
        end
    end

endmodule
