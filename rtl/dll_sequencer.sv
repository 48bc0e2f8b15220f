// eight CLK cycles low are 32 input cycles, twice the reset controller's own hold for the VBP preset
module dll_sequencer #(
    parameter int LOAD_CYCLE = 2,
    parameter int LOW_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic restart,
    output logic fuse_load,
    output logic loaded,
    output logic dll_rstn
);

    localparam logic [3:0] LOAD_COUNT = 4'(LOAD_CYCLE);
    localparam logic [3:0] LOW_COUNT = 4'(LOW_CYCLES);

    logic [3:0] low_count;

    // the count runs while enable is low, so a loop held long enough is released at once
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_count <= '0;
            fuse_load <= 1'b0;
            loaded <= 1'b0;
            dll_rstn <= 1'b0;
        end else begin
            fuse_load <= !loaded && low_count == LOAD_COUNT;
            if (!loaded && low_count == LOAD_COUNT) begin
                loaded <= 1'b1;
            end

            if (restart || (dll_rstn && !enable)) begin
                low_count <= '0;
            end else if (low_count != LOW_COUNT) begin
                low_count <= low_count + 4'd1;
            end

            dll_rstn <= loaded && enable && !restart && low_count == LOW_COUNT;
        end
    end

endmodule
