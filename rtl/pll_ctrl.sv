// Leeward-Tank control logic

module pll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb_half,
    input  logic        phase_flag,

    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        band,
    output logic [4:0]  bank,
    output logic [2:0]  icp,
    output logic        en_bias,
    output logic        en_low,
    output logic        en_high,
    output logic        loop_open,
    output logic        lock_clear,
    output logic        locked,
    output logic        fail
);

    typedef enum logic [3:0] {
        OFF       = 4'd0,
        BIAS      = 4'd1,
        OSC_STOP  = 4'd2,
        OSC_START = 4'd3,
        SETTLE    = 4'd4,
        COUNT     = 4'd5,
        CHECK     = 4'd6,
        CLOSE     = 4'd7,
        LOCK_WAIT = 4'd8,
        LOCKED    = 4'd9,
        FAIL      = 4'd10
    } state_t;

    // Register addresses
    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_PUMP    = 3'd1;
    localparam logic [2:0] ADDR_STATUS  = 3'd2;
    localparam logic [2:0] ADDR_CODE    = 3'd3;
    localparam logic [2:0] ADDR_COUNT   = 3'd4;
    localparam logic [2:0] ADDR_LOCK    = 3'd5;

    // Sequence timing in clk cycles
    localparam logic [8:0] BIAS_CYCLES   = 9'd128;
    localparam logic [8:0] STOP_CYCLES   = 9'd64;
    localparam logic [8:0] START_CYCLES  = 9'd128;
    localparam logic [8:0] SETTLE_CYCLES = 9'd64;
    localparam logic [8:0] COUNT_CYCLES  = 9'd256;
    localparam logic [8:0] WINDOW_CYCLES = 9'd64;

    // Search and lock limits
    localparam logic [4:0] SLOWEST_CODE = 5'd31;
    localparam logic [9:0] COUNT_TARGET = 10'd256;
    localparam logic [9:0] COUNT_MIN    = 10'd192;
    localparam logic [9:0] COUNT_MAX    = 10'd336;
    localparam logic [9:0] COUNT_RISE   = 10'd8;
    localparam logic [7:0] LOCK_WINDOWS = 8'd16;
    localparam logic [1:0] RESEARCHES   = 2'd2;

    // Fail causes
    localparam logic [1:0] CAUSE_NONE = 2'd0;
    localparam logic [1:0] CAUSE_MODE = 2'd1;
    localparam logic [1:0] CAUSE_LOCK = 2'd2;

    // Release reset on a clock edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_n = reset_sync[1];

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--) begin
            binary[i] = binary[i + 1] ^ gray[i];
        end
        return binary;
    endfunction

    // Count feedback edges in their own domain, with a Gray copy registered
    // for the crossing. Reset turns the Gm stages off, so no fb_half edge
    // meets the release of this reset.
    logic [9:0]            fb_count;
    logic [9:0]            fb_next;
    (* keep *) logic [9:0] fb_gray;

    assign fb_next = fb_count + 10'd1;

    always_ff @(posedge fb_half or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= 10'd0;
            fb_gray  <= 10'd0;
        end else begin
            fb_count <= fb_next;
            fb_gray  <= fb_next ^ (fb_next >> 1);
        end
    end

    // Synchronise the Gray count and the phase flag. The flow bounds the
    // delay from each Gray flop to gray_meta, and keep holds both stages
    // apart through synthesis.
    (* keep *) logic [9:0] gray_meta;
    (* keep *) logic [9:0] gray_sync;
    (* keep *) logic       flag_meta;
    (* keep *) logic       flag_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= 10'd0;
            gray_sync <= 10'd0;
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
            flag_meta <= phase_flag;
            flag_sync <= flag_meta;
        end
    end

    // Measure between marks. A mark is set on the edge that bounds a
    // window. The Gray count and the flag reach the logic three edges
    // later, so the mark is delayed to meet them there.
    logic       mark;
    logic [1:0] mark_delay;
    logic [9:0] edge_total;
    logic [9:0] edge_start;
    logic       flag_late;
    logic       measure;
    logic [9:0] window_count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mark_delay <= 2'b00;
            edge_total <= 10'd0;
            edge_start <= 10'd0;
            flag_late  <= 1'b0;
        end else begin
            mark_delay <= {mark_delay[0], mark};
            edge_total <= gray_to_binary(gray_sync);
            flag_late  <= flag_sync;
            if (measure) begin
                edge_start <= edge_total;
            end
        end
    end

    assign measure = mark_delay[1];
    assign window_count = edge_total - edge_start;

    // Register block
    logic       enable;
    logic       band_request;
    logic       restart_request;
    logic [2:0] icp_low;
    logic [2:0] icp_high;
    logic       unused_write_bits;

    assign unused_write_bits = ^{reg_wdata[15:7], reg_wdata[3]};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable          <= 1'b1;
            band_request    <= 1'b0;
            restart_request <= 1'b0;
            icp_low         <= 3'd0;
            icp_high        <= 3'd1;
        end else begin
            restart_request <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        enable          <= reg_wdata[0];
                        band_request    <= reg_wdata[1];
                        restart_request <= reg_wdata[2];
                    end
                    ADDR_PUMP: begin
                        icp_low  <= reg_wdata[2:0];
                        icp_high <= reg_wdata[6:4];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Sequencer
    state_t             state;
    logic [8:0]         timer;
    logic               window_ended;
    logic [9:0]         previous_count;
    logic [9:0]         first_count;
    logic [9:0]         search_count;
    logic [7:0]         window;
    logic signed [14:0] lock_sum;
    logic signed [14:0] sum_next;
    logic               good_previous;
    logic               flag_previous;
    logic [1:0]         researches;
    logic               restarted;
    logic               wrong_mode;
    logic               flat_search;
    logic               osc_restarted;
    logic               bank_end;
    logic               lock_lost;
    logic [1:0]         fail_cause;
    logic               window_good;
    logic               count_valid;
    logic               slower_nearer;
    logic               count_flat;
    logic               band_change;

    assign window_ended = timer == 9'd0;
    assign sum_next = lock_sum + $signed({5'd0, window_count}) - $signed({6'd0, WINDOW_CYCLES});
    assign window_good = window >= 8'd2 && sum_next >= -15'sd1 && sum_next <= 15'sd1 && !flag_late;
    assign count_valid = window_count >= COUNT_MIN && window_count <= COUNT_MAX;
    assign slower_nearer = bank != SLOWEST_CODE
                           && COUNT_TARGET - previous_count < window_count - COUNT_TARGET;

    // The bank spans over 9% at every corner, 23 counts or more, so a
    // count that rises by fewer than COUNT_RISE from the slowest code to the
    // fastest follows no code. That is the high band's wrong mode, in which
    // the prescaler runs free and counts inside the valid window.
    assign count_flat = window_count < first_count + COUNT_RISE;
    assign band_change = band_request != band
                         && state != OFF && state != BIAS && state != OSC_STOP;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= OFF;
            timer          <= 9'd0;
            mark           <= 1'b0;
            band           <= 1'b0;
            bank           <= SLOWEST_CODE;
            icp            <= 3'd0;
            en_bias        <= 1'b0;
            en_low         <= 1'b0;
            en_high        <= 1'b0;
            loop_open      <= 1'b1;
            lock_clear     <= 1'b1;
            locked         <= 1'b0;
            fail           <= 1'b0;
            previous_count <= 10'd0;
            first_count    <= 10'd0;
            search_count   <= 10'd0;
            window         <= 8'd0;
            lock_sum       <= 15'sd0;
            good_previous  <= 1'b0;
            flag_previous  <= 1'b0;
            researches     <= 2'd0;
            restarted      <= 1'b0;
            wrong_mode     <= 1'b0;
            flat_search    <= 1'b0;
            osc_restarted  <= 1'b0;
            bank_end       <= 1'b0;
            lock_lost      <= 1'b0;
            fail_cause     <= CAUSE_NONE;
        end else begin
            mark <= 1'b0;
            icp  <= band ? icp_high : icp_low;
            if (timer != 9'd0) begin
                timer <= timer - 9'd1;
            end

            if (!enable) begin
                // Power down
                state      <= OFF;
                en_bias    <= 1'b0;
                en_low     <= 1'b0;
                en_high    <= 1'b0;
                loop_open  <= 1'b1;
                lock_clear <= 1'b1;
                locked     <= 1'b0;
                fail       <= 1'b0;
                bank       <= SLOWEST_CODE;
            end else if (restart_request || band_change) begin
                // Stop the oscillator, then start it afresh in the requested band
                if (state == OFF) begin
                    state <= BIAS;
                    timer <= BIAS_CYCLES - 9'd1;
                end else begin
                    state <= OSC_STOP;
                    timer <= STOP_CYCLES - 9'd1;
                end
                en_bias       <= 1'b1;
                en_low        <= 1'b0;
                en_high       <= 1'b0;
                loop_open     <= 1'b1;
                lock_clear    <= 1'b1;
                locked        <= 1'b0;
                fail          <= 1'b0;
                bank          <= SLOWEST_CODE;
                researches    <= 2'd0;
                restarted     <= 1'b0;
                wrong_mode    <= 1'b0;
                flat_search   <= 1'b0;
                osc_restarted <= 1'b0;
                bank_end      <= 1'b0;
                lock_lost     <= 1'b0;
                fail_cause    <= CAUSE_NONE;
            end else begin
                case (state)
                    OFF: begin
                        state         <= BIAS;
                        timer         <= BIAS_CYCLES - 9'd1;
                        en_bias       <= 1'b1;
                        researches    <= 2'd0;
                        restarted     <= 1'b0;
                        wrong_mode    <= 1'b0;
                        flat_search   <= 1'b0;
                        osc_restarted <= 1'b0;
                        bank_end      <= 1'b0;
                        lock_lost     <= 1'b0;
                        fail_cause    <= CAUSE_NONE;
                    end

                    BIAS, OSC_STOP: begin
                        if (window_ended) begin
                            state   <= OSC_START;
                            timer   <= START_CYCLES - 9'd1;
                            band    <= band_request;
                            bank    <= SLOWEST_CODE;
                            en_low  <= !band_request;
                            en_high <= band_request;
                        end
                    end

                    OSC_START: begin
                        if (window_ended) begin
                            state <= SETTLE;
                            timer <= SETTLE_CYCLES - 9'd1;
                        end
                    end

                    SETTLE: begin
                        if (window_ended) begin
                            state <= COUNT;
                            timer <= COUNT_CYCLES - 9'd1;
                            mark  <= 1'b1;
                        end
                    end

                    COUNT: begin
                        if (window_ended) begin
                            state <= CHECK;
                            mark  <= 1'b1;
                        end
                    end

                    CHECK: begin
                        if (measure) begin
                            search_count <= window_count;
                            if (bank == SLOWEST_CODE) begin
                                first_count <= window_count;
                            end
                            if (!count_valid || (bank == 5'd0 && window_count < COUNT_TARGET && count_flat)) begin
                                // Restart the oscillator once on a wrong mode or a dead one
                                wrong_mode <= 1'b1;
                                if (count_valid) begin
                                    flat_search <= 1'b1;
                                end
                                if (!restarted) begin
                                    state         <= OSC_STOP;
                                    timer         <= STOP_CYCLES - 9'd1;
                                    restarted     <= 1'b1;
                                    osc_restarted <= 1'b1;
                                    en_low        <= 1'b0;
                                    en_high       <= 1'b0;
                                end else begin
                                    state      <= FAIL;
                                    fail       <= 1'b1;
                                    fail_cause <= CAUSE_MODE;
                                end
                            end else if (window_count >= COUNT_TARGET) begin
                                // Keep the nearer of the first code at or above the target and the slower one
                                state <= CLOSE;
                                timer <= SETTLE_CYCLES - 9'd1;
                                if (slower_nearer) begin
                                    bank <= bank + 5'd1;
                                end
                                bank_end <= bank == SLOWEST_CODE && window_count != COUNT_TARGET;
                            end else if (bank == 5'd0) begin
                                state    <= CLOSE;
                                timer    <= SETTLE_CYCLES - 9'd1;
                                bank_end <= 1'b1;
                            end else begin
                                state          <= SETTLE;
                                timer          <= SETTLE_CYCLES - 9'd1;
                                previous_count <= window_count;
                                bank           <= bank - 5'd1;
                            end
                        end
                    end

                    CLOSE: begin
                        if (window_ended) begin
                            state         <= LOCK_WAIT;
                            timer         <= WINDOW_CYCLES - 9'd1;
                            mark          <= 1'b1;
                            loop_open     <= 1'b0;
                            lock_clear    <= 1'b1;
                            window        <= 8'd0;
                            lock_sum      <= 15'sd0;
                            good_previous <= 1'b0;
                            flag_previous <= 1'b0;
                        end
                    end

                    LOCK_WAIT, LOCKED: begin
                        lock_clear <= 1'b0;
                        if (window_ended) begin
                            timer      <= WINDOW_CYCLES - 9'd1;
                            mark       <= 1'b1;
                            lock_clear <= 1'b1;
                        end

                        if (measure) begin
                            if (window != 8'hff) begin
                                window <= window + 8'd1;
                            end
                            if (window != 8'd0) begin
                                lock_sum      <= sum_next;
                                good_previous <= window_good;
                                flag_previous <= flag_late;

                                if (state == LOCK_WAIT) begin
                                    if (window >= 8'd3 && window_good && good_previous) begin
                                        state      <= LOCKED;
                                        locked     <= 1'b1;
                                        researches <= 2'd0;
                                        restarted  <= 1'b0;
                                    end else if (window >= LOCK_WINDOWS) begin
                                        // Restart the oscillator and search again after a
                                        // time-out, or give up
                                        loop_open  <= 1'b1;
                                        lock_clear <= 1'b1;
                                        if (researches == RESEARCHES) begin
                                            state      <= FAIL;
                                            fail       <= 1'b1;
                                            fail_cause <= CAUSE_LOCK;
                                        end else begin
                                            state         <= OSC_STOP;
                                            timer         <= STOP_CYCLES - 9'd1;
                                            researches    <= researches + 2'd1;
                                            osc_restarted <= 1'b1;
                                            en_low        <= 1'b0;
                                            en_high       <= 1'b0;
                                        end
                                    end
                                end else if (sum_next >= 15'sd3 || sum_next <= -15'sd3
                                             || (flag_late && flag_previous)) begin
                                    // Search again on a loss of lock
                                    state      <= SETTLE;
                                    timer      <= SETTLE_CYCLES - 9'd1;
                                    researches <= researches + 2'd1;
                                    locked     <= 1'b0;
                                    lock_lost  <= 1'b1;
                                    loop_open  <= 1'b1;
                                    lock_clear <= 1'b1;
                                    bank       <= SLOWEST_CODE;
                                end
                            end
                        end
                    end

                    FAIL: begin
                        lock_clear <= 1'b1;
                    end

                    default: begin
                        state <= OFF;
                    end
                endcase
            end
        end
    end

    // Read back
    logic signed [7:0] sum_readback;

    assign sum_readback = lock_sum > 15'sd127 ? 8'sd127
                        : lock_sum < -15'sd128 ? -8'sd128
                        : lock_sum[7:0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_rdata <= 16'd0;
        end else begin
            case (reg_addr)
                ADDR_CONTROL: reg_rdata <= {13'd0, 1'b0, band_request, enable};
                ADDR_PUMP:    reg_rdata <= {9'd0, icp_high, 1'b0, icp_low};
                ADDR_STATUS:  reg_rdata <= {state, flat_search, lock_lost, fail_cause, researches, band,
                                            bank_end, osc_restarted, wrong_mode, fail, locked};
                ADDR_CODE:    reg_rdata <= {11'd0, bank};
                ADDR_COUNT:   reg_rdata <= {6'd0, search_count};
                ADDR_LOCK:    reg_rdata <= {window, sum_readback};
                default:      reg_rdata <= 16'd0;
            endcase
        end
    end

endmodule
