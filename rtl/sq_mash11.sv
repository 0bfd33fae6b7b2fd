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

    // START STATE
    // The pattern at a fraction of k/16 depends on the state the modulator
    // starts from. From zero, 3/8 repeats in 16 cycles with a line at
    // 6.25 MHz that the loop passes; from acc1 at 9/16 and acc2 at 1/4 it
    // repeats in 8, with its lowest line at 12.5 MHz. An integer channel
    // keeps acc1 at 0 and stays idle. acc1's start enters as one extra input
    // on its top segment's first cycle, so the pipeline fills as from zero.
    localparam logic [3:0]  ACC1_START_TOP = 4'd9;        // 9/16
    localparam logic [23:0] ACC2_START     = 24'h400000;  // 1/4

    // INPUT ALIGNMENT
    logic [23:0] fraction_late [SEGMENTS - 1];  // one to five cycles late
    logic [2:0]  offset [SEGMENTS + 1];         // n_int - 8, one to seven cycles late

    // ACCUMULATORS
    logic [23:0]         acc1, acc2;            // segment k k cycles late
    logic [SEGMENTS-1:0] carry1, carry2;
    logic                carry1_last, carry2_last;
    logic [SEGMENTS-2:0] fill;                  // bit k set from edge k + 1
    logic                start;                 // the top segment's first cycle, fraction not 0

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
            acc2        <= ACC2_START;
            carry1      <= '0;
            carry2      <= '0;
            carry1_last <= 1'b0;
            carry2_last <= 1'b0;
            fill        <= '0;
            start       <= 1'b0;
            p           <= '0;
        end else begin
            // fraction_late[3] holds the fraction of edge 0 at edge 4, and the
            // top segment takes it at edge 5
            fill  <= {fill[SEGMENTS-3:0], 1'b1};
            start <= fill[SEGMENTS-3] & ~fill[SEGMENTS-2] & (|fraction_late[SEGMENTS-3]);

            fraction_late[0] <= fraction;
            for (int stage = 1; stage < SEGMENTS - 1; stage++)
                fraction_late[stage] <= fraction_late[stage - 1];
            offset[0] <= 3'(n_int - 4'd8);
            for (int stage = 1; stage <= SEGMENTS; stage++) offset[stage] <= offset[stage - 1];

            {carry1[0], acc1[3:0]} <= {1'b0, acc1[3:0]} + {1'b0, fraction[3:0]};
            {carry2[0], acc2[3:0]} <= {1'b0, acc2[3:0]} + {1'b0, acc1[3:0]};
            for (int segment = 1; segment < SEGMENTS - 1; segment++) begin
                {carry1[segment], acc1[4 * segment +: 4]} <=
                    {1'b0, acc1[4 * segment +: 4]}
                    + {1'b0, fraction_late[segment - 1][4 * segment +: 4]}
                    + {4'd0, carry1[segment - 1]};
            end
            // the top segment is still 0 on its first cycle, so the start
            // value takes its place there
            {carry1[SEGMENTS - 1], acc1[23:20]} <=
                {1'b0, acc1[23:20] | (start ? ACC1_START_TOP : 4'd0)}
                + {1'b0, fraction_late[SEGMENTS - 2][23:20]}
                + {4'd0, carry1[SEGMENTS - 2]};
            for (int segment = 1; segment < SEGMENTS; segment++) begin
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
