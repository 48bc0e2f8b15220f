// dll_ctrl outputs while RST_N is low and after it, every 0.5 ns
`timescale 1ps / 1ps

module logic_reset;

    logic RST_N;
    logic CLK = 1'b0;
    logic HCLK = 1'b0;
    logic EN;
    logic CAL_START;
    logic [5:0] FUSE_TRIM;
    logic FUSE_VALID;
    logic INWIN;
    logic EARLY;
    logic LSEL;
    logic IRESET;
    logic HREQ;
    logic HWE;
    logic [1:0] HADDR;
    logic [7:0] HWDATA;
    wire HACK;
    wire [7:0] HRDATA;
    wire DLL_RSTN;
    wire [5:0] TRIM;
    wire LOCKED;
    wire LOL;
    wire CAL_DONE;
    wire CAL_OOR;

    int checks = 0;
    int failures = 0;
    int cases = 0;
    bit watching = 0;
    string phase = "";

    dll_ctrl dut (.*);

    always #3333 CLK = !CLK;
    always #5000 HCLK = !HCLK;

    wire [23:0] outputs = {HACK, HRDATA, DLL_RSTN, TRIM, LOCKED, LOL, CAL_DONE, CAL_OOR};

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures < 20) $display("FAIL %s: %s at %0t ps", phase, what, $time);
        end
    endtask

    always #500 if (watching) check(!$isunknown(outputs), $sformatf("outputs known, read %b", outputs));

    // reset values, checked while RST_N is low
    task automatic check_reset_values;
        check(DLL_RSTN === 1'b0, "DLL_RSTN low");
        check(TRIM === 6'd32, "TRIM at code 32");
        check(LOCKED === 1'b0 && LOL === 1'b0, "LOCKED and LOL low");
        check(CAL_DONE === 1'b0 && CAL_OOR === 1'b0, "CAL_DONE and CAL_OOR low");
        check(HACK === 1'b0 && HRDATA === 8'h00, "host port idle");
    endtask

    task automatic drive_unknown;
        {EN, CAL_START, FUSE_VALID, INWIN, EARLY, LSEL, IRESET, HREQ, HWE} = 'x;
        FUSE_TRIM = 'x;
        HADDR = 'x;
        HWDATA = 'x;
    endtask

    task automatic drive_known;
        EN = 1'b1;
        CAL_START = 1'b0;
        FUSE_TRIM = 6'd41;
        FUSE_VALID = 1'b1;
        INWIN = 1'b0;
        EARLY = 1'b0;
        LSEL = 1'b0;
        IRESET = 1'b1;
        HREQ = 1'b0;
        HWE = 1'b0;
        HADDR = 2'd0;
        HWDATA = 8'h00;
    endtask

    initial begin
        // power-up with every other input unknown
        phase = "power-up";
        cases++;
        RST_N = 1'bx;
        drive_unknown();
        #1000 RST_N = 1'b0;
        #1000 watching = 1;
        #200000 check_reset_values();

        // after RST_N: loop released with the fuse code, inputs toggling
        phase = "after reset";
        drive_known();
        #20000 RST_N = 1'b1;
        #300000 check(DLL_RSTN === 1'b1 && TRIM === 6'd41, "loop released with fuse code 41");
        IRESET = 1'b0;
        repeat (400) begin
            #1717 INWIN = !INWIN;
            EARLY = INWIN ^ EARLY;
        end
        INWIN = 1'b1;
        #400000 check(LOCKED === 1'b1, "LOCKED with INWIN held high");

        // RST_N again with both clocks stopped clears everything at once
        phase = "reset while running";
        cases++;
        force CLK = 1'b0;
        force HCLK = 1'b0;
        #1000 RST_N = 1'b0;
        drive_unknown();
        #1000 check_reset_values();
        release CLK;
        release HCLK;
        #100000 check_reset_values();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
