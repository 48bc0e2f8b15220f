module dll_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic lock_rst_n,
    input  logic running,
    input  logic inwin,
    input  logic ireset,
    input  logic lol_clear,
    output logic locked,
    output logic lol
);

    logic [3:0] hits;
    logic [3:0] misses;
    logic lost;
    logic was_locked;

    // lock_rst_n falls with IRESET, so LOCKED drops even while CLK is stopped
    always_ff @(posedge clk or negedge lock_rst_n) begin
        if (!lock_rst_n) begin
            hits <= '0;
            misses <= '0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!running) begin
                hits <= '0;
                misses <= '0;
                locked <= 1'b0;
            end else if (inwin) begin
                misses <= '0;
                if (!locked) begin
                    if (hits == 4'd15) begin
                        locked <= 1'b1;
                        hits <= '0;
                    end else begin
                        hits <= hits + 4'd1;
                    end
                end
            end else begin
                hits <= '0;
                if (locked) begin
                    if (misses == 4'd15) begin
                        locked <= 1'b0;
                        lost <= 1'b1;
                        misses <= '0;
                    end else begin
                        misses <= misses + 4'd1;
                    end
                end
            end
        end
    end

    // an IRESET of the analog block's own while locked is a loss of lock too
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            was_locked <= 1'b0;
            lol <= 1'b0;
        end else begin
            if (!running || ireset) begin
                was_locked <= 1'b0;
            end else if (locked) begin
                was_locked <= 1'b1;
            end

            if (lost || (running && ireset && was_locked)) begin
                lol <= 1'b1;
            end else if (lol_clear) begin
                lol <= 1'b0;
            end
        end
    end

endmodule
