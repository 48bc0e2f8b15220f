// dll_ctrl register port with the host on a clock of its own
`timescale 1ps / 1ps

module logic_port;

    logic RST_N = 1'b0;
    logic CLK = 1'b0;
    logic HCLK = 1'b0;
    logic EN = 1'b1;
    logic CAL_START = 1'b0;
    logic [5:0] FUSE_TRIM = 6'd22;
    logic FUSE_VALID = 1'b1;
    logic INWIN = 1'b0;
    logic EARLY = 1'b0;
    logic LSEL = 1'b0;
    logic IRESET = 1'b0;
    logic HREQ = 1'b0;
    logic HWE = 1'b0;
    logic [1:0] HADDR = 2'd0;
    logic [7:0] HWDATA = 8'h00;
    wire HACK;
    wire [7:0] HRDATA;
    wire DLL_RSTN;
    wire [5:0] TRIM;
    wire LOCKED;
    wire LOL;
    wire CAL_DONE;
    wire CAL_OOR;

    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] STATUS = 2'd1;
    localparam logic [1:0] TRIM_REG = 2'd2;
    localparam logic [1:0] FUSE = 2'd3;

    int checks = 0;
    int failures = 0;
    int cases = 0;
    string name = "";

    int clk_half = 3333;
    int host_half = 5000;
    bit host_run = 1'b0;

    int restarts = 0;
    int falls = 0;
    int host_min = 1000;
    int host_max = 0;
    realtime latency_min = 1.0e9;
    realtime latency_max = 0.0;

    dll_ctrl dut (.*);

    always #(clk_half) CLK = !CLK;

    always begin
        wait (host_run);
        #(host_half) HCLK = !HCLK;
    end

    // restart pulses and DLL_RSTN falls, each counted once
    always @(posedge CLK) if (dut.restart === 1'b1) restarts++;
    always @(negedge DLL_RSTN) if (RST_N) falls++;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0t ps", name, what, $time);
        end
    endtask

    // one transfer from just after a host edge, HREQ held until HACK
    task automatic access(input bit write, input logic [1:0] address, input logic [7:0] data,
                          output logic [7:0] read_data, input bit keep = 1'b0);
        int cycles;
        realtime started;
        HREQ = 1'b1;
        HWE = write;
        HADDR = address;
        HWDATA = data;
        started = $realtime;
        cycles = 0;
        do begin
            @(posedge HCLK);
            cycles++;
        end while (HACK !== 1'b1 && cycles < 2000);
        check(HACK === 1'b1, $sformatf("acknowledge of address %0d", address));
        read_data = HRDATA;
        host_min = cycles < host_min ? cycles : host_min;
        host_max = cycles > host_max ? cycles : host_max;
        latency_min = ($realtime - started) < latency_min ? ($realtime - started) : latency_min;
        latency_max = ($realtime - started) > latency_max ? ($realtime - started) : latency_max;
        #1;
        if (!keep) HREQ = 1'b0;
    endtask

    task automatic write_reg(input logic [1:0] address, input logic [7:0] data, input bit keep = 1'b0);
        logic [7:0] ignored;
        access(1'b1, address, data, ignored, keep);
    endtask

    task automatic read_reg(input logic [1:0] address, output logic [7:0] data);
        access(1'b0, address, 8'h00, data);
    endtask

    task automatic wait_released;
        int waited;
        waited = 0;
        while (DLL_RSTN !== 1'b1 && waited < 200) begin
            @(posedge CLK);
            waited++;
        end
        check(DLL_RSTN === 1'b1, "DLL_RSTN released");
    endtask

    task automatic run_case(input int clk_ps, input int host_ps, input int phase_ps);
        logic [7:0] value;
        int restarts_before;
        int falls_before;
        logic [7:0] codes [5] = '{8'd5, 8'd50, 8'd33, 8'd63, 8'd0};

        name = $sformatf("CLK %0d ps, host %0d ps, phase %0d ps", clk_ps, host_ps, phase_ps);
        cases++;
        host_run = 1'b0;
        RST_N = 1'b0;
        HREQ = 1'b0;
        #(host_half * 3);
        HCLK = 1'b0;
        clk_half = clk_ps / 2;
        host_half = host_ps / 2;
        @(posedge CLK);
        #(phase_ps);
        host_run = 1'b1;
        #(clk_ps * 4);
        RST_N = 1'b1;
        wait_released();
        restarts = 0;
        falls = 0;
        host_min = 1000;
        host_max = 0;
        latency_min = 1.0e9;
        latency_max = 0.0;
        @(posedge HCLK);
        #1;

        // reads after start-up
        read_reg(FUSE, value);
        check(value === 8'h96, $sformatf("FUSE reads 96, read %h", value));
        read_reg(TRIM_REG, value);
        check(value === 8'd22, $sformatf("TRIM reads 22, read %h", value));
        read_reg(STATUS, value);
        check(value === 8'h80, $sformatf("STATUS reads 80, read %h", value));
        read_reg(CTRL, value);
        check(value === 8'h00, $sformatf("CTRL reads 00, read %h", value));

        // spaced TRIM writes, each one restart and one fall of DLL_RSTN
        foreach (codes[i]) begin
            restarts_before = restarts;
            falls_before = falls;
            write_reg(TRIM_REG, codes[i]);
            check(TRIM === codes[i][5:0], $sformatf("TRIM output %0d at the acknowledge", codes[i]));
            wait_released();
            check(restarts == restarts_before + 1, $sformatf("one restart for TRIM %0d", codes[i]));
            check(falls == falls_before + 1, $sformatf("one fall of DLL_RSTN for TRIM %0d", codes[i]));
            read_reg(TRIM_REG, value);
            check(value === codes[i], $sformatf("TRIM reads %0d, read %0d", codes[i], value));
        end

        // back-to-back writes with HREQ held high throughout
        restarts_before = restarts;
        write_reg(TRIM_REG, 8'd7, 1'b1);
        write_reg(TRIM_REG, 8'd8, 1'b1);
        write_reg(TRIM_REG, 8'd9, 1'b1);
        write_reg(CTRL, 8'h01, 1'b1);
        read_reg(TRIM_REG, value);
        check(value === 8'd9, $sformatf("TRIM reads 9 after back-to-back writes, read %0d", value));
        check(restarts == restarts_before + 4, $sformatf("four restarts for four writes, saw %0d",
                                                         restarts - restarts_before));
        wait_released();

        // HOLD keeps the loop down until it is cleared
        write_reg(CTRL, 8'h08);
        repeat (100) @(posedge CLK);
        check(DLL_RSTN === 1'b0, "DLL_RSTN low with HOLD");
        read_reg(CTRL, value);
        check(value === 8'h08, $sformatf("CTRL reads 08, read %h", value));
        read_reg(STATUS, value);
        check(value === 8'h00, $sformatf("STATUS reads 00 with HOLD, read %h", value));
        write_reg(CTRL, 8'h00);
        wait_released();
        read_reg(CTRL, value);
        check(value === 8'h00, $sformatf("CTRL reads 00, read %h", value));

        // read-only registers keep their contents
        restarts_before = restarts;
        write_reg(FUSE, 8'h00);
        write_reg(STATUS, 8'hff);
        read_reg(FUSE, value);
        check(value === 8'h96, $sformatf("FUSE still reads 96, read %h", value));
        check(restarts == restarts_before, "no restart from read-only writes");
        check(TRIM === 6'd9, "TRIM output still 9");

        $display("%s: handshake %0d to %0d host cycles, %.1f to %.1f ns", name, host_min, host_max,
                 latency_min / 1000.0, latency_max / 1000.0);
    endtask

    initial begin
        run_case(6666, 10000, 0);
        run_case(6666, 10000, 1300);
        run_case(6666, 10000, 2900);
        run_case(6666, 10000, 4700);
        run_case(6666, 3334, 0);
        run_case(6666, 3334, 700);
        run_case(6666, 3334, 1700);
        run_case(6666, 3334, 2900);
        run_case(13332, 10000, 2100);
        run_case(13332, 3334, 1100);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
