// Start-up sequencer of the loop, in REF cycles.

module sq_seq (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        spread_enable,
    input  logic [3:0]  n_int,
    input  logic [23:0] fraction,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic        locked,
    input  logic        slip,
    output logic        en_bias,
    output logic        en_ldo,
    output logic        en_vco,
    output logic        qdiv_rstb,
    output logic        hold,
    output logic        loop_closed,
    output logic        mash_run,
    output logic        spread_run,
    output logic        search_start,
    output logic        lock,
    output logic        cal_fail,
    output logic [27:0] ratio,        // channel word in use, static while the loop runs
    output logic [3:0]  state
);

    localparam logic [3:0] RESET      = 4'd0;
    localparam logic [3:0] BIAS       = 4'd1;
    localparam logic [3:0] REGULATOR  = 4'd2;
    localparam logic [3:0] OSCILLATOR = 4'd3;
    localparam logic [3:0] SEARCH     = 4'd4;
    localparam logic [3:0] ACQUIRE    = 4'd5;
    localparam logic [3:0] LOCK       = 4'd6;
    localparam logic [3:0] SPREAD     = 4'd7;
    localparam logic [3:0] FAIL       = 4'd8;

    // WAITS
    // The regulator gets 5.12 us, past its own start-up of about 3 us.
    localparam logic [11:0] BIAS_WAIT       = 12'd99;
    localparam logic [11:0] REGULATOR_WAIT  = 12'd511;
    localparam logic [11:0] OSCILLATOR_WAIT = 12'd99;
    localparam logic [11:0] ACQUIRE_LIMIT   = 12'd4095;

    logic [3:0]  next;
    logic [11:0] timer;
    logic        timer_done;

    assign timer_done = (state == BIAS && timer == BIAS_WAIT)
                     || (state == REGULATOR && timer == REGULATOR_WAIT)
                     || (state == OSCILLATOR && timer == OSCILLATOR_WAIT)
                     || (state == ACQUIRE && timer == ACQUIRE_LIMIT);

    // NEXT STATE
    always_comb begin
        next = state;
        if (!enable) begin
            next = RESET;
        end else begin
            case (state)
                RESET:      next = BIAS;
                BIAS:       if (timer_done) next = REGULATOR;
                REGULATOR:  if (timer_done) next = OSCILLATOR;
                OSCILLATOR: if (timer_done) next = SEARCH;
                SEARCH:     if (search_done) next = search_fail ? FAIL : ACQUIRE;
                ACQUIRE:    if (locked) next = LOCK;
                            else if (timer_done) next = SEARCH;
                LOCK:       if (slip) next = SEARCH;
                            else if (spread_enable) next = SPREAD;
                SPREAD:     if (slip) next = SEARCH;
                            else if (!spread_enable) next = LOCK;
                FAIL:       next = FAIL;
                default:    next = RESET;
            endcase
        end
    end

    // STATE AND OUTPUTS
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            ratio        <= '0;
            en_bias      <= 1'b0;
            en_ldo       <= 1'b0;
            en_vco       <= 1'b0;
            qdiv_rstb    <= 1'b0;
            hold         <= 1'b1;
            loop_closed  <= 1'b0;
            mash_run     <= 1'b0;
            spread_run   <= 1'b0;
            search_start <= 1'b0;
            lock         <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            state        <= next;
            timer        <= (next == state) ? timer + 12'd1 : 12'd0;
            search_start <= next == SEARCH && state != SEARCH;
            if (next == SEARCH && state != SEARCH) ratio <= {n_int, fraction};

            en_bias     <= next != RESET;
            en_ldo      <= next != RESET && next != BIAS;
            en_vco      <= next != RESET && next != BIAS && next != REGULATOR;
            qdiv_rstb   <= next >= SEARCH;
            hold        <= !(next == ACQUIRE || next == LOCK || next == SPREAD);
            loop_closed <= next == ACQUIRE || next == LOCK || next == SPREAD;
            mash_run    <= next == ACQUIRE || next == LOCK || next == SPREAD;
            spread_run  <= next == SPREAD;
            lock        <= next == LOCK || next == SPREAD;
            cal_fail    <= next == FAIL;
        end
    end

endmodule
