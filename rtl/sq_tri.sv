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
    // step = ratio x 0.005 / 1562.5, taken as bits 38 to 47 of ratio x 879609.
    // A serial multiplier takes one bit of ratio a cycle, least significant
    // first, and keeps its partial product in carry-save form, because a carry
    // across the product would not settle within an FB cycle.
    localparam logic [19:0] STEP_SCALE = 20'd879609;

    logic [27:0] multiplier;
    logic [19:0] partial_sum, partial_carry;
    logic [19:0] row, sum_bits, carry_bits;
    logic [5:0]  product_bit;      // 0 to 47
    logic [9:0]  product_top;
    logic [9:0]  step;

    assign row        = multiplier[0] ? STEP_SCALE : 20'd0;
    assign sum_bits   = partial_sum ^ partial_carry ^ row;
    assign carry_bits = (partial_sum & partial_carry) | (row & (partial_sum | partial_carry));

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            multiplier    <= '0;
            partial_sum   <= '0;
            partial_carry <= '0;
            product_bit   <= 6'd47;
            product_top   <= '0;
            step          <= '0;
        end else begin
            partial_sum   <= {1'b0, sum_bits[19:1]};
            partial_carry <= carry_bits;
            product_top   <= {sum_bits[0], product_top[9:1]};
            if (product_bit == 6'd47) begin
                step        <= {sum_bits[0], product_top[9:1]};
                multiplier  <= ratio;
                product_bit <= '0;
            end else begin
                multiplier  <= multiplier >> 1;
                product_bit <= product_bit + 6'd1;
            end
        end
    end

    // TRIANGLE
    // 1562 steps up, one cycle at the top and 1562 steps down. A triangle that
    // has started runs to its end, so the word always returns to N0 exactly.
    localparam logic [11:0] TOP  = 12'd1562;
    localparam logic [11:0] LAST = 12'd3124;

    logic [11:0] position;
    logic        advancing;

    assign advancing = active && (run || position != 12'd0);

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) position <= '0;
        else if (!active) position <= '0;
        else if (advancing) position <= position == LAST ? 12'd0 : position + 12'd1;
    end

    // OFFSET AND WORD
    // The step is decided a cycle ahead, and offset and word are cut into
    // seven 4-bit segments with the carry and borrow between them registered,
    // because synthesis maps a short adder as a ripple of maj3 cells, 0.7 ns a
    // bit at ss_100C_1v60. Each segment works a cycle behind the one below,
    // and the word's segments are brought back into line at the output. A
    // change of ratio reaches the segments a cycle apart, which is harmless
    // because ratio changes only while the modulator is held in reset.
    localparam int SEGMENTS = 7;

    logic [SEGMENTS-1:0] clear;                // by segment, each a cycle behind the one below
    logic [27:0]         delta [SEGMENTS];     // +step, -step or 0
    logic                falling;              // carry in of -step
    logic [27:0]         offset;               // segment k k cycles late
    logic [SEGMENTS-2:0] carry;
    logic [27:0]         difference;           // ratio - offset, segment k k + 1 cycles late
    logic [SEGMENTS-2:0] borrow;

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            for (int segment = 0; segment < SEGMENTS; segment++) delta[segment] <= '0;
            clear      <= '0;
            falling    <= 1'b0;
            offset     <= '0;
            carry      <= '0;
            difference <= '0;
            borrow     <= '0;
        end else begin
            clear[0] <= !active;
            falling  <= advancing && position > TOP;
            delta[0] <= !advancing ? 28'd0
                      : position < TOP ? {18'd0, step}
                      : position > TOP ? ~{18'd0, step} : 28'd0;
            for (int segment = 1; segment < SEGMENTS; segment++) begin
                clear[segment] <= clear[segment - 1];
                delta[segment] <= delta[segment - 1];
            end

            {carry[0], offset[3:0]} <= clear[0] ? 5'd0
                                     : {1'b0, offset[3:0]} + {1'b0, delta[0][3:0]} + {4'd0, falling};
            {borrow[0], difference[3:0]} <= {1'b0, ratio[3:0]} - {1'b0, offset[3:0]};
            for (int segment = 1; segment < SEGMENTS - 1; segment++) begin
                {carry[segment], offset[4 * segment +: 4]} <= clear[segment] ? 5'd0
                    : {1'b0, offset[4 * segment +: 4]} + {1'b0, delta[segment][4 * segment +: 4]}
                      + {4'd0, carry[segment - 1]};
                {borrow[segment], difference[4 * segment +: 4]} <=
                    {1'b0, ratio[4 * segment +: 4]} - {1'b0, offset[4 * segment +: 4]}
                    - {4'd0, borrow[segment - 1]};
            end
            offset[27:24]     <= clear[SEGMENTS - 1] ? 4'd0
                               : offset[27:24] + delta[SEGMENTS - 1][27:24] + {3'd0, carry[SEGMENTS - 2]};
            difference[27:24] <= ratio[27:24] - offset[27:24] - {3'd0, borrow[SEGMENTS - 2]};
        end
    end

    // ALIGNED WORD
    // Segment k of the difference is delayed a further 6 - k cycles.
    logic [27:0] difference_late [SEGMENTS - 1];
    logic [27:0] word;

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 0; stage < SEGMENTS - 1; stage++) difference_late[stage] <= '0;
        end else begin
            difference_late[0] <= difference;
            for (int stage = 1; stage < SEGMENTS - 1; stage++)
                difference_late[stage] <= difference_late[stage - 1];
        end
    end

    always_comb begin
        word[27:24] = difference[27:24];
        for (int segment = 0; segment < SEGMENTS - 1; segment++)
            word[4 * segment +: 4] = difference_late[SEGMENTS - 2 - segment][4 * segment +: 4];
    end

    assign n_int    = word[27:24];
    assign fraction = word[23:0];

endmodule
