// Reset test of sq_logic that stops on any unknown output.

`timescale 1ns / 1ps

module sq_logic_reset_tb;

    logic        clk_ref = 1'b0;
    logic        clk_fb  = 1'b0;
    logic        pclk    = 1'b0;
    logic        rst_n   = 1'b1;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [3:0]  paddr   = 4'h0;
    logic [15:0] pwdata  = 16'h0;
    logic [15:0] prdata;
    logic        pready;
    logic [2:0]  p;
    logic [5:0]  band;
    logic [1:0]  pc;
    logic        en_bias, en_ldo, en_vco, pfd_en, hold, qdiv_rstb, lock, lol, cal_fail;

    sq_logic dut (.*);

    // Three unrelated clocks
    always #5.0  clk_ref = ~clk_ref;
    always #5.35 clk_fb  = ~clk_fb;
    always #12.5 pclk    = ~pclk;

    logic [39:0] outputs;
    assign outputs = {prdata, pready, p, band, pc, en_bias, en_ldo, en_vco, pfd_en, hold, qdiv_rstb,
                      lock, lol, cal_fail};

    integer checks = 0;

    task automatic check_outputs(input string when);
        if ($isunknown(outputs)) begin
            $display("FAIL: unknown output %s at %0t ps: prdata %b pready %b p %b band %b pc %b",
                     when, $time, prdata, pready, p, band, pc);
            $display("  en_bias %b en_ldo %b en_vco %b pfd_en %b hold %b qdiv_rstb %b lock %b lol %b cal_fail %b",
                     en_bias, en_ldo, en_vco, pfd_en, hold, qdiv_rstb, lock, lol, cal_fail);
            $fatal(1);
        end
        checks = checks + 1;
    endtask

    task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
        @(negedge pclk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    integer cycle;

    initial begin
        // IN RESET, CLOCKS RUNNING
        #1 rst_n = 1'b0;
        #1 check_outputs("at reset");
        for (cycle = 0; cycle < 20; cycle = cycle + 1) begin
            @(negedge clk_ref);
            check_outputs("in reset");
        end

        // RELEASED, LOGIC IDLE
        rst_n = 1'b1;
        for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
            @(negedge clk_ref);
            check_outputs("after reset");
        end

        // EVERY REGISTER READ
        for (cycle = 0; cycle < 16; cycle = cycle + 1) begin
            @(negedge pclk);
            psel = 1'b1; paddr = cycle[3:0];
            @(negedge pclk);
            penable = 1'b1;
            #1 check_outputs("on a register read");
            @(negedge pclk);
            psel = 1'b0; penable = 1'b0;
        end

        // STARTED, THROUGH THE BAND SEARCH
        apb_write(4'h0, 16'h0001);
        for (cycle = 0; cycle < 3000; cycle = cycle + 1) begin
            @(negedge clk_ref);
            check_outputs("while starting");
        end

        // RESET AGAIN FROM A RUNNING STATE
        rst_n = 1'b0;
        #1 check_outputs("on reset");
        for (cycle = 0; cycle < 20; cycle = cycle + 1) begin
            @(negedge clk_ref);
            check_outputs("in reset");
        end
        $display("PASS: %0d checks, no unknown output", checks);
        $finish;
    end

endmodule
