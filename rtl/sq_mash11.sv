// MASH 1-1 modulator that sets the feedback divider ratio to 8 + p.

module sq_mash11 (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic [3:0]  n_int,     // 9 to 13
    input  logic [23:0] fraction,
    output logic [2:0]  p
);

    // Each accumulator is cut into six 4-bit segments with the carry between
    // them registered, and stage 2 adds the registered acc1. Each segment
    // works a cycle behind the one below it. Synthesis maps a short adder as a
    // ripple of maj3 cells, 0.7 ns a bit at ss_100C_1v60, so four bits is the
    // most an FB cycle holds. p is the unpipelined modulator's seven FB edges
    // late and stays 0 for the first seven edges.
    localparam int SEGMENTS = 6;

    // INPUT ALIGNMENT
    logic [23:0] fraction_late [SEGMENTS - 1];  // one to five cycles late
    logic [2:0]  offset [SEGMENTS + 1];         // n_int - 8, one to seven cycles late

    // ACCUMULATORS
    logic [23:0]         acc1, acc2;            // segment k k cycles late
    logic [SEGMENTS-1:0] carry1, carry2;
    logic                carry1_last, carry2_last;

    // NOISE CANCELLATION
    // The offset runs from -1 to +2, so p stays within three bits only for
    // n_int of 9 to 13.
    logic [2:0] p_next;
    assign p_next = offset[SEGMENTS] + {2'd0, carry1_last} + {2'd0, carry2[SEGMENTS - 1]}
                    - {2'd0, carry2_last};

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 0; stage < SEGMENTS - 1; stage++) fraction_late[stage] <= '0;
            for (int stage = 0; stage <= SEGMENTS; stage++) offset[stage] <= '0;
            acc1        <= '0;
            acc2        <= '0;
            carry1      <= '0;
            carry2      <= '0;
            carry1_last <= 1'b0;
            carry2_last <= 1'b0;
            p           <= '0;
        end else begin
            fraction_late[0] <= fraction;
            for (int stage = 1; stage < SEGMENTS - 1; stage++)
                fraction_late[stage] <= fraction_late[stage - 1];
            offset[0] <= 3'(n_int - 4'd8);
            for (int stage = 1; stage <= SEGMENTS; stage++) offset[stage] <= offset[stage - 1];

            {carry1[0], acc1[3:0]} <= {1'b0, acc1[3:0]} + {1'b0, fraction[3:0]};
            {carry2[0], acc2[3:0]} <= {1'b0, acc2[3:0]} + {1'b0, acc1[3:0]};
            for (int segment = 1; segment < SEGMENTS; segment++) begin
                {carry1[segment], acc1[4 * segment +: 4]} <=
                    {1'b0, acc1[4 * segment +: 4]}
                    + {1'b0, fraction_late[segment - 1][4 * segment +: 4]}
                    + {4'd0, carry1[segment - 1]};
                {carry2[segment], acc2[4 * segment +: 4]} <=
                    {1'b0, acc2[4 * segment +: 4]} + {1'b0, acc1[4 * segment +: 4]}
                    + {4'd0, carry2[segment - 1]};
            end
            carry1_last <= carry1[SEGMENTS - 1];
            carry2_last <= carry2[SEGMENTS - 1];

            p <= p_next;
        end
    end

endmodule
