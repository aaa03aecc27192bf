// Control logic testbench
`timescale 1ps / 1ps

// Wait for an event, or end the case as a miss
`define AWAIT(limit, what, argument, label) \
    begin \
        wait_for(limit, seen, what, argument); \
        if (!seen) begin \
            check(1'b0, $sformatf("%s: not seen within %0d cycles", label, limit)); \
            return; \
        end \
    end

module pll_ctrl_tb;

    // Reference, loop and logic figures
    localparam real REF_PERIOD_PS = 4000.0;
    localparam real CLK_PERIOD_PS = 8000.0;
    localparam real REF_HZ        = 250.0e6;
    localparam real PRESET_V      = 0.6;
    localparam real VCTRL_MIN_V   = 0.3;
    localparam real VCTRL_MAX_V   = 0.9;
    localparam real ICP_ZERO_A    = 103.0e-6;
    localparam real ICP_STEP_A    = 35.0e-6;
    localparam real FILTER_R_OHM  = 5900.0;
    localparam real FILTER_C1_F   = 49.0e-12;
    localparam real LOW_TOP_MHZ   = 4100.0;
    localparam real HIGH_TOP_MHZ  = 7687.5;

    // The lock_window cell measures 119 to 361 ps over the corners, inside
    // its budget of 100 to 400 ps. The railed cases take the budget's top and
    // true lock its bottom.
    localparam real WINDOW_TYPICAL_PS   = 200.0;
    localparam real WINDOW_WIDEST_PS    = 400.0;
    localparam real WINDOW_NARROWEST_PS = 100.0;

    // Lock rule: lock at the end of window 3 at the earliest, then the
    // locked register; the lock wait lasts 16 windows
    localparam int  WINDOW_CLOCKS    = 64;
    localparam real WINDOW_PS        = WINDOW_CLOCKS * CLK_PERIOD_PS;
    localparam real LOCK_EARLIEST_PS = (3 * WINDOW_CLOCKS + 3) * CLK_PERIOD_PS;
    localparam real LOCK_LATEST_PS   = 3.5e6;
    localparam real LOCK_WAIT_PS     = 16 * WINDOW_PS;

    // Crossing: Gray bit delays up to the flow's bound on them, and the
    // window of the first synchroniser flop around its clock edge
    localparam real GRAY_DELAY_MAX_PS = 1000.0;
    localparam real SETUP_PS          = 150.0;
    localparam real HOLD_PS           = 50.0;

    // Register addresses and fields
    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_PUMP    = 3'd1;
    localparam logic [2:0] ADDR_STATUS  = 3'd2;
    localparam logic [2:0] ADDR_CODE    = 3'd3;
    localparam logic [2:0] ADDR_COUNT   = 3'd4;
    localparam logic [2:0] ADDR_LOCK    = 3'd5;
    localparam int STATUS_LOCKED      = 0;
    localparam int STATUS_FAIL        = 1;
    localparam int STATUS_WRONG_MODE  = 2;
    localparam int STATUS_RESTARTED   = 3;
    localparam int STATUS_BANK_END    = 4;
    localparam int STATUS_LOCK_LOST   = 10;
    localparam int STATUS_FLAT_SEARCH = 11;
    localparam int CAUSE_MODE = 1;
    localparam int CAUSE_LOCK = 2;
    localparam int STATE_OFF    = 0;
    localparam int STATE_BIAS   = 1;
    localparam int STATE_SETTLE = 4;
    localparam int STATE_COUNT  = 5;
    localparam int STATE_CHECK  = 6;
    localparam int STATE_LOCKED = 9;

    // Design under test
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb_half = 1'b0;
    logic        phase_flag;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic        band;
    logic [4:0]  bank;
    logic [2:0]  icp;
    logic        en_bias;
    logic        en_low;
    logic        en_high;
    logic        loop_open;
    logic        lock_clear;
    logic        locked;
    logic        fail;

    pll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb_half(fb_half), .phase_flag(phase_flag),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .bank(bank), .icp(icp), .en_bias(en_bias), .en_low(en_low), .en_high(en_high),
        .loop_open(loop_open), .lock_clear(lock_clear), .locked(locked), .fail(fail)
    );

    // The logic clock is the reference halved, so every clk edge is a reference edge
    always #(REF_PERIOD_PS) clk = ~clk;

    // Oscillator tables of the three corners, flat index table * 64 + band * 32 + code,
    // and the divider's counts of each band's wrong mode, index (table * 2 + band) * 2 + k
    localparam int TABLES = 3;
    string table_names [0:TABLES - 1] = '{"typ", "slow", "fast"};
    real   table_vc03 [0:TABLES * 64 - 1];
    real   table_vc06 [0:TABLES * 64 - 1];
    real   table_vc09 [0:TABLES * 64 - 1];
    real   table_other [0:TABLES * 64 - 1];
    real   divider_mhz [0:TABLES * 4 - 1];
    real   divider_counts [0:TABLES * 4 - 1];
    int    divider_entries [0:TABLES * 2 - 1];
    int    loading;

    task automatic osc_entry(input int table_band, input int code, input real vc03, input real vc06,
                             input real vc09, input real other);
        int index;
        index = loading * 64 + table_band * 32 + code;
        table_vc03[index] = vc03;
        table_vc06[index] = vc06;
        table_vc09[index] = vc09;
        table_other[index] = other;
    endtask

    task automatic divider_count(input int table_band, input real mhz, input real count);
        int slot;
        slot = loading * 2 + table_band;
        divider_mhz[slot * 2 + divider_entries[slot]] = mhz;
        divider_counts[slot * 2 + divider_entries[slot]] = count;
        divider_entries[slot] = divider_entries[slot] + 1;
    endtask

    initial begin
        for (int slot = 0; slot < TABLES * 2; slot++) begin
            divider_entries[slot] = 0;
        end
        loading = 0;
        `include "oscillator_table_typ.svh"
        loading = 1;
        `include "oscillator_table_slow.svh"
        loading = 2;
        `include "oscillator_table_fast.svh"
    end

    // Model settings, set by each case
    int  table_index;        // 0 typ, 1 slow, 2 fast
    int  phase_index;        // start phase of the oscillator and the fb halver
    real scale;              // oscillator frequency factor
    real extra_step;         // added to the bank steps near code 16, as a fraction of the frequency
    int  wrong_starts;       // starts of the Gm stage that come up in the other mode
    bit  dead;               // the oscillator never starts
    real free_count;         // high band's wrong-mode count, 0 to take the divider's
    real rail_error;         // closed loop stuck at this fractional frequency error, 0 for none
    real fixed_half_mhz;     // fb_half at this rate while the oscillator runs, 0 for none
    real fixed_origin_ps;    // a rising fb_half edge of that rate
    int  fixed_step;         // last toggle of that rate
    real jitter_ps;          // fb edge jitter, uniform
    int  swallow;            // fb halver toggles to drop in the closed loop
    real window_ps;          // lock_window cell's window
    int  block_closes;       // closes whose lock wait the phase flag blocks
    bit  crossing_on;        // Gray bits delayed and sampled with the flop's window
    real lock_limit_ps;      // latest lock after closing
    int  seed;

    real bit_delay_ps [0:9];

    function automatic real uniform(input real low, input real high);
        int draw;
        draw = $random(seed);
        return low + (high - low) * ((draw & 32'h7fffffff) / 2147483647.0);
    endfunction

    task automatic reset_model(input int case_seed);
        scale          = 1.0;
        extra_step     = 0.0;
        wrong_starts   = 0;
        dead           = 1'b0;
        free_count     = 0.0;
        rail_error     = 0.0;
        fixed_half_mhz = 0.0;
        fixed_step     = -2147483647;
        jitter_ps      = 0.0;
        swallow        = 0;
        window_ps      = WINDOW_TYPICAL_PS;
        block_closes   = 0;
        crossing_on    = 1'b1;
        lock_limit_ps  = LOCK_LATEST_PS;
        seed           = case_seed * 16 + phase_index;
        for (int i = 0; i < 10; i++) begin
            bit_delay_ps[i] = uniform(0.0, GRAY_DELAY_MAX_PS);
        end
    endtask

    function automatic int ratio(input int table_band);
        return table_band ? 30 : 16;
    endfunction

    function automatic int slot_of(input int table_band, input int code);
        return table_index * 64 + table_band * 32 + code;
    endfunction

    // Frequency factor of a code, from the case's scale and the extra step
    // between codes 13 and 19
    function automatic real code_factor(input int code);
        int offset;
        offset = 16 - code;
        offset = offset > 3 ? 3 : offset < -3 ? -3 : offset;
        return scale * (1.0 + extra_step * offset);
    endfunction

    // Quadratic through the three vctrl points, MHz
    function automatic real osc_mhz(input int table_band, input int code, input real vctrl_v);
        real v;
        real f03;
        real f06;
        real f09;
        v = vctrl_v < VCTRL_MIN_V ? VCTRL_MIN_V : vctrl_v > VCTRL_MAX_V ? VCTRL_MAX_V : vctrl_v;
        f03 = table_vc03[slot_of(table_band, code)];
        f06 = table_vc06[slot_of(table_band, code)];
        f09 = table_vc09[slot_of(table_band, code)];
        return code_factor(code) * (f03 * (v - 0.6) * (v - 0.9) / 0.18 - f06 * (v - 0.3) * (v - 0.9) / 0.09
                                    + f09 * (v - 0.3) * (v - 0.6) / 0.18);
    endfunction

    function automatic real preset_count(input int table_band, input int code);
        return 256.0 * code_factor(code) * table_vc06[slot_of(table_band, code)] / (ratio(table_band) * 250.0);
    endfunction

    // Count of the other mode, through the divider's counts at the
    // corner. In the high band the prescaler runs free, so the count hardly
    // follows the code.
    function automatic real wrong_count(input int table_band, input int code);
        int  slot;
        real mhz;
        if (table_band == 1 && free_count > 0.0) begin
            return free_count;
        end
        slot = (table_index * 2 + table_band) * 2;
        mhz = code_factor(code) * table_other[slot_of(table_band, code)];
        return divider_counts[slot] + (divider_counts[slot + 1] - divider_counts[slot])
               * (mhz - divider_mhz[slot]) / (divider_mhz[slot + 1] - divider_mhz[slot]);
    endfunction

    // Model state
    bit   running = 1'b0;
    bit   wrong_mode = 1'b0;
    real  vctrl = PRESET_V;
    real  v_integral = PRESET_V;
    logic cell_flag = 1'b0;
    bit   blocking = 1'b0;
    real  icp_a;

    // Gm stage start: wanted mode, other mode or nothing
    logic gm_on;
    assign gm_on = en_low | en_high;

    always @(posedge gm_on) begin
        running = !dead;
        wrong_mode = wrong_starts > 0;
        if (wrong_starts > 0) begin
            wrong_starts = wrong_starts - 1;
        end
    end

    always @(negedge gm_on) begin
        running = 1'b0;
    end

    // lock_window cell: sticky flag, cleared while lock_clear is high
    assign phase_flag = cell_flag;

    always @(posedge lock_clear) begin
        cell_flag = 1'b0;
    end

    // A blocked close holds the flag on through its lock wait
    always @(negedge loop_open) begin
        if (rst_n && block_closes > 0) begin
            blocking = 1'b1;
            block_closes = block_closes - 1;
        end
    end

    always @(posedge loop_open) begin
        blocking = 1'b0;
    end

    // fb period now, ps
    function automatic real fb_period_ps();
        int section;
        section = en_high ? 1 : 0;
        if (wrong_mode) begin
            return 1.024e6 / wrong_count(section, bank);
        end
        if (!loop_open && rail_error != 0.0) begin
            return REF_PERIOD_PS / (1.0 + rail_error);
        end
        return ratio(band) / (osc_mhz(section, bank, vctrl) * 1.0e6) * 1.0e12;
    endfunction

    // Pump charge of one detector pulse into the filter, and the window's flag.
    // The resistor's drop is taken as its average over the reference period,
    // which is enough to close the logic's loops and is no model of the ripple.
    task automatic detector_pulse(input real error_ps);
        if ((error_ps > window_ps || error_ps < -window_ps) && !lock_clear) begin
            cell_flag = 1'b1;
        end
        if (!loop_open) begin
            icp_a = ICP_ZERO_A + ICP_STEP_A * icp;
            v_integral = v_integral + icp_a * error_ps * 1.0e-12 / FILTER_C1_F;
            v_integral = v_integral < VCTRL_MIN_V ? VCTRL_MIN_V
                       : v_integral > VCTRL_MAX_V ? VCTRL_MAX_V : v_integral;
            vctrl = v_integral + icp_a * FILTER_R_OHM * error_ps / REF_PERIOD_PS;
            vctrl = vctrl < VCTRL_MIN_V ? VCTRL_MIN_V : vctrl > VCTRL_MAX_V ? VCTRL_MAX_V : vctrl;
        end
    endtask

    // Oscillator, divider, fb halver and phase detector. The oscillator's
    // phase runs on from its start through the close, and the detector
    // pairs edges as a tri-state PFD does: the first edge starts a pulse,
    // the other input's next edge ends it, and a second edge of the same
    // input is lost. With the loop open the pump is off and vctrl sits at the
    // preset.

    initial begin : loop_model
        real next_fb;
        real fb_nominal;
        real next_ref;
        real up_since;
        real dn_since;
        bit  up_on;
        bit  dn_on;
        bit  was_on;
        bit  half_high;
        real half_period;
        int  step;
        was_on = 1'b0;
        up_on = 1'b0;
        dn_on = 1'b0;
        forever begin
            if (!(running && en_bias && gm_on)) begin
                was_on = 1'b0;
                up_on = 1'b0;
                dn_on = 1'b0;
                vctrl = PRESET_V;
                v_integral = PRESET_V;
                @(clk);
            end else if (fixed_half_mhz > 0.0) begin
                // Fixed-rate fb_half on a grid of its own, each toggle jittered
                half_period = 0.5e6 / fixed_half_mhz;
                step = $rtoi($floor(($realtime - fixed_origin_ps) / half_period)) + 1;
                if (step <= fixed_step) begin
                    step = fixed_step + 1;
                end
                fixed_step = step;
                next_fb = fixed_origin_ps + step * half_period + uniform(-jitter_ps, jitter_ps);
                if (next_fb > $realtime) begin
                    #(next_fb - $realtime);
                end
                if (running && en_bias && gm_on && fixed_half_mhz > 0.0) begin
                    fb_half = step % 2 == 0;
                end
            end else begin
                if (!was_on) begin
                    was_on = 1'b1;
                    fb_nominal = $realtime + REF_PERIOD_PS * ((0.11 + 0.37 * phase_index) % 1.0);
                    next_fb = fb_nominal;
                    next_ref = REF_PERIOD_PS * $ceil(($realtime + 1.0) / REF_PERIOD_PS);
                end
                if (loop_open) begin
                    vctrl = PRESET_V;
                    v_integral = PRESET_V;
                end
                if (next_fb <= next_ref) begin
                    if (next_fb > $realtime) begin
                        #(next_fb - $realtime);
                    end
                    if (running && en_bias && gm_on) begin
                        if (swallow > 0 && !loop_open) begin
                            swallow = swallow - 1;
                        end else begin
                            fb_half = ~fb_half;
                        end
                        if (up_on) begin
                            up_on = 1'b0;
                            detector_pulse($realtime - up_since);
                        end else if (!dn_on) begin
                            dn_on = 1'b1;
                            dn_since = $realtime;
                        end
                        fb_nominal = fb_nominal + fb_period_ps();
                        next_fb = fb_nominal + uniform(-jitter_ps, jitter_ps);
                    end
                end else begin
                    if (next_ref > $realtime) begin
                        #(next_ref - $realtime);
                    end
                    next_ref = next_ref + REF_PERIOD_PS;
                    if (running && en_bias && gm_on) begin
                        if (dn_on) begin
                            dn_on = 1'b0;
                            detector_pulse(dn_since - $realtime);
                        end else if (!up_on) begin
                            up_on = 1'b1;
                            up_since = $realtime;
                        end

                        // A pulse still open past the window sets the flag
                        if (!lock_clear && ((up_on && $realtime - up_since > window_ps)
                                            || (dn_on && $realtime - dn_since > window_ps) || blocking)) begin
                            cell_flag = 1'b1;
                        end
                    end
                end
            end
        end
    end

    // Bookkeeping
    int     failures = 0;
    int     cases = 0;
    int     checks = 0;
    int     case_failures;
    string  case_name;
    string  missed = "";
    realtime case_start;

    int      gm_starts;
    int      lock_rises;
    int      lock_falls;
    int      closes;
    int      fastest_code;
    real     fastest_tried_mhz;
    realtime close_time;
    realtime lock_time;
    realtime lock_delay;
    realtime unlock_time;
    realtime release_time;
    realtime wait_shortest;
    realtime wait_longest;
    int      flagged_windows;
    int      odd_windows;
    int      locked_windows;

    task automatic clear_monitors();
        gm_starts         = 0;
        lock_rises        = 0;
        lock_falls        = 0;
        closes            = 0;
        fastest_code      = 31;
        fastest_tried_mhz = 0.0;
        close_time        = 0;
        lock_time         = 0;
        lock_delay        = 0;
        wait_shortest     = 0;
        wait_longest      = 0;
        flagged_windows   = 0;
        odd_windows       = 0;
        locked_windows    = 0;
    endtask

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (ok) begin
            $display("  ok    %s", what);
        end else begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  FAIL  %s", what);
        end
    endtask

    task automatic fail_now(input string what);
        failures = failures + 1;
        case_failures = case_failures + 1;
        $display("  FAIL  %s at %0.3f us", what, $realtime / 1.0e6);
    endtask

    // Monitors that hold in every case
    always @(posedge gm_on) gm_starts = gm_starts + 1;
    always @(posedge locked) begin
        lock_rises = lock_rises + 1;
        lock_time = $realtime;
        lock_delay = $realtime - close_time;
    end
    always @(negedge locked) begin
        lock_falls = lock_falls + 1;
        unlock_time = $realtime;
    end
    always @(negedge loop_open) begin
        if (rst_n) begin
            closes = closes + 1;
            close_time = $realtime;
        end
    end

    always @(posedge loop_open) begin
        if (rst_n && closes > 0) begin
            if (wait_shortest == 0 || $realtime - close_time < wait_shortest) begin
                wait_shortest = $realtime - close_time;
            end
            if ($realtime - close_time > wait_longest) begin
                wait_longest = $realtime - close_time;
            end
        end
    end

    always @(posedge clk) begin
        if (rst_n && en_low && en_high) begin
            fail_now("both Gm stages enabled");
        end
        if (rst_n && ((en_low && band) || (en_high && !band))) begin
            fail_now("Gm stage and band disagree");
        end
        if (rst_n && loop_open && gm_on && running && !wrong_mode) begin
            if (bank < fastest_code) begin
                fastest_code = bank;
            end
            if (code_factor(bank) * table_vc06[slot_of(en_high, bank)] > fastest_tried_mhz) begin
                fastest_tried_mhz = code_factor(bank) * table_vc06[slot_of(en_high, bank)];
            end
        end
        if (rst_n && dut.measure && (dut.state == STATE_LOCKED)) begin
            locked_windows = locked_windows + 1;
            if (dut.window_count != WINDOW_CLOCKS) begin
                odd_windows = odd_windows + 1;
            end
        end
        if (rst_n && dut.measure && !loop_open && dut.flag_late) begin
            flagged_windows = flagged_windows + 1;
        end
    end

    // Every count starts 64 cycles after its code is set and lasts 256
    realtime code_time;
    realtime count_start;

    always @(bank or posedge gm_on) begin
        code_time = $realtime;
    end

    always @(posedge clk) begin
        if (rst_n && dut.state == STATE_SETTLE && dut.timer == 9'd0) begin
            count_start = $realtime;
            if ($realtime - code_time < 64 * CLK_PERIOD_PS) begin
                fail_now($sformatf("count started %0.0f cycles after the code was set, not 64",
                                   ($realtime - code_time) / CLK_PERIOD_PS));
            end
        end
        if (rst_n && dut.state == STATE_COUNT && dut.timer == 9'd0
            && $realtime - count_start != 256 * CLK_PERIOD_PS) begin
            fail_now($sformatf("count lasted %0.0f cycles, not 256", ($realtime - count_start) / CLK_PERIOD_PS));
        end
    end

    // Clock crossing. Each Gray bit reaches the first synchroniser flop
    // after a delay of its own, and a bit that changes within the flop's
    // setup and hold window of the clock edge is taken at random. The bench
    // writes what the flop took into it after the window, and checks every
    // sample that the logic takes two edges later against the fb_half edges
    // counted here: a Gray count can only read as the count before or after
    // the edge in flight, and the synchroniser's two stages put the sample
    // exactly two edges behind the first flop.
    logic [9:0]  gray_seen = 10'd0;
    realtime     gray_last [0:9];
    realtime     gray_before [0:9];
    realtime     gray_latest = 0;
    int unsigned fb_edges = 0;
    realtime     fb_edge_times [0:15];
    int unsigned range_low [0:2];
    int unsigned range_high [0:2];
    bit          range_valid [0:2];
    int          crossing_samples;
    int          crossing_misses;

    initial begin
        for (int i = 0; i < 10; i++) begin
            gray_last[i] = 0;
            gray_before[i] = 0;
        end
        for (int k = 0; k < 3; k++) begin
            range_valid[k] = 1'b0;
        end
    end

    always @(dut.fb_gray) begin
        for (int i = 0; i < 10; i++) begin
            if (dut.fb_gray[i] !== gray_seen[i]) begin
                gray_before[i] = gray_last[i];
                gray_last[i] = $realtime;
                gray_seen[i] = dut.fb_gray[i];
                gray_latest = $realtime;
            end
        end
    end

    always @(posedge fb_half) begin
        if (rst_n === 1'b1) begin
            fb_edge_times[fb_edges % 16] = $realtime;
            fb_edges = fb_edges + 1;
        end
    end

    always @(negedge rst_n) begin
        fb_edges = 0;
    end

    // fb_half edges before a time, or up to it, among the last 16
    function automatic int unsigned edges_before(input realtime moment, input bit inclusive);
        int unsigned count;
        realtime     edge_time;
        count = fb_edges;
        for (int k = 0; k < 16 && k < fb_edges; k++) begin
            edge_time = fb_edge_times[(fb_edges - 1 - k) % 16];
            if (edge_time < moment || (inclusive && edge_time == moment)) begin
                break;
            end
            count = count - 1;
        end
        return count;
    endfunction

    always @(posedge clk) begin : crossing_monitor
        realtime edge_time;
        realtime arrival;
        bit      armed;
        bit      taken;
        bit      random_bit;
        logic [9:0] value;
        int unsigned low;
        int unsigned high;
        int unsigned sample;
        edge_time = $realtime;
        armed = dut.reset_n === 1'b1;
        #(HOLD_PS + 1.0);

        // What the first flop took at this edge, where a bit moved lately
        value = dut.gray_meta;
        if (armed && crossing_on && gray_latest >= edge_time - SETUP_PS - GRAY_DELAY_MAX_PS) begin
            for (int i = 0; i < 10; i++) begin
                taken = gray_seen[i];
                random_bit = 1'b0;
                arrival = gray_last[i] + bit_delay_ps[i];
                if (arrival > edge_time) begin
                    taken = !taken;
                end
                if ((arrival >= edge_time - SETUP_PS && arrival <= edge_time + HOLD_PS)
                    || (gray_before[i] + bit_delay_ps[i] >= edge_time - SETUP_PS
                        && gray_before[i] + bit_delay_ps[i] <= edge_time + HOLD_PS)) begin
                    random_bit = 1'b1;
                    taken = $random(seed) & 1;
                end
                value[i] = taken;
            end
            dut.gray_meta = value;
        end
        if (crossing_on) begin
            low = edges_before(edge_time - SETUP_PS - GRAY_DELAY_MAX_PS, 1'b0);
            high = edges_before(edge_time + HOLD_PS, 1'b1);
        end else begin
            low = edges_before(edge_time, 1'b0);
            high = edges_before(edge_time, 1'b1);
        end

        // The logic's sample of the edge two before this one
        if (dut.reset_n === 1'b1 && range_valid[1]) begin
            sample = dut.edge_total;
            crossing_samples = crossing_samples + 1;
            if (((sample - range_low[1]) & 10'h3ff) > range_high[1] - range_low[1]) begin
                crossing_misses = crossing_misses + 1;
                if (crossing_misses <= 3) begin
                    $display("  FAIL  synchronised count %0d at %0.3f us, %0d to %0d expected", sample,
                             $realtime / 1.0e6, range_low[1] & 10'h3ff, range_high[1] & 10'h3ff);
                    failures = failures + 1;
                    case_failures = case_failures + 1;
                end
            end
        end
        range_low[1] = range_low[0];
        range_high[1] = range_high[0];
        range_valid[1] = range_valid[0] && dut.reset_n === 1'b1;
        range_low[0] = low;
        range_high[0] = high;
        range_valid[0] = armed && dut.reset_n === 1'b1;
    end

    // A count is right within one, and within the share of an fb_half period
    // by which the crossing's bit delays and sampling window move its ends
    function automatic real count_tolerance(input real count);
        return 1.0 + (GRAY_DELAY_MAX_PS + SETUP_PS + HOLD_PS) * count * 125.0 / 256.0 * 1.0e-6;
    endfunction

    task automatic clear_crossing();
        crossing_samples = 0;
        crossing_misses = 0;
    endtask

    // Register access on the falling edge
    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data = reg_rdata;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Reset, asserted and released away from the clock edges
    task automatic apply_reset();
        #(1234);
        rst_n = 1'b0;
        fb_half = phase_index % 2;
        #(200000);
        @(negedge clk);
        #(1500);
        rst_n = 1'b1;
        release_time = $realtime;

        // Registers take writes once the reset synchroniser has let go
        wait_cycles(3);
    endtask

    localparam int UNTIL_LOCKED = 0;
    localparam int UNTIL_FAIL   = 1;
    localparam int UNTIL_COUNT  = 2;
    localparam int UNTIL_UNLOCK = 3;
    localparam int UNTIL_CLEAR  = 4;
    localparam int UNTIL_CLOSE  = 5;
    localparam int UNTIL_OPEN   = 6;
    localparam int UNTIL_CODE   = 7;
    localparam int UNTIL_START  = 8;

    // Wait on clk for an event, at most limit_cycles
    task automatic wait_for(input int limit_cycles, output bit seen, input int what, input int argument);
        int   waited;
        logic clear_before;
        logic open_before;
        logic gm_before;
        waited = 0;
        seen = 1'b0;
        clear_before = lock_clear;
        open_before = loop_open;
        gm_before = gm_on;
        while (waited < limit_cycles && !seen) begin
            @(posedge clk);
            #1;
            waited = waited + 1;
            case (what)
                UNTIL_LOCKED: seen = locked;
                UNTIL_FAIL:   seen = fail;
                UNTIL_COUNT:  seen = dut.measure && dut.state == STATE_CHECK;
                UNTIL_UNLOCK: seen = !locked;
                UNTIL_CLEAR:  seen = lock_clear && !clear_before;
                UNTIL_CLOSE:  seen = !loop_open && open_before;
                UNTIL_OPEN:   seen = loop_open && !open_before;
                UNTIL_CODE:   seen = bank == argument;
                UNTIL_START:  seen = gm_on && !gm_before;
                default:      seen = 1'b1;
            endcase
            clear_before = lock_clear;
            open_before = loop_open;
            gm_before = gm_on;
        end
    endtask

    // Time from clk's rising edge to fb_half's last rising edge, wrapped
    function automatic real halves_offset();
        real offset;
        offset = fb_edge_times[(fb_edges - 1) % 16] - CLK_PERIOD_PS / 2.0;
        return offset - CLK_PERIOD_PS * $floor(offset / CLK_PERIOD_PS + 0.5);
    endfunction

    // Drop one fb halver toggle, if needed, so that fb_half rises with clk
    // or with its falling edge. The sum moves by at most one.
    task automatic set_halves(input bit aligned);
        real offset;
        offset = halves_offset();
        if ((offset < REF_PERIOD_PS / 2.0 && offset > -REF_PERIOD_PS / 2.0) != aligned) begin
            swallow = 1;
            wait_cycles(2);
        end
    endtask

    // fb_half off clk's rising edge, so that the synchroniser never takes an
    // edge in flight and every window counts exactly
    task automatic halves_off_clock();
        set_halves(1'b0);
    endtask

    // Codes that the search may end on, from the table at the preset. Each
    // count carries one either way, so every code whose count lies within two
    // counts of the nearest code's distance from 256 is right.
    bit    code_accepted [0:31];
    string accepted_codes;

    task automatic expect_search(input int table_band);
        real best;
        real distance;
        best = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            distance = preset_count(table_band, code) - 256.0;
            distance = distance < 0.0 ? -distance : distance;
            best = distance < best ? distance : best;
        end
        accepted_codes = "";
        for (int code = 31; code >= 0; code--) begin
            distance = preset_count(table_band, code) - 256.0;
            distance = distance < 0.0 ? -distance : distance;
            code_accepted[code] = distance <= best + 2.0;
            if (code_accepted[code]) begin
                accepted_codes = {accepted_codes, accepted_codes == "" ? "" : " ", $sformatf("%0d", code)};
            end
        end
    endtask

    // Lock in a band and check the state around it
    task automatic lock_and_check(input int table_band, input int pump_code, input string label, output bit ok);
        bit seen;
        logic [15:0] value;
        wait_for(20000, seen, UNTIL_LOCKED, 0);
        check(seen, $sformatf("%s: locked within 160 us, %0.3f us after reset", label,
                              ($realtime - release_time) / 1.0e6));
        ok = seen;
        if (!seen) begin
            return;
        end
        expect_search(table_band);
        check(code_accepted[bank], $sformatf("%s: code %0d, one of %s", label, bank, accepted_codes));
        check(lock_delay >= LOCK_EARLIEST_PS && lock_delay <= lock_limit_ps,
              $sformatf("%s: lock %0.3f us after closing, %0.3f to %0.3f us", label, lock_delay / 1.0e6,
                        LOCK_EARLIEST_PS / 1.0e6, lock_limit_ps / 1.0e6));
        check(band == table_band && en_bias && en_low == !table_band && en_high == table_band && !loop_open,
              $sformatf("%s: band %0d, bias and Gm stage on, loop closed", label, band));
        check(icp == pump_code, $sformatf("%s: pump code %0d, expected %0d", label, icp, pump_code));
        check(fastest_tried_mhz <= (table_band ? HIGH_TOP_MHZ : LOW_TOP_MHZ),
              $sformatf("%s: fastest code tried (%0d) runs at %0.1f MHz, inside the channel", label,
                        fastest_code, fastest_tried_mhz));
        read_register(ADDR_STATUS, value);
        check(value[STATUS_LOCKED] && !value[STATUS_FAIL], $sformatf("%s: status 0x%04h reads locked", label, value));
        read_register(ADDR_CODE, value);
        check(value[4:0] == bank, $sformatf("%s: code register %0d", label, value[4:0]));
    endtask

    // Outputs at their reset values
    function automatic bit outputs_at_reset();
        return band === 1'b0 && bank === 5'd31 && icp === 3'd0 && en_bias === 1'b0 && en_low === 1'b0
            && en_high === 1'b0 && loop_open === 1'b1 && lock_clear === 1'b1 && locked === 1'b0
            && fail === 1'b0 && reg_rdata === 16'd0;
    endfunction

    // Cases

    task automatic lock_low_from_reset();
        bit ok;
        int falls;
        apply_reset();
        lock_and_check(0, 0, "low band", ok);
        if (!ok) return;
        falls = lock_falls;
        wait_cycles(20 * WINDOW_CLOCKS);
        check(locked && lock_falls == falls, "low band: lock held 20 windows");
    endtask

    task automatic lock_high_from_reset();
        bit ok;
        int falls;
        apply_reset();
        write_register(ADDR_PUMP, 16'h0020);
        write_register(ADDR_CONTROL, 16'h0003);
        lock_and_check(1, 2, "high band", ok);
        if (!ok) return;
        check(gm_starts == 1, $sformatf("high band: Gm stage started once (%0d)", gm_starts));
        falls = lock_falls;
        wait_cycles(20 * WINDOW_CLOCKS);
        check(locked && lock_falls == falls, "high band: lock held 20 windows");
    endtask

    // Target at a fraction of a step above code 16, the step widened near
    // code 16 so that the nearer code wins by more than the two counts that
    // the tie allows
    task automatic target_step(input real extra, input real fraction, input string label);
        bit ok;
        int slow_code;
        real low_count;
        real step_counts;
        slow_code = 16;
        extra_step = extra;
        scale = 1.0;
        scale = 7500.0 / (code_factor(slow_code) * table_vc06[slot_of(1, slow_code)]
                + fraction * (code_factor(slow_code - 1) * table_vc06[slot_of(1, slow_code - 1)]
                              - code_factor(slow_code) * table_vc06[slot_of(1, slow_code)]));
        low_count = preset_count(1, slow_code);
        step_counts = preset_count(1, slow_code - 1) - low_count;
        check(step_counts >= 3.0, $sformatf("%s: step of %0.2f counts from code %0d", label, step_counts,
                                            slow_code));
        apply_reset();
        write_register(ADDR_CONTROL, 16'h0003);
        clear_monitors();
        lock_and_check(1, 1, label, ok);
        if (!ok) return;
        check(bank == (fraction > 0.5 ? slow_code - 1 : slow_code),
              $sformatf("%s: kept the nearer code %0d, counts %0.1f and %0.1f", label, bank, low_count,
                        low_count + step_counts));
    endtask

    task automatic target_between_codes();
        target_step(0.012, 0.1, "0.1 of a step");
        reset_model(13);
        clear_monitors();
        target_step(0.012, 0.9, "0.9 of a step");
    endtask

    task automatic coarse_bank_steps();
        target_step(0.025, 0.3, "0.3 of a coarse step");
        reset_model(39);
        clear_monitors();
        target_step(0.025, 0.7, "0.7 of a coarse step");
    endtask

    // Targets that no code reaches, below the fastest and above the slowest.
    // Every lock wait times out and restarts the oscillator.
    task automatic target_out_of_reach();
        bit seen;
        logic [15:0] value;
        scale = 0.98 * 4000.0 / table_vc09[slot_of(0, 0)];
        apply_reset();
        `AWAIT(60000, UNTIL_FAIL, 0, "too slow: fail")
        check(lock_rises == 0, $sformatf("too slow: fail flagged at %0.1f us, never locked",
                                         ($realtime - case_start) / 1.0e6));
        check(bank == 0, $sformatf("too slow: search ended on the fastest code (%0d)", bank));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_LOCK && value[STATUS_BANK_END] && value[7:6] == 2'd2 && !value[STATUS_FLAT_SEARCH],
              $sformatf("too slow: status 0x%04h gives no lock after two re-searches, bank end, no flat count",
                        value));
        check(closes == 3 && gm_starts == 3,
              $sformatf("too slow: loop closed %0d times and the Gm stage started %0d times, 3 each", closes,
                        gm_starts));
        check(wait_shortest >= LOCK_WAIT_PS && wait_longest <= LOCK_WAIT_PS + 5 * CLK_PERIOD_PS,
              $sformatf("too slow: each lock wait lasted %0.3f to %0.3f us, 16 windows",
                        wait_shortest / 1.0e6, wait_longest / 1.0e6));
        reset_model(15);
        clear_monitors();
        scale = 1.02 * 4000.0 / table_vc03[slot_of(0, 31)];
        apply_reset();
        `AWAIT(60000, UNTIL_FAIL, 0, "too fast: fail")
        check(lock_rises == 0 && gm_starts == 3,
              $sformatf("too fast: fail flagged, never locked, %0d starts of the Gm stage", gm_starts));
        check(fastest_code == 31, $sformatf("too fast: no code past the slowest tried (fastest %0d)",
                                            fastest_code));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_LOCK && value[STATUS_BANK_END],
              $sformatf("too fast: status 0x%04h gives no lock, bank end", value));
    endtask

    // Oscillator that starts in the other mode once, and is cured by the restart
    task automatic wrong_mode_once(input int table_band, input real count_override);
        bit seen;
        bit ok;
        logic [15:0] value;
        real expected;
        wrong_starts = 1;
        free_count = count_override;
        apply_reset();
        if (table_band) begin
            write_register(ADDR_CONTROL, 16'h0003);
        end
        `AWAIT(2000, UNTIL_COUNT, 0, "first count")
        @(posedge clk);
        read_register(ADDR_COUNT, value);
        expected = wrong_count(table_band, 31);
        check(value >= expected - count_tolerance(expected) && value <= expected + count_tolerance(expected),
              $sformatf("band %0d: other mode counted %0d at code 31, %0.1f from the divider's counts", table_band,
                        value, expected));
        lock_and_check(table_band, table_band, $sformatf("band %0d after the restart", table_band), ok);
        if (!ok) return;
        check(gm_starts == 2, $sformatf("band %0d: Gm stage started %0d times, 2 expected", table_band,
                                        gm_starts));
        read_register(ADDR_STATUS, value);
        check(value[STATUS_WRONG_MODE] && value[STATUS_RESTARTED] && value[STATUS_FLAT_SEARCH] == table_band,
              $sformatf("band %0d: status 0x%04h flags the wrong mode, the restart and a flat count in the high band",
                        table_band, value));
    endtask

    task automatic wrong_mode_low_at_start();
        wrong_mode_once(0, 0.0);
    endtask

    task automatic wrong_mode_high_at_start();
        wrong_mode_once(1, 0.0);
    endtask

    // The prescaler running free at a count of 225 in the high band
    task automatic free_running_count_225();
        wrong_mode_once(1, 225.0);
        check(lock_time - release_time < 200.0e6,
              $sformatf("locked %0.1f us after reset, one restart", (lock_time - release_time) / 1.0e6));
    endtask

    // Other mode again after the restart
    task automatic wrong_mode_stays(input int table_band);
        bit seen;
        logic [15:0] value;
        wrong_starts = 2;
        apply_reset();
        if (table_band) begin
            write_register(ADDR_CONTROL, 16'h0003);
        end
        `AWAIT(30000, UNTIL_FAIL, 0, "fail")
        check(lock_rises == 0 && gm_starts == 2, $sformatf("fail flagged after %0d starts of the Gm stage",
                                                           gm_starts));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_MODE && value[STATUS_WRONG_MODE] && value[STATUS_FLAT_SEARCH] == table_band,
              $sformatf("status 0x%04h gives the mode check as the cause", value));
        read_register(ADDR_COUNT, value);
        check(table_band ? value >= 192 && value < 256 : value > 336,
              $sformatf("last count %0d, from the divider's counts", value));
    endtask

    task automatic wrong_mode_low_stays();
        wrong_mode_stays(0);
    endtask

    task automatic wrong_mode_high_stays();
        wrong_mode_stays(1);
    endtask

    // Oscillator that never starts
    task automatic dead_oscillator();
        bit seen;
        logic [15:0] value;
        dead = 1'b1;
        apply_reset();
        `AWAIT(4000, UNTIL_FAIL, 0, "fail")
        check(lock_rises == 0 && gm_starts == 2, $sformatf("fail flagged after %0d starts of the Gm stage",
                                                           gm_starts));
        read_register(ADDR_COUNT, value);
        check(value == 0, $sformatf("count %0d", value));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_MODE, $sformatf("status 0x%04h gives the mode check as the cause", value));
        check(en_bias && loop_open, "bias on and loop open in the fail state");
    endtask

    // Frequency step past the vctrl range in lock
    task automatic loss_of_lock();
        bit seen;
        bit ok;
        logic [15:0] value;
        int first_code;
        realtime step_time;
        apply_reset();
        write_register(ADDR_CONTROL, 16'h0003);
        lock_and_check(1, 1, "before the step", ok);
        if (!ok) return;
        first_code = bank;
        wait_cycles(5 * WINDOW_CLOCKS);
        step_time = $realtime;
        scale = 1.03;
        `AWAIT(6 * WINDOW_CLOCKS, UNTIL_UNLOCK, 0, "loss after a 3% step")
        check(loop_open, $sformatf("loss %0.3f us after a 3%% step, loop opened for a new search",
                                   ($realtime - step_time) / 1.0e6));
        read_register(ADDR_STATUS, value);
        check(value[7:6] == 2'd1 && value[STATUS_LOCK_LOST],
              $sformatf("status 0x%04h counts the loss as a re-search", value));
        clear_monitors();
        lock_and_check(1, 1, "after the step", ok);
        if (!ok) return;
        check(bank > first_code, $sformatf("new code %0d is slower than %0d", bank, first_code));
        read_register(ADDR_STATUS, value);
        check(value[STATUS_LOCK_LOST] && value[7:6] == 2'd0,
              $sformatf("status 0x%04h records the loss, re-searches cleared", value));
    endtask

    // A loss of lock takes one of the two re-searches: a loop that then
    // rails fails after two more closes
    task automatic loss_counted_as_research();
        bit seen;
        bit ok;
        logic [15:0] value;
        apply_reset();
        lock_and_check(0, 0, "first lock", ok);
        if (!ok) return;
        rail_error = 0.006;
        window_ps = WINDOW_WIDEST_PS;
        `AWAIT(8 * WINDOW_CLOCKS, UNTIL_UNLOCK, 0, "loss on the railed loop")
        clear_monitors();
        `AWAIT(60000, UNTIL_FAIL, 0, "fail")
        read_register(ADDR_STATUS, value);
        check(closes == 2 && lock_rises == 0 && value[9:8] == CAUSE_LOCK,
              $sformatf("fail after %0d closes following the loss, 2 expected, status 0x%04h", closes, value));
    endtask

    // Two lock waits blocked, then lock: the re-searches are cleared on lock
    task automatic researches_cleared_on_lock();
        bit seen;
        bit ok;
        logic [15:0] value;
        block_closes = 2;
        apply_reset();
        lock_and_check(0, 0, "third close", ok);
        if (!ok) return;
        check(closes == 3 && gm_starts == 3,
              $sformatf("locked on close %0d after %0d starts of the Gm stage, 3 each", closes, gm_starts));
        read_register(ADDR_STATUS, value);
        check(value[7:6] == 2'd0 && value[STATUS_RESTARTED],
              $sformatf("status 0x%04h: re-searches cleared on lock", value));
        block_closes = 1;
        scale = 1.03;
        `AWAIT(8 * WINDOW_CLOCKS, UNTIL_UNLOCK, 0, "loss after a 3% step")
        clear_monitors();
        lock_and_check(0, 0, "after the loss and a blocked close", ok);
        if (!ok) return;
        check(closes == 2, $sformatf("locked on close %0d after the loss, 2 expected", closes));
    endtask

    // A restart, lock, then a jump into the other mode: the restart is
    // allowed again, because lock clears it
    task automatic restarted_cleared_on_lock();
        bit seen;
        bit ok;
        logic [15:0] value;
        wrong_starts = 1;
        apply_reset();
        lock_and_check(0, 0, "after the first restart", ok);
        if (!ok) return;
        wrong_mode = 1'b1;
        `AWAIT(8 * WINDOW_CLOCKS, UNTIL_UNLOCK, 0, "loss on the jump into the other mode")
        clear_monitors();
        lock_and_check(0, 0, "after the second restart", ok);
        if (!ok) return;
        check(gm_starts == 1 && !fail, $sformatf("Gm stage restarted %0d times after the jump, once expected",
                                                 gm_starts));
    endtask

    // Band change in lock
    task automatic band_change_in_lock();
        bit ok;
        int low_code;
        apply_reset();
        write_register(ADDR_PUMP, 16'h0031);
        lock_and_check(0, 1, "low band", ok);
        if (!ok) return;
        low_code = bank;
        clear_monitors();
        write_register(ADDR_CONTROL, 16'h0003);
        wait_cycles(2);
        check(!locked && !en_low && !en_high && loop_open, "lock, Gm stages and loop released at once");
        wait_cycles(60);
        check(!en_low && !en_high, "both Gm stages off for 64 cycles");
        lock_and_check(1, 3, "high band", ok);
        if (!ok) return;
        write_register(ADDR_CONTROL, 16'h0001);
        clear_monitors();
        lock_and_check(0, 1, "back in the low band", ok);
        if (!ok) return;
        check(bank >= low_code - 1 && bank <= low_code + 1,
              $sformatf("low band code %0d again, or its neighbour (first %0d)", bank, low_code));
    endtask

    // Edges of the lock rule: one flagged window, two flagged windows, and
    // the sum moved by dropped feedback edges. Only the forced flags count.
    task automatic lock_rule_edges();
        bit seen;
        bit ok;
        logic [15:0] value;
        int falls;
        int sum_before;
        realtime step_time;
        window_ps = 1.0e9;
        apply_reset();
        lock_and_check(0, 0, "low band", ok);
        if (!ok) return;
        halves_off_clock();
        wait_cycles(2 * WINDOW_CLOCKS);
        check(locked, "still locked with fb_half off the clock edge");
        falls = lock_falls;
        `AWAIT(2 * WINDOW_CLOCKS, UNTIL_CLEAR, 0, "window start")
        wait_cycles(WINDOW_CLOCKS / 2);
        cell_flag = 1'b1;
        wait_cycles(3 * WINDOW_CLOCKS);
        check(locked && lock_falls == falls, "one flagged window: still locked");
        `AWAIT(2 * WINDOW_CLOCKS, UNTIL_CLEAR, 0, "window start")
        wait_cycles(WINDOW_CLOCKS / 2);
        cell_flag = 1'b1;
        `AWAIT(2 * WINDOW_CLOCKS, UNTIL_CLEAR, 0, "window start")
        wait_cycles(WINDOW_CLOCKS / 2);
        cell_flag = 1'b1;
        `AWAIT(2 * WINDOW_CLOCKS, UNTIL_CLEAR, 0, "window start")
        step_time = $realtime;
        wait_cycles(8);
        check(!locked && loop_open && lock_falls == falls + 1,
              $sformatf("two flagged windows running: lock lost %0.0f ns after the second",
                        (unlock_time - step_time) / 1.0e3));
        clear_monitors();
        lock_and_check(0, 0, "searched again", ok);
        if (!ok) return;
        halves_off_clock();
        wait_cycles(2 * WINDOW_CLOCKS);
        check(locked, "still locked with fb_half off the clock edge");
        falls = lock_falls;
        read_register(ADDR_LOCK, value);
        sum_before = $signed(value[7:0]);
        swallow = 2 * (sum_before + 2);
        wait_cycles(3 * WINDOW_CLOCKS);
        read_register(ADDR_LOCK, value);
        check(locked && lock_falls == falls && $signed(value[7:0]) == -2,
              $sformatf("%0d fb_half edges dropped: sum %0d to %0d, still locked", sum_before + 2, sum_before,
                        $signed(value[7:0])));
        swallow = 2;
        wait_cycles(WINDOW_CLOCKS + 8);
        check(!locked && loop_open && lock_falls == falls + 1, "one more dropped: sum -3, lock lost");
    endtask

    // Lock wait: a flag in the blanking window, a flag in window 2, and a
    // sum held at -2 from window 3 on. Only the forced flags count.
    task automatic lock_wait_rules();
        bit seen;
        bit ok;
        logic [15:0] value;
        int sum_before;
        window_ps = 1.0e9;
        apply_reset();
        `AWAIT(20000, UNTIL_CLOSE, 0, "close")
        wait_cycles(WINDOW_CLOCKS / 2);
        cell_flag = 1'b1;
        lock_and_check(0, 0, "flag in window 1", ok);
        if (!ok) return;
        check(lock_delay == LOCK_EARLIEST_PS, $sformatf("flag in window 1: locked %0.3f us after closing, as unflagged",
                                                        lock_delay / 1.0e6));
        reset_model(41);
        window_ps = 1.0e9;
        clear_monitors();
        apply_reset();
        `AWAIT(20000, UNTIL_CLOSE, 0, "close")
        wait_cycles(WINDOW_CLOCKS + WINDOW_CLOCKS / 2);
        cell_flag = 1'b1;
        lock_and_check(0, 0, "flag in window 2", ok);
        if (!ok) return;
        check(lock_delay == LOCK_EARLIEST_PS + WINDOW_PS,
              $sformatf("flag in window 2: locked %0.3f us after closing, a window later", lock_delay / 1.0e6));
        reset_model(42);
        window_ps = 1.0e9;
        clear_monitors();
        apply_reset();
        `AWAIT(20000, UNTIL_CLOSE, 0, "close")
        wait_cycles(2 * WINDOW_CLOCKS - 16);
        halves_off_clock();
        `AWAIT(2 * WINDOW_CLOCKS, UNTIL_CLEAR, 0, "window start")
        wait_cycles(8);
        read_register(ADDR_LOCK, value);
        sum_before = $signed(value[7:0]);
        swallow = 2 * (sum_before + 2);
        wait_for(20 * WINDOW_CLOCKS, seen, UNTIL_LOCKED, 0);
        check(!seen && loop_open && closes == 1,
              $sformatf("sum %0d less %0d edges from window 3: no lock, lock wait timed out", sum_before,
                        sum_before + 2));
        lock_and_check(0, 0, "after the time-out", ok);
        if (!ok) return;
        check(closes == 2 && lock_rises == 1 && gm_starts == 2,
              $sformatf("locked on the second close (%0d) after a restart (%0d starts)", closes, gm_starts));
    endtask

    // Reset in the middle of a search
    task automatic reset_mid_search();
        bit seen;
        bit ok;
        apply_reset();
        `AWAIT(20000, UNTIL_CODE, 24, "code 24")
        #(2345);
        rst_n = 1'b0;
        #(100);
        check(outputs_at_reset(), "outputs at their reset values 100 ps after reset, with no clock edge");
        #(300000);
        @(negedge clk);
        #(700);
        rst_n = 1'b1;
        release_time = $realtime;
        clear_monitors();
        lock_and_check(0, 0, "after the reset", ok);
    endtask

    // Reset released at several points of the cycle: nothing moves before the
    // second rising edge, the sequence starts on the third, and a write is
    // taken from the third edge on
    task automatic reset_release();
        real offsets [0:2];
        logic [15:0] value;
        bit still;
        offsets[0] = 100.0;
        offsets[1] = 4000.0;
        offsets[2] = 7900.0;
        for (int index = 0; index < 3; index++) begin
            for (int taken = 0; taken < 2; taken++) begin
                rst_n = 1'b0;
                #(100000);
                @(posedge clk);
                #(offsets[index]);
                rst_n = 1'b1;
                if (!taken) begin
                    reg_write = 1'b1;
                    reg_addr = ADDR_CONTROL;
                    reg_wdata = 16'h0003;
                end
                still = 1'b1;
                for (int count = 1; count <= 2; count++) begin
                    @(posedge clk);
                    #1;
                    still = still && outputs_at_reset() && dut.state == STATE_OFF;
                end
                @(negedge clk);
                reg_write = 1'b0;
                if (taken) begin
                    reg_write = 1'b1;
                    reg_addr = ADDR_CONTROL;
                    reg_wdata = 16'h0003;
                end
                @(posedge clk);
                #1;
                check(still && en_bias && dut.state == STATE_BIAS,
                      $sformatf("released %0.0f ps after an edge: still through edge 2, bias on at edge 3",
                                offsets[index]));
                @(negedge clk);
                reg_write = 1'b0;
                read_register(ADDR_CONTROL, value);
                check(value == (taken ? 16'h0003 : 16'h0001),
                      $sformatf("released %0.0f ps after an edge: a write at edge %0d %s (control 0x%04h)",
                                offsets[index], taken ? 3 : 1, taken ? "is taken" : "is lost", value));
            end
        end
    endtask

    // Loop railed a little off the target, at the widest window: never locked
    task automatic railed_loop(input real error);
        bit seen;
        real errors [0:1];
        errors[0] = error;
        errors[1] = -error;
        for (int index = 0; index < 2; index++) begin
            reset_model(23 + index);
            clear_monitors();
            rail_error = errors[index];
            window_ps = WINDOW_WIDEST_PS;
            apply_reset();
            `AWAIT(60000, UNTIL_FAIL, 0, "fail")
            check(lock_rises == 0 && closes == 3, $sformatf("%0.1f%%: never locked, fail flagged after %0d closes",
                                                            100.0 * errors[index], closes));
            check(flagged_windows >= 3 * 15, $sformatf("%0.1f%%: phase flag in %0d of 48 windows",
                                                       100.0 * errors[index], flagged_windows));
        end
    endtask

    task automatic railed_loop_0p2();
        railed_loop(0.002);
    endtask

    task automatic railed_loop_0p6();
        railed_loop(0.006);
    endtask

    // True lock at the narrowest window, held 1000 windows, with fb_half
    // rising with clk in odd start phases and with its falling edge in even
    // ones. Where it rises with clk and the Gray bits have no delay, the
    // synchroniser takes the edge in flight at random and windows count 63 or
    // 65; with the falling edge, never.
    task automatic true_lock_1000_windows();
        bit ok;
        int falls;
        logic [15:0] value;
        realtime offset;
        bit aligned;
        window_ps = WINDOW_NARROWEST_PS;
        jitter_ps = 10.0;
        apply_reset();
        lock_and_check(0, 0, "narrowest window", ok);
        if (!ok) return;

        // Bits with no delay of their own, so that the edge on clk is in flight
        set_halves(phase_index % 2);
        if (phase_index % 2) begin
            for (int i = 0; i < 10; i++) begin
                bit_delay_ps[i] = 0.0;
            end
        end
        wait_cycles(2 * WINDOW_CLOCKS);
        locked_windows = 0;
        odd_windows = 0;
        falls = lock_falls;
        wait_cycles(1000 * WINDOW_CLOCKS + 8);
        check(locked && lock_falls == falls, $sformatf("lock held %0d windows", locked_windows));
        offset = halves_offset();
        aligned = offset < 1000.0 && offset > -1000.0;
        check(aligned ? odd_windows > 0 : odd_windows == 0,
              $sformatf("fb_half rises %0.0f ps from clk rising: %0d of the windows counted 63 or 65",
                        offset, odd_windows));
        read_register(ADDR_LOCK, value);
        check($signed(value[7:0]) >= -1 && $signed(value[7:0]) <= 1,
              $sformatf("sum %0d after 1000 windows", $signed(value[7:0])));
    endtask

    // fb_half counted right up to the low band's other mode
    task automatic fb_half_rates();
        bit seen;
        logic [15:0] value;
        int count;
        real expected;
        real rates [0:7];
        rates[0] = 117.0;
        rates[1] = 125.0;
        rates[2] = 133.0;
        rates[3] = 234.0;
        rates[4] = 242.0;
        rates[5] = 250.0;
        rates[6] = 258.0;
        rates[7] = 266.0;
        for (int index = 0; index < 8; index++) begin
            reset_model(28 + index);
            fixed_half_mhz = rates[index];
            fixed_origin_ps = uniform(0.0, CLK_PERIOD_PS);
            jitter_ps = 20.0;
            apply_reset();
            `AWAIT(2000, UNTIL_COUNT, 0, "count")
            @(posedge clk);
            read_register(ADDR_COUNT, value);
            count = value;
            expected = 256.0 * rates[index] / 125.0;
            read_register(ADDR_STATUS, value);
            check(count >= expected - count_tolerance(expected) && count <= expected + count_tolerance(expected)
                  && value[STATUS_WRONG_MODE] == (expected > 336.0),
                  $sformatf("fb_half %0.0f MHz: count %0d, expected %0.1f, wrong mode %0d", rates[index], count,
                            expected, value[STATUS_WRONG_MODE]));
        end
    endtask

    // Counts at the edges of the valid window, exactly, with fb_half edges
    // placed half their spacing from the clock's rising edges
    task automatic count_window_edges();
        bit seen;
        logic [15:0] value;
        int count;
        int targets [0:3];
        int common;
        targets[0] = 191;
        targets[1] = 192;
        targets[2] = 336;
        targets[3] = 337;
        for (int index = 0; index < 4; index++) begin
            reset_model(50 + index);
            crossing_on = 1'b0;
            fixed_half_mhz = targets[index] * 125.0 / 256.0;
            common = 256;
            while (targets[index] % common != 0) begin
                common = common / 2;
            end
            fixed_origin_ps = CLK_PERIOD_PS / 2.0 + 0.5 * CLK_PERIOD_PS * common / targets[index];
            apply_reset();
            `AWAIT(2000, UNTIL_COUNT, 0, "count")
            @(posedge clk);
            read_register(ADDR_COUNT, value);
            count = value;
            read_register(ADDR_STATUS, value);
            check(count == targets[index] && value[STATUS_WRONG_MODE] == (count < 192 || count > 336),
                  $sformatf("count %0d of %0d: wrong mode %0d", count, targets[index], value[STATUS_WRONG_MODE]));
        end
    endtask

    // The crossing at rates up to fb_half's fastest, 3.5 ns, with random,
    // alternating and equal bit delays
    task automatic crossing();
        real rates [0:4];
        rates[0] = 96.0;
        rates[1] = 125.37;
        rates[2] = 133.0;
        rates[3] = 200.0;
        rates[4] = 1.0e6 / 3500.0;
        for (int index = 0; index < 5; index++) begin
            for (int pattern = 0; pattern < 3; pattern++) begin
                reset_model(60 + index * 3 + pattern);
                for (int i = 0; i < 10; i++) begin
                    if (pattern == 1) begin
                        bit_delay_ps[i] = i % 2 ? GRAY_DELAY_MAX_PS : 0.0;
                    end else if (pattern == 2) begin
                        bit_delay_ps[i] = GRAY_DELAY_MAX_PS / 2.0;
                    end
                end
                fixed_half_mhz = rates[index];
                fixed_origin_ps = uniform(0.0, CLK_PERIOD_PS);
                jitter_ps = 20.0;
                apply_reset();
                clear_crossing();
                wait_cycles(1500);
                check(crossing_samples > 1400 && crossing_misses == 0,
                      $sformatf("fb_half %0.1f MHz, delays %s: %0d samples, %0d outside the edge in flight",
                                rates[index], pattern == 0 ? "random" : pattern == 1 ? "alternating" : "equal",
                                crossing_samples, crossing_misses));
            end
        end
    endtask

    // Registers and power-down
    task automatic registers_and_power_down();
        bit ok;
        logic [15:0] value;
        apply_reset();
        read_register(ADDR_CONTROL, value);
        check(value == 16'h0001, $sformatf("control resets to 0x%04h (enabled, low band)", value));
        write_register(ADDR_PUMP, 16'h0057);
        read_register(ADDR_PUMP, value);
        check(value == 16'h0057, $sformatf("pump codes read back 0x%04h", value));
        lock_and_check(0, 7, "low band, pump code 7", ok);
        if (!ok) return;
        write_register(ADDR_CONTROL, 16'h0000);
        wait_cycles(2);
        check(!en_bias && !en_low && !en_high && loop_open && !locked && !fail, "power-down releases everything");
        write_register(ADDR_CONTROL, 16'h0001);
        clear_monitors();
        lock_and_check(0, 7, "enabled again", ok);
        if (!ok) return;
        write_register(ADDR_CONTROL, 16'h0005);
        wait_cycles(2);
        check(!locked && loop_open, "restart request opens the loop");
        clear_monitors();
        lock_and_check(0, 7, "after the restart request", ok);
    endtask

    // Case list
    localparam int CASES = 26;
    string case_names [0:CASES - 1] = '{
        "lock_low_from_reset", "lock_high_from_reset", "target_between_codes", "coarse_bank_steps",
        "target_out_of_reach", "wrong_mode_low_at_start", "wrong_mode_high_at_start", "free_running_count_225",
        "wrong_mode_low_stays", "wrong_mode_high_stays", "dead_oscillator", "loss_of_lock",
        "loss_counted_as_research", "researches_cleared_on_lock", "restarted_cleared_on_lock",
        "band_change_in_lock", "lock_rule_edges", "lock_wait_rules", "reset_mid_search", "reset_release",
        "railed_loop_0p2", "railed_loop_0p6", "true_lock_1000_windows", "fb_half_rates", "count_window_edges",
        "crossing"};

    task automatic case_body(input int which);
        case (which)
            0:  lock_low_from_reset();
            1:  lock_high_from_reset();
            2:  target_between_codes();
            3:  coarse_bank_steps();
            4:  target_out_of_reach();
            5:  wrong_mode_low_at_start();
            6:  wrong_mode_high_at_start();
            7:  free_running_count_225();
            8:  wrong_mode_low_stays();
            9:  wrong_mode_high_stays();
            10: dead_oscillator();
            11: loss_of_lock();
            12: loss_counted_as_research();
            13: researches_cleared_on_lock();
            14: restarted_cleared_on_lock();
            15: band_change_in_lock();
            16: lock_rule_edges();
            17: lock_wait_rules();
            18: reset_mid_search();
            19: reset_release();
            20: railed_loop_0p2();
            21: railed_loop_0p6();
            22: true_lock_1000_windows();
            23: fb_half_rates();
            24: count_window_edges();
            25: crossing();
            default: check(1'b0, "no such case");
        endcase
    endtask

    // Simulated time that ends a case as a miss
    localparam real CASE_LIMIT_PS = 5.0e9;

    int phases = 2;
    string only = "";

    initial begin : cases_run
        void'($value$plusargs("phases=%d", phases));
        void'($value$plusargs("case=%s", only));
        $display("logic bench: pll_ctrl around the loop model, oscillator tables at typ, slow and fast, %0d start phases each",
                 phases);
        for (int which = 0; which < CASES; which++) begin
            if (only != "" && only != case_names[which]) begin
                continue;
            end
            for (int table_run = 0; table_run < TABLES; table_run++) begin
                for (int phase = 0; phase < phases; phase++) begin
                    table_index = table_run;
                    phase_index = table_run * phases + phase;
                    case_name = $sformatf("%s/%s/%0d", case_names[which], table_names[table_run], phase_index);
                    case_failures = 0;
                    cases = cases + 1;
                    case_start = $realtime;
                    $display("case %s: started", case_name);
                    reset_model(which + 11);
                    clear_monitors();
                    clear_crossing();
                    fork
                        case_body(which);
                        begin
                            #(CASE_LIMIT_PS);
                            check(1'b0, $sformatf("case ran past %0.0f us", CASE_LIMIT_PS / 1.0e6));
                        end
                    join_any
                    disable fork;
                    check(crossing_misses == 0,
                          $sformatf("crossing: %0d synchronised samples, %0d outside the edge in flight",
                                    crossing_samples, crossing_misses));
                    reg_write = 1'b0;
                    fixed_half_mhz = 0.0;
                    $display("case %s: %s (%0.1f us simulated)", case_name, case_failures == 0 ? "pass" : "fail",
                             ($realtime - case_start) / 1.0e6);
                    if (case_failures != 0) begin
                        missed = {missed, " ", case_name};
                    end
                end
            end
        end

        $display("logic bench: %0d cases, %0d checks, %0d failed", cases, checks, failures);
        if (missed != "") begin
            $display("missed cases:%s", missed);
        end
        $display("bench complete");
        $finish;
    end

endmodule
