// Triangle down-spread of the channel word, 0.5% deep over 3125 FB cycles.

module sq_tri (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        active,        // modulator running
    input  logic        run,           // spread requested
    input  logic [27:0] ratio,         // N0 x 2^24, static while active
    output logic [3:0]  n_int,
    output logic [23:0] fraction
);

    // STEP
    // step = ratio x 0.005 / 1562.5, taken as ratio x 879609 / 2^38 and formed
    // one bit a cycle, because a full multiplier would not close at FB rate.
    localparam logic [19:0] STEP_SCALE = 20'd879609;

    logic [47:0] product;
    logic [47:0] product_next;
    logic [4:0]  product_bit;
    logic [9:0]  step;

    assign product_next = {product[46:0], 1'b0} + (ratio[product_bit] ? {28'b0, STEP_SCALE} : 48'd0);

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            product     <= '0;
            product_bit <= 5'd27;
            step        <= '0;
        end else if (product_bit == 5'd0) begin
            step        <= product_next[47:38];
            product     <= '0;
            product_bit <= 5'd27;
        end else begin
            product     <= product_next;
            product_bit <= product_bit - 5'd1;
        end
    end

    // TRIANGLE
    // 1562 steps up, one cycle at the top and 1562 steps down. A triangle that
    // has started runs to its end, so the word always returns to N0 exactly.
    localparam logic [11:0] TOP  = 12'd1562;
    localparam logic [11:0] LAST = 12'd3124;

    logic [11:0] position;
    logic [27:0] offset;
    logic [27:0] word;

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            position <= '0;
            offset   <= '0;
            word     <= '0;
        end else begin
            if (!active) begin
                position <= '0;
                offset   <= '0;
            end else if (run || position != 12'd0) begin
                position <= position == LAST ? 12'd0 : position + 12'd1;
                if (position < TOP) offset <= offset + {18'b0, step};
                else if (position > TOP) offset <= offset - {18'b0, step};
            end
            word <= ratio - offset;
        end
    end

    assign n_int    = word[27:24];
    assign fraction = word[23:0];

endmodule
