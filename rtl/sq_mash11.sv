// MASH 1-1 modulator that sets the feedback divider ratio to 8 + p.

module sq_mash11 (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic [3:0]  n_int,     // 9 to 13
    input  logic [23:0] fraction,
    output logic [2:0]  p
);

    logic [23:0] acc1, acc2;
    logic        carry2_last;

    // ACCUMULATORS
    logic [24:0] sum1, sum2;
    assign sum1 = {1'b0, acc1} + {1'b0, fraction};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};

    // NOISE CANCELLATION
    // The offset runs from -1 to +2, so p stays within three bits only for
    // n_int of 9 to 13.
    logic [2:0] p_next;
    assign p_next = 3'(n_int - 4'd8) + {2'd0, sum1[24]} + {2'd0, sum2[24]}
                    - {2'd0, carry2_last};

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            p           <= '0;
        end else begin
            acc1        <= sum1[23:0];
            acc2        <= sum2[23:0];
            carry2_last <= sum2[24];
            p           <= p_next;
        end
    end

endmodule
