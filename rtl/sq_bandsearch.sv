// Band search by FB counts at a divide of 15 with VCTRL held at VMID.

module sq_bandsearch (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  fb_edges,
    input  logic [27:0] ratio,            // N0 x 2^24
    input  logic        override_enable,
    input  logic [5:0]  override_band,
    input  logic [9:0]  miss_limit,       // allowed miss of the end band, in 1/1024
    output logic [5:0]  band,
    output logic        done,
    output logic        fail
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] COUNT   = 3'd2;
    localparam logic [2:0] MEASURE = 3'd3;
    localparam logic [2:0] DECIDE  = 3'd4;

    logic [2:0]  phase;
    logic [2:0]  trial;          // 0 to 5 binary search, 6 the neighbour
    logic [5:0]  code;
    logic [7:0]  timer;
    logic [7:0]  count;

    // TRIAL ERROR
    // 15 x count x 2^17 - N0 x 2^24 is the frequency error in units of
    // 2^-24 of N, so no division is needed. It is registered before the
    // decision to keep the subtract and the compares in separate cycles. Both
    // differences are formed side by side and the one that is not negative
    // gives the size, so only one carry chain is left in the cycle.
    logic [11:0]        count15;
    logic signed [30:0] difference, reversed;
    logic signed [30:0] error;
    logic [30:0]        error_size, kept_size;
    logic               fast;

    assign count15    = {count, 4'b0} - {4'b0, count};
    assign difference = $signed({2'b00, count15, 17'b0}) - $signed({3'b000, ratio});
    assign reversed   = $signed({3'b000, ratio}) - $signed({2'b00, count15, 17'b0});
    assign fast       = error > 0;

    // REACH OF A BAND
    // ratio x miss_limit, formed one bit a cycle during the first trial, least
    // significant first, so that the sum is only as wide as ratio and the
    // bits below it shift out into the low end of reach.
    logic [37:0] reach;
    logic [3:0]  reach_bit;
    logic        reach_busy;
    logic [28:0] reach_sum;

    assign reach_sum = {1'b0, reach[37:10]} + {1'b0, miss_limit[reach_bit] ? ratio : 28'd0};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reach      <= '0;
            reach_bit  <= '0;
            reach_busy <= 1'b0;
        end else if (start) begin
            reach      <= '0;
            reach_bit  <= 4'd0;
            reach_busy <= 1'b1;
        end else if (reach_busy) begin
            reach <= {reach_sum, reach[9:1]};
            if (reach_bit == 4'd9) reach_busy <= 1'b0;
            else reach_bit <= reach_bit + 4'd1;
        end
    end

    // TRIALS
    logic [5:0]  last_band;
    logic [40:0] miss_scaled;

    assign miss_scaled = {(error_size < kept_size ? error_size : kept_size), 10'b0};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            trial      <= '0;
            code       <= '0;
            band       <= 6'd32;
            timer      <= '0;
            count      <= '0;
            error      <= '0;
            error_size <= '0;
            kept_size  <= '0;
            last_band  <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    fail <= 1'b0;
                    if (override_enable) begin
                        band <= override_band;
                        done <= 1'b1;
                    end else begin
                        trial <= '0;
                        code  <= '0;
                        band  <= 6'd32;
                        timer <= '0;
                        phase <= SETTLE;
                    end
                end

                // Eight cycles cover the two-flop crossing of the FB count.
                SETTLE: begin
                    timer <= timer + 8'd1;
                    count <= '0;
                    if (timer == 8'd7) begin
                        timer <= '0;
                        phase <= COUNT;
                    end
                end

                COUNT: begin
                    timer <= timer + 8'd1;
                    count <= count + {4'b0, fb_edges};
                    if (timer == 8'd127) phase <= MEASURE;
                end

                MEASURE: begin
                    error      <= difference;
                    error_size <= difference[30] ? reversed : difference;
                    phase      <= DECIDE;
                end

                // Frequency falls as the code rises, so a fast trial keeps its bit.
                DECIDE: begin
                    timer <= '0;
                    if (trial < 3'd6) begin
                        if (fast) code <= band;
                        if (trial == 3'd5) begin
                            last_band <= band;
                            kept_size <= error_size;
                            band      <= fast ? (band == 6'd63 ? 6'd62 : band + 6'd1)
                                              : band - 6'd1;
                        end else begin
                            band <= (fast ? band : code) | (6'd16 >> trial);
                        end
                        trial <= trial + 3'd1;
                        phase <= SETTLE;
                    end else begin
                        if (error_size >= kept_size) band <= last_band;
                        fail  <= miss_scaled > {3'b0, reach};
                        done  <= 1'b1;
                        phase <= IDLE;
                    end
                end
            endcase
        end
    end

endmodule
