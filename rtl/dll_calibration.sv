// the time-out is 13.6 us at a 75 MHz CLK (300 MHz input), nine times the 1.5 us lock time
module dll_calibration #(
    parameter int TIMEOUT_CYCLES = 1023,
    parameter int SETTLE_CYCLES = 16,
    parameter int SAMPLES = 15
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       running,
    input  logic       locked,
    input  logic       early,
    input  logic [5:0] trim,
    output logic       code_write,
    output logic [5:0] code,
    output logic       restart,
    output logic       busy,
    output logic       done,
    output logic       out_of_range
);

    typedef enum logic [2:0] {
        IDLE,
        APPLY,
        WAIT_LOCK,
        SETTLE,
        SAMPLE,
        RESTORE
    } state_t;

    localparam logic [9:0] TIMEOUT = 10'(TIMEOUT_CYCLES);

    state_t state;
    logic [2:0] bit_index;
    logic final_trial;
    logic [5:0] result;
    logic [5:0] last_good;
    logic [9:0] timer;
    logic [3:0] sample_count;
    logic [3:0] early_count;

    // majority of the samples, the last one included
    logic [4:0] early_total;
    logic majority_early;
    logic [5:0] kept;
    logic [5:0] next_bit;

    assign early_total = {1'b0, early_count} + {4'b0, early};
    assign majority_early = early_total > 5'(SAMPLES / 2);

    // an early DOUT means the replica is too long, so the trial bit is dropped
    assign kept = majority_early ? result : (result | (6'd1 << bit_index));
    assign next_bit = 6'd1 << (bit_index - 3'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            bit_index <= '0;
            final_trial <= 1'b0;
            result <= '0;
            last_good <= '0;
            timer <= '0;
            sample_count <= '0;
            early_count <= '0;
            code_write <= 1'b0;
            code <= '0;
            restart <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            code_write <= 1'b0;
            restart <= 1'b0;
            if (state != IDLE && timer != TIMEOUT) begin
                timer <= timer + 10'd1;
            end

            case (state)
                IDLE: begin
                    if (start) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        out_of_range <= 1'b0;
                        result <= '0;
                        bit_index <= 3'd5;
                        final_trial <= 1'b0;
                        last_good <= trim;
                        code <= 6'd32;
                        code_write <= 1'b1;
                        restart <= 1'b1;
                        timer <= '0;
                        state <= APPLY;
                    end
                end

                // wait until the sequencer has taken the loop down
                APPLY: begin
                    if (!running) begin
                        state <= WAIT_LOCK;
                    end
                end

                WAIT_LOCK: begin
                    sample_count <= '0;
                    early_count <= '0;
                    if (running && locked) begin
                        state <= SETTLE;
                    end else if (timer == TIMEOUT) begin
                        out_of_range <= 1'b1;
                        code <= last_good;
                        code_write <= 1'b1;
                        restart <= 1'b1;
                        state <= RESTORE;
                    end
                end

                // LOCKED comes while the error still decays inside the window
                SETTLE: begin
                    if (!locked) begin
                        state <= WAIT_LOCK;
                    end else if (sample_count != 4'(SETTLE_CYCLES - 1)) begin
                        sample_count <= sample_count + 4'd1;
                    end else begin
                        sample_count <= '0;
                        state <= SAMPLE;
                    end
                end

                SAMPLE: begin
                    if (!locked) begin
                        state <= WAIT_LOCK;
                    end else if (sample_count != 4'(SAMPLES - 1)) begin
                        sample_count <= sample_count + 4'd1;
                        early_count <= early_count + {3'b0, early};
                    end else begin
                        last_good <= code;
                        if (final_trial) begin
                            out_of_range <= (result == 6'd0 && majority_early)
                                || (result == 6'd63 && !majority_early);
                            busy <= 1'b0;
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            result <= kept;
                            code <= (bit_index == 3'd0) ? kept : (kept | next_bit);
                            final_trial <= bit_index == 3'd0;
                            bit_index <= bit_index - 3'd1;
                            code_write <= 1'b1;
                            restart <= 1'b1;
                            timer <= '0;
                            state <= APPLY;
                        end
                    end
                end

                RESTORE: begin
                    if (!running) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
