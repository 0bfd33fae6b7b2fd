// APB registers on PCLK, with handshakes to and from the REF domain.

module sq_regs #(
    parameter logic [7:0] PUMP_TABLE_RESET         // from sq_logic, which resets pc from it
) (
    input  logic        pclk,
    input  logic        rst_pclk_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    input  logic        clk_ref,
    input  logic        rst_ref_n,
    output logic        enable,
    output logic        spread_enable,
    output logic        override_enable,
    output logic [5:0]  override_band,
    output logic [3:0]  n_int,
    output logic [23:0] fraction,
    output logic [9:0]  miss_limit,
    output logic [7:0]  pump_table,

    input  logic [5:0]  band,
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        wd_request      // asynchronous, from the FB domain
);

    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] N_INT         = 4'h1;
    localparam logic [3:0] FRACTION_LOW  = 4'h2;
    localparam logic [3:0] FRACTION_HIGH = 4'h3;
    localparam logic [3:0] BAND_OVERRIDE = 4'h4;
    localparam logic [3:0] MISS_LIMIT    = 4'h5;
    localparam logic [3:0] BAND          = 4'h6;
    localparam logic [3:0] STATUS        = 4'h7;
    localparam logic [3:0] PUMP_TABLE    = 4'h8;

    // RESET VALUES
    // The channel resets to N0 = 9.37, 6% of allowed miss is 61/1024.
    localparam logic [2:0]  CONTROL_RESET  = 3'b000;
    localparam logic [3:0]  N_INT_RESET    = 4'd9;
    localparam logic [23:0] FRACTION_RESET = 24'd6207570;
    localparam logic [5:0]  BAND_RESET     = 6'd32;
    localparam logic [9:0]  MISS_RESET     = 10'd61;

    localparam int CONFIG_BITS = 3 + 6 + 4 + 24 + 10 + 8;

    // APB WRITES
    // A value that does not fit its field is refused and the register kept.
    logic [2:0]  control_p;
    logic [3:0]  n_int_p;
    logic [23:0] fraction_p;
    logic [5:0]  band_p;
    logic [9:0]  miss_p;
    logic [7:0]  table_p;
    logic        write;
    logic        write_fits;

    assign pready = 1'b1;
    assign write  = psel && penable && pwrite;

    always_comb begin
        case (paddr)
            CONTROL:       write_fits = pwdata[15:3] == '0;
            N_INT:         write_fits = pwdata >= 16'd9 && pwdata <= 16'd13;
            FRACTION_LOW:  write_fits = 1'b1;
            FRACTION_HIGH: write_fits = pwdata[15:8] == '0;
            BAND_OVERRIDE: write_fits = pwdata[15:6] == '0;
            MISS_LIMIT:    write_fits = pwdata[15:10] == '0;
            PUMP_TABLE:    write_fits = pwdata[15:8] == '0;
            default:       write_fits = 1'b0;
        endcase
    end

    // CONFIGURATION TO THE REF DOMAIN
    // Every accepted write marks the configuration dirty. It is copied into
    // a shadow that stays still until the REF side acknowledges the toggle.
    logic [CONFIG_BITS-1:0] config_p, config_shadow;
    logic                   dirty, config_request, config_ack_meta, config_ack_p;
    logic                   config_request_meta, config_request_ref, config_ack_ref;

    assign config_p = {control_p, band_p, n_int_p, fraction_p, miss_p, table_p};

    always_ff @(posedge pclk or negedge rst_pclk_n) begin
        if (!rst_pclk_n) begin
            control_p       <= CONTROL_RESET;
            n_int_p         <= N_INT_RESET;
            fraction_p      <= FRACTION_RESET;
            band_p          <= BAND_RESET;
            miss_p          <= MISS_RESET;
            table_p         <= PUMP_TABLE_RESET;
            dirty           <= 1'b0;
            config_request  <= 1'b0;
            config_ack_meta <= 1'b0;
            config_ack_p    <= 1'b0;
            config_shadow   <= {CONTROL_RESET, BAND_RESET, N_INT_RESET, FRACTION_RESET, MISS_RESET,
                                PUMP_TABLE_RESET};
        end else begin
            config_ack_meta <= config_ack_ref;
            config_ack_p    <= config_ack_meta;
            if (dirty && config_request == config_ack_p) begin
                config_shadow  <= config_p;
                config_request <= ~config_request;
                dirty          <= 1'b0;
            end
            if (write && write_fits) begin
                dirty <= 1'b1;
                case (paddr)
                    CONTROL:       control_p         <= pwdata[2:0];
                    N_INT:         n_int_p           <= pwdata[3:0];
                    FRACTION_LOW:  fraction_p[15:0]  <= pwdata;
                    FRACTION_HIGH: fraction_p[23:16] <= pwdata[7:0];
                    BAND_OVERRIDE: band_p            <= pwdata[5:0];
                    MISS_LIMIT:    miss_p            <= pwdata[9:0];
                    PUMP_TABLE:    table_p           <= pwdata[7:0];
                    default:       ;
                endcase
            end
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            config_request_meta <= 1'b0;
            config_request_ref  <= 1'b0;
            config_ack_ref      <= 1'b0;
            {override_enable, spread_enable, enable} <= CONTROL_RESET;
            override_band       <= BAND_RESET;
            n_int               <= N_INT_RESET;
            fraction            <= FRACTION_RESET;
            miss_limit          <= MISS_RESET;
            pump_table          <= PUMP_TABLE_RESET;
        end else begin
            config_request_meta <= config_request;
            config_request_ref  <= config_request_meta;
            if (config_request_ref != config_ack_ref) begin
                {override_enable, spread_enable, enable, override_band, n_int, fraction, miss_limit,
                 pump_table} <= config_shadow;
                config_ack_ref <= config_request_ref;
            end
        end
    end

    // STATUS FROM THE REF DOMAIN
    // A snapshot moves by the same kind of handshake, so a read never mixes
    // two values of the band. The last snapshot stays readable when REF stops.
    localparam int STATUS_BITS = 6 + 4 + 3;

    logic [STATUS_BITS-1:0] status_shadow, status_p;
    logic                   status_request, status_ack_meta, status_ack_ref;
    logic                   status_request_meta, status_request_p, status_ack_p;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            status_shadow   <= '0;
            status_request  <= 1'b0;
            status_ack_meta <= 1'b0;
            status_ack_ref  <= 1'b0;
        end else begin
            status_ack_meta <= status_ack_p;
            status_ack_ref  <= status_ack_meta;
            if (status_request == status_ack_ref) begin
                status_shadow  <= {band, state, cal_fail, lol, lock};
                status_request <= ~status_request;
            end
        end
    end

    logic lost_meta, lost_p;

    always_ff @(posedge pclk or negedge rst_pclk_n) begin
        if (!rst_pclk_n) begin
            status_request_meta <= 1'b0;
            status_request_p    <= 1'b0;
            status_ack_p        <= 1'b0;
            status_p            <= '0;
            lost_meta           <= 1'b0;
            lost_p              <= 1'b0;
        end else begin
            status_request_meta <= status_request;
            status_request_p    <= status_request_meta;
            if (status_request_p != status_ack_p) begin
                status_p     <= status_shadow;
                status_ack_p <= status_request_p;
            end
            lost_meta <= wd_request;
            lost_p    <= lost_meta;
        end
    end

    // APB READS
    logic [5:0] band_read;
    logic [3:0] state_read;
    logic       lock_read, lol_read, cal_fail_read;

    assign {band_read, state_read, cal_fail_read, lol_read, lock_read} = status_p;

    always_comb begin
        case (paddr)
            CONTROL:       prdata = {13'b0, control_p};
            N_INT:         prdata = {12'b0, n_int_p};
            FRACTION_LOW:  prdata = fraction_p[15:0];
            FRACTION_HIGH: prdata = {8'b0, fraction_p[23:16]};
            BAND_OVERRIDE: prdata = {10'b0, band_p};
            MISS_LIMIT:    prdata = {6'b0, miss_p};
            PUMP_TABLE:    prdata = {8'b0, table_p};
            BAND:          prdata = {10'b0, band_read};
            STATUS:        prdata = {8'b0, state_read, lost_p, cal_fail_read,
                                     lol_read | lost_p, lock_read & ~lost_p};
            default:       prdata = '0;
        endcase
    end

endmodule
