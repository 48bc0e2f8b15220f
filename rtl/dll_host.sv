// host side of the register port, on the host's own clock
module dll_host (
    input  logic       hclk,
    input  logic       rst_n,
    input  logic       hreq,
    input  logic       hwe,
    input  logic [1:0] haddr,
    input  logic [7:0] hwdata,
    input  logic       ack_toggle,
    input  logic [7:0] read_data,
    output logic       req_toggle,
    output logic       write,
    output logic [1:0] address,
    output logic [7:0] write_data,
    output logic       hack,
    output logic [7:0] hrdata
);

    logic busy;
    logic ack_seen;

    dll_sync u_ack_sync (
        .clk(hclk),
        .rst_n(rst_n),
        .d(ack_toggle),
        .q(ack_seen)
    );

    // a request held through its HACK cycle is not taken again
    always_ff @(posedge hclk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            req_toggle <= 1'b0;
            write <= 1'b0;
            address <= '0;
            write_data <= '0;
            hack <= 1'b0;
            hrdata <= '0;
        end else begin
            hack <= 1'b0;
            if (!busy && !hack && hreq) begin
                busy <= 1'b1;
                req_toggle <= !req_toggle;
                write <= hwe;
                address <= haddr;
                write_data <= hwdata;
            end else if (busy && ack_seen == req_toggle) begin
                busy <= 1'b0;
                hack <= 1'b1;
                hrdata <= read_data;
            end
        end
    end

endmodule
