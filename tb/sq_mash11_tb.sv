// Testbench that writes the p sequence of sq_mash11 after reset.

`timescale 1ns / 1ps

module sq_mash11_tb;

    logic        clk_fb = 1'b0;
    logic        rst_n  = 1'b0;
    logic [3:0]  n_int;
    logic [23:0] fraction;
    logic [2:0]  p;

    sq_mash11 dut (.*);

    always #5 clk_fb = ~clk_fb;

    integer count, file, index;
    string  path;

    initial begin
        if (!$value$plusargs("n_int=%d", n_int)
            || !$value$plusargs("fraction=%d", fraction)
            || !$value$plusargs("count=%d", count)
            || !$value$plusargs("out=%s", path)) begin
            $display("usage: +n_int=N +fraction=F +count=C +out=FILE");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);

        // RESET
        #12;
        if (p !== 3'd0) $fatal(1, "p is %b in reset", p);
        rst_n = 1'b1;

        // ONE LINE A CLK_FB EDGE
        for (index = 0; index < count; index = index + 1) begin
            @(posedge clk_fb);
            #1;
            if ($isunknown(p)) $fatal(1, "p unknown at edge %0d", index);
            $fdisplay(file, "%0d", p);
        end
        $fclose(file);
        $finish;
    end

endmodule
