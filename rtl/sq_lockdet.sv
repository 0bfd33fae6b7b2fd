// Lock detector on the running FB and REF count difference, with the REF watchdog.

module sq_lockdet (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       clk_fb,
    input  logic       rst_fb_n,
    input  logic       arm,          // loop closed
    output logic [3:0] fb_edges,     // FB edges seen in the last REF cycle
    output logic       locked,
    output logic       slip,         // |D| reached 2 while locked
    output logic       wd_request,   // REF lost, FB domain
    output logic       ref_lost,     // wd_request seen in the REF domain
    output logic       lol
);

    // FB EDGE COUNTER
    logic [3:0] fb_count, fb_gray;
    logic [3:0] fb_count_next;
    assign fb_count_next = fb_count + 4'd1;

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count_next;
            fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
        end
    end

    // FB COUNT IN THE REF DOMAIN
    logic [3:0] gray_meta, gray_sync, count_ref, count_last;

    always_comb begin
        count_ref[3] = gray_sync[3];
        for (int i = 2; i >= 0; i--)
            count_ref[i] = count_ref[i + 1] ^ gray_sync[i];
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            count_last <= '0;
            fb_edges   <= '0;
        end else begin
            gray_meta  <= fb_gray;
            gray_sync  <= gray_meta;
            count_last <= count_ref;
            fb_edges   <= count_ref - count_last;
        end
    end

    // RUNNING DIFFERENCE
    // In lock D takes at most two adjacent values, so the lock count also
    // restarts when D spans three. Without this a drift that starts at -1
    // passes 0 and +1 before it trips, and a 0.5% offset can last 512 cycles.
    logic signed [5:0] difference, difference_next;
    logic signed [5:0] lowest, highest, lowest_next, highest_next;
    logic [8:0]        good;
    logic              out_of_step, too_wide;

    assign difference_next = difference + $signed({2'b00, fb_edges}) - 6'sd1;
    assign out_of_step     = difference_next > 6'sd1 || difference_next < -6'sd1;
    assign lowest_next     = difference_next < lowest ? difference_next : lowest;
    assign highest_next    = difference_next > highest ? difference_next : highest;
    assign too_wide        = highest_next - lowest_next > 6'sd1;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            difference <= '0;
            lowest     <= '0;
            highest    <= '0;
            good       <= '0;
            locked     <= 1'b0;
            slip       <= 1'b0;
        end else if (!arm || out_of_step) begin
            difference <= '0;
            lowest     <= '0;
            highest    <= '0;
            good       <= '0;
            locked     <= 1'b0;
            slip       <= arm && locked;
        end else if (!locked && too_wide) begin
            difference <= difference_next;
            lowest     <= difference_next;
            highest    <= difference_next;
            good       <= '0;
            slip       <= 1'b0;
        end else begin
            difference <= difference_next;
            lowest     <= lowest_next;
            highest    <= highest_next;
            slip       <= 1'b0;
            if (!locked) begin
                good <= good + 9'd1;
                if (good == 9'd511) locked <= 1'b1;
            end
        end
    end

    // REF/16 TOGGLE
    logic [2:0] ref_divider;
    logic       ref_toggle;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_divider <= '0;
            ref_toggle  <= 1'b0;
        end else begin
            ref_divider <= ref_divider + 3'd1;
            if (ref_divider == 3'd7) ref_toggle <= ~ref_toggle;
        end
    end

    // WATCHDOG
    // The request is cleared from the REF domain, because the reset that it
    // causes stops the oscillator and with it this domain's clock.
    logic       wd_clear;
    logic       watchdog_rst_n;
    logic       toggle_meta, toggle_sync, toggle_last;
    logic [5:0] quiet;

    assign watchdog_rst_n = rst_fb_n & ~wd_clear;

    always_ff @(posedge clk_fb or negedge watchdog_rst_n) begin
        if (!watchdog_rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            quiet       <= '0;
            wd_request  <= 1'b0;
        end else begin
            toggle_meta <= ref_toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last) quiet <= '0;
            else if (quiet != 6'd32) quiet <= quiet + 6'd1;
            if (quiet == 6'd31 && toggle_sync == toggle_last) wd_request <= 1'b1;
        end
    end

    // REQUEST CLEARED AFTER 16 RETURNED REF EDGES
    logic       lost_meta;
    logic [3:0] returned;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lost_meta <= 1'b0;
            ref_lost  <= 1'b0;
            returned  <= '0;
            wd_clear  <= 1'b0;
        end else begin
            lost_meta <= wd_request;
            ref_lost  <= lost_meta;
            if (!ref_lost) returned <= '0;
            else if (returned != 4'd15) returned <= returned + 4'd1;
            wd_clear <= ref_lost && (returned == 4'd15 || wd_clear);
        end
    end

    // LOSS OF LOCK
    // Held from a slip or a lost REF until lock is asserted again. It follows
    // the registered slip, so that it rises on the edge where lock falls.
    logic lol_flag;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) lol_flag <= 1'b0;
        else if (ref_lost || slip) lol_flag <= 1'b1;
        else if (locked) lol_flag <= 1'b0;
    end

    assign lol = lol_flag | wd_request;

endmodule
