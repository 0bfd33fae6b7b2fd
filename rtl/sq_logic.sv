// Control logic of the loop on REF, FB and PCLK.

module sq_logic (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,

    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    output logic [2:0]  p,
    output logic [5:0]  band,
    output logic [1:0]  pc,
    output logic        en_bias,
    output logic        en_ldo,
    output logic        en_vco,
    output logic        pfd_en,
    output logic        hold,
    output logic        qdiv_rstb,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    logic wd_request;

    // RESETS
    // Asserted at once, released on two edges of each domain's own clock. The
    // watchdog's request also resets the sequencer while REF is stopped.
    logic rst_ref_meta, rst_ref_n;
    logic rst_seq_in_n, rst_seq_meta, rst_seq_n;
    logic rst_fb_meta, rst_fb_n;
    logic rst_pclk_meta, rst_pclk_n;

    assign rst_seq_in_n = rst_n & ~wd_request;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {rst_ref_n, rst_ref_meta} <= 2'b00;
        else {rst_ref_n, rst_ref_meta} <= {rst_ref_meta, 1'b1};

    always_ff @(posedge clk_ref or negedge rst_seq_in_n)
        if (!rst_seq_in_n) {rst_seq_n, rst_seq_meta} <= 2'b00;
        else {rst_seq_n, rst_seq_meta} <= {rst_seq_meta, 1'b1};

    always_ff @(posedge clk_fb or negedge rst_n)
        if (!rst_n) {rst_fb_n, rst_fb_meta} <= 2'b00;
        else {rst_fb_n, rst_fb_meta} <= {rst_fb_meta, 1'b1};

    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) {rst_pclk_n, rst_pclk_meta} <= 2'b00;
        else {rst_pclk_n, rst_pclk_meta} <= {rst_pclk_meta, 1'b1};

    // REGISTERS
    logic        enable, spread_enable, override_enable;
    logic [5:0]  override_band;
    logic [3:0]  n_int;
    logic [23:0] fraction;
    logic [9:0]  miss_limit;
    logic [7:0]  pump_table;
    logic [3:0]  state;

    // code 1 in every quarter of the bank
    localparam logic [7:0] PUMP_TABLE_RESET = 8'h55;

    sq_regs #(.PUMP_TABLE_RESET(PUMP_TABLE_RESET)) regs (
        .pclk, .rst_pclk_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .clk_ref, .rst_ref_n,
        .enable, .spread_enable, .override_enable, .override_band, .n_int, .fraction,
        .miss_limit, .pump_table,
        .band, .state, .lock, .lol, .cal_fail, .wd_request
    );

    // SEQUENCER
    logic        search_start, search_done, search_fail;
    logic        locked, slip, ref_lost;
    logic        loop_closed, mash_run, spread_run;
    logic [27:0] ratio;
    logic [3:0]  fb_edges;

    sq_seq seq (
        .clk_ref, .rst_n(rst_seq_n),
        .enable, .spread_enable, .n_int, .fraction,
        .search_done, .search_fail, .locked, .slip,
        .en_bias, .en_ldo, .en_vco, .qdiv_rstb, .hold, .loop_closed, .mash_run, .spread_run,
        .search_start, .lock, .cal_fail, .ratio, .state
    );

    sq_bandsearch search (
        .clk_ref, .rst_n(rst_seq_n),
        .start(search_start), .fb_edges, .ratio, .override_enable, .override_band, .miss_limit,
        .band, .done(search_done), .fail(search_fail)
    );

    sq_lockdet detector (
        .clk_ref, .rst_ref_n, .clk_fb, .rst_fb_n,
        .arm(loop_closed), .fb_edges, .locked, .slip, .wd_request, .ref_lost, .lol
    );

    assign pfd_en = loop_closed & ~wd_request;

    // PUMP CODE
    // Taken from the table only when the search keeps its band. The pump is held
    // through the trials, so pc does not follow them and stays still while the
    // loop runs, whatever is written to PUMP_TABLE meanwhile.
    always_ff @(posedge clk_ref or negedge rst_seq_n)
        if (!rst_seq_n) pc <= PUMP_TABLE_RESET[5:4];     // band 32 at reset
        else if (search_done) pc <= pump_table[2 * band[5:4] +: 2];

    // MODULATOR ON FB
    // The modulator leaves reset one FB edge before its p is passed on, so
    // the divider never sees p held in reset. Its pipeline then gives p = 0
    // (a divide of 8) for seven edges.
    logic       run_meta, run_sync, run_passed;
    logic       spread_meta, spread_sync;
    logic       mash_rst_n;
    logic [3:0] mash_n_int;
    logic [23:0] mash_fraction;
    logic [2:0] mash_p;

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            run_meta    <= 1'b0;
            run_sync    <= 1'b0;
            run_passed  <= 1'b0;
            spread_meta <= 1'b0;
            spread_sync <= 1'b0;
        end else begin
            run_meta    <= mash_run;
            run_sync    <= run_meta;
            run_passed  <= run_sync;
            spread_meta <= spread_run;
            spread_sync <= spread_meta;
        end
    end

    assign mash_rst_n = rst_fb_n & run_sync;

    sq_tri triangle (
        .clk_fb, .rst_n(rst_fb_n), .active(run_sync), .run(spread_sync), .ratio,
        .n_int(mash_n_int), .fraction(mash_fraction)
    );

    sq_mash11 mash (
        .clk_fb, .rst_n(mash_rst_n), .n_int(mash_n_int), .fraction(mash_fraction), .p(mash_p)
    );

    // Integer divide of 15 for the band search.
    assign p = (run_sync && run_passed) ? mash_p : 3'd7;

endmodule
