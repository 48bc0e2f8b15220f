module dll_ctrl (
    input  logic       RST_N,
    input  logic       CLK,
    input  logic       EN,
    input  logic       CAL_START,
    input  logic [5:0] FUSE_TRIM,
    input  logic       FUSE_VALID,
    input  logic       INWIN,
    input  logic       EARLY,
    input  logic       LSEL,
    input  logic       IRESET,
    input  logic       HCLK,
    input  logic       HREQ,
    input  logic       HWE,
    input  logic [1:0] HADDR,
    input  logic [7:0] HWDATA,
    output logic       HACK,
    output logic [7:0] HRDATA,
    output logic       DLL_RSTN,
    output logic [5:0] TRIM,
    output logic       LOCKED,
    output logic       LOL,
    output logic       CAL_DONE,
    output logic       CAL_OOR
);

    logic rst_n;
    logic host_rst_n;
    logic lock_rst_n;
    logic en;
    logic cal_pin;
    logic cal_pin_last;
    logic inwin;
    logic early;
    logic lsel;
    logic ireset;
    logic [5:0] fuse_trim;
    logic fuse_valid;

    logic fuse_load;
    logic loaded;
    logic restart;
    logic hold;
    logic relock;
    logic lol_clear;
    logic reg_cal_start;
    logic host_trim_write;
    logic [5:0] host_trim_code;
    logic cal_write;
    logic [5:0] cal_code;
    logic cal_restart;
    logic cal_busy;
    logic [5:0] fuse_shadow;
    logic fuse_valid_shadow;
    logic [7:0] status;

    logic req_toggle;
    logic ack_toggle;
    logic host_write;
    logic [1:0] host_address;
    logic [7:0] host_write_data;
    logic [7:0] read_data;

    // resets
    dll_reset_sync u_reset (
        .clk(CLK),
        .arst_n(RST_N),
        .rst_n(rst_n)
    );

    dll_reset_sync u_host_reset (
        .clk(HCLK),
        .arst_n(RST_N),
        .rst_n(host_rst_n)
    );

    // IRESET takes LOCKED down at once and lets it go two CLK edges after it falls
    dll_reset_sync u_lock_reset (
        .clk(CLK),
        .arst_n(RST_N && !IRESET),
        .rst_n(lock_rst_n)
    );

    // asynchronous inputs
    dll_sync #(.WIDTH(6)) u_input_sync (
        .clk(CLK),
        .rst_n(rst_n),
        .d({EN, CAL_START, INWIN, EARLY, LSEL, IRESET}),
        .q({en, cal_pin, inwin, early, lsel, ireset})
    );

    // the fuses are static once RST_N rises, so the bus cannot tear
    dll_sync #(.WIDTH(7)) u_fuse_sync (
        .clk(CLK),
        .rst_n(rst_n),
        .d({FUSE_VALID, FUSE_TRIM}),
        .q({fuse_valid, fuse_trim})
    );

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            cal_pin_last <= 1'b0;
        end else begin
            cal_pin_last <= cal_pin;
        end
    end

    // start-up and restarts
    assign restart = host_trim_write || relock || cal_restart;

    dll_sequencer u_sequencer (
        .clk(CLK),
        .rst_n(rst_n),
        .enable(en && !hold),
        .restart(restart),
        .fuse_load(fuse_load),
        .loaded(loaded),
        .dll_rstn(DLL_RSTN)
    );

    dll_trim u_trim (
        .clk(CLK),
        .rst_n(rst_n),
        .fuse_load(fuse_load),
        .fuse_trim(fuse_trim),
        .fuse_valid(fuse_valid),
        .host_write(host_trim_write),
        .host_code(host_trim_code),
        .cal_write(cal_write),
        .cal_code(cal_code),
        .trim(TRIM),
        .fuse_shadow(fuse_shadow),
        .fuse_valid_shadow(fuse_valid_shadow)
    );

    dll_lock u_lock (
        .clk(CLK),
        .rst_n(rst_n),
        .lock_rst_n(lock_rst_n),
        .running(DLL_RSTN),
        .inwin(inwin),
        .ireset(ireset),
        .lol_clear(lol_clear),
        .locked(LOCKED),
        .lol(LOL)
    );

    dll_calibration u_calibration (
        .clk(CLK),
        .rst_n(rst_n),
        .start(loaded && ((cal_pin && !cal_pin_last) || reg_cal_start)),
        .running(DLL_RSTN),
        .locked(LOCKED),
        .early(early),
        .trim(TRIM),
        .code_write(cal_write),
        .code(cal_code),
        .restart(cal_restart),
        .busy(cal_busy),
        .done(CAL_DONE),
        .out_of_range(CAL_OOR)
    );

    // register port
    assign status = {DLL_RSTN, ireset, lsel, cal_busy, CAL_OOR, CAL_DONE, LOL, LOCKED};

    dll_host u_host (
        .hclk(HCLK),
        .rst_n(host_rst_n),
        .hreq(HREQ),
        .hwe(HWE),
        .haddr(HADDR),
        .hwdata(HWDATA),
        .ack_toggle(ack_toggle),
        .read_data(read_data),
        .req_toggle(req_toggle),
        .write(host_write),
        .address(host_address),
        .write_data(host_write_data),
        .hack(HACK),
        .hrdata(HRDATA)
    );

    dll_regs u_regs (
        .clk(CLK),
        .rst_n(rst_n),
        .ready(loaded),
        .req_toggle(req_toggle),
        .write(host_write),
        .address(host_address),
        .write_data(host_write_data),
        .status(status),
        .trim(TRIM),
        .fuse_trim(fuse_shadow),
        .fuse_valid(fuse_valid_shadow),
        .cal_busy(cal_busy),
        .ack_toggle(ack_toggle),
        .read_data(read_data),
        .hold(hold),
        .relock(relock),
        .lol_clear(lol_clear),
        .cal_start(reg_cal_start),
        .trim_write(host_trim_write),
        .trim_code(host_trim_code)
    );

endmodule
