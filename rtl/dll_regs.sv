module dll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       req_toggle,
    input  logic       write,
    input  logic [1:0] address,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [7:0] status,
    input  logic [5:0] trim,
    input  logic [5:0] fuse_trim,
    input  logic       fuse_valid,
    input  logic       cal_busy,
    output logic       ack_toggle,
    output logic [7:0] read_data,
    output logic       hold,
    output logic       relock,
    output logic       lol_clear,
    output logic       cal_start,
    output logic       trim_write,
    output logic [5:0] trim_code
);

    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] STATUS = 2'd1;
    localparam logic [1:0] TRIM = 2'd2;
    localparam logic [1:0] FUSE = 2'd3;

    logic req_seen;
    logic served;
    logic [7:0] selected;

    dll_sync u_req_sync (
        .clk(clk),
        .rst_n(rst_n),
        .d(req_toggle),
        .q(req_seen)
    );

    always_comb begin
        case (address)
            CTRL: selected = {4'b0, hold, 3'b0};
            STATUS: selected = status;
            TRIM: selected = {2'b0, trim};
            FUSE: selected = {fuse_valid, 1'b0, fuse_trim};
        endcase
    end

    // address and data are held by the host side from its toggle until the acknowledge,
    // so they are taken here without a synchroniser of their own. The acknowledge leaves
    // one cycle after the write, so a fast host never sees it before TRIM has changed.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            served <= 1'b0;
            ack_toggle <= 1'b0;
            read_data <= '0;
            hold <= 1'b0;
            relock <= 1'b0;
            lol_clear <= 1'b0;
            cal_start <= 1'b0;
            trim_write <= 1'b0;
            trim_code <= '0;
        end else begin
            relock <= 1'b0;
            lol_clear <= 1'b0;
            cal_start <= 1'b0;
            trim_write <= 1'b0;
            ack_toggle <= served;
            if (ready && req_seen != served) begin
                served <= req_seen;
                read_data <= selected;
                if (write && address == CTRL) begin
                    hold <= write_data[3];
                    relock <= write_data[0];
                    lol_clear <= write_data[1];
                    cal_start <= write_data[2];
                end
                if (write && address == TRIM && !cal_busy) begin
                    trim_write <= 1'b1;
                    trim_code <= write_data[5:0];
                end
            end
        end
    end

endmodule
