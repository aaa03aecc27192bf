// Control logic testbench
`timescale 1ps / 1ps

module pll_ctrl_tb;

    // Reference, loop and lock_window figures
    localparam real REF_PERIOD_PS  = 4000.0;
    localparam real REF_HZ         = 250.0e6;
    localparam real PRESET_V       = 0.6;
    localparam real VCTRL_MIN_V    = 0.3;
    localparam real VCTRL_MAX_V    = 0.9;
    localparam real ICP_ZERO_A     = 103.0e-6;
    localparam real ICP_STEP_A     = 35.0e-6;
    localparam real FILTER_R_OHM   = 5900.0;
    localparam real FILTER_C1_F    = 49.0e-12;
    localparam real PHASE_WINDOW_PS = 200.0;
    localparam real LOW_TOP_MHZ    = 4100.0;
    localparam real HIGH_TOP_MHZ   = 7687.5;

    // Register addresses and fields
    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_PUMP    = 3'd1;
    localparam logic [2:0] ADDR_STATUS  = 3'd2;
    localparam logic [2:0] ADDR_CODE    = 3'd3;
    localparam logic [2:0] ADDR_COUNT   = 3'd4;
    localparam logic [2:0] ADDR_LOCK    = 3'd5;
    localparam int STATUS_LOCKED     = 0;
    localparam int STATUS_FAIL       = 1;
    localparam int STATUS_WRONG_MODE = 2;
    localparam int STATUS_RESTARTED  = 3;
    localparam int STATUS_BANK_END   = 4;
    localparam int STATUS_LOCK_LOST  = 10;
    localparam int CAUSE_COUNT = 1;
    localparam int CAUSE_LOCK  = 2;
    localparam int STATE_SETTLE = 4;
    localparam int STATE_COUNT = 5;
    localparam int STATE_CHECK = 6;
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

    // Oscillator table, flat index band * 32 + code
    real table_vc03 [0:63];
    real table_vc06 [0:63];
    real table_vc09 [0:63];
    real table_other [0:63];

    task automatic osc_entry(input int table_band, input int code, input real vc03, input real vc06,
                             input real vc09, input real other);
        table_vc03[table_band * 32 + code] = vc03;
        table_vc06[table_band * 32 + code] = vc06;
        table_vc09[table_band * 32 + code] = vc09;
        table_other[table_band * 32 + code] = other;
    endtask

    initial begin
        `include "oscillator_table.svh"
    end

    // Quadratic through the three vctrl points, MHz
    function automatic real osc_mhz(input int table_band, input int code, input real vctrl);
        real v;
        real f03;
        real f06;
        real f09;
        v = vctrl < VCTRL_MIN_V ? VCTRL_MIN_V : vctrl > VCTRL_MAX_V ? VCTRL_MAX_V : vctrl;
        f03 = table_vc03[table_band * 32 + code];
        f06 = table_vc06[table_band * 32 + code];
        f09 = table_vc09[table_band * 32 + code];
        return f03 * (v - 0.6) * (v - 0.9) / 0.18 - f06 * (v - 0.3) * (v - 0.9) / 0.09
             + f09 * (v - 0.3) * (v - 0.6) / 0.18;
    endfunction

    function automatic int ratio(input int table_band);
        return table_band ? 30 : 16;
    endfunction

    // Model settings, set by each case
    real scale;              // oscillator frequency factor
    real extra_step;         // added to the bank steps near code 16, as a fraction of the frequency
    int  wrong_starts;       // starts of the Gm stage that come up in the other mode
    bit  dead;               // the oscillator never starts
    real rail_error;         // closed loop stuck at this fractional frequency error, 0 for none
    real fixed_half_mhz;     // fb_half at this rate while the oscillator runs, 0 for none
    real start_error_ps;     // phase error when the loop closes
    bit  align_halves;       // close with fb_half rising on clk rising
    real jitter_ps;          // fb_half edge jitter, uniform
    int  swallow;            // fb halver toggles to drop in the closed loop
    real lock_limit_ps;      // latest lock after closing
    int  seed;

    // Frequency factor of a code, from the case's scale and the extra step
    // between codes 13 and 19
    function automatic real code_factor(input int code);
        int offset;
        offset = 16 - code;
        offset = offset > 3 ? 3 : offset < -3 ? -3 : offset;
        return scale * (1.0 + extra_step * offset);
    endfunction

    // Model state
    bit  running = 1'b0;
    bit  wrong_mode = 1'b0;
    real vctrl = PRESET_V;
    real v_integral = PRESET_V;
    real phase_error_ps = 0.0;
    logic cell_flag = 1'b0;

    task automatic reset_model(input int case_seed);
        scale          = 1.0;
        extra_step     = 0.0;
        wrong_starts   = 0;
        dead           = 1'b0;
        rail_error     = 0.0;
        fixed_half_mhz = 0.0;
        start_error_ps = 100.0;
        align_halves   = 1'b0;
        jitter_ps      = 0.0;
        swallow        = 0;
        lock_limit_ps  = 4.0e6;
        seed           = case_seed;
    endtask

    function automatic real uniform(input real low, input real high);
        int draw;
        draw = $random(seed);
        return low + (high - low) * ((draw & 32'h7fffffff) / 2147483647.0);
    endfunction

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

    // Oscillator frequency now, Hz
    function automatic real osc_hz();
        int section;
        section = en_high ? 1 : 0;
        if (wrong_mode) begin
            return code_factor(bank) * table_other[section * 32 + bank] * 1.0e6;
        end
        return code_factor(bank) * osc_mhz(section, bank, vctrl) * 1.0e6;
    endfunction

    // lock_window cell: sticky flag, cleared while lock_clear is high
    assign phase_flag = cell_flag;

    always @(posedge lock_clear) begin
        cell_flag = 1'b0;
    end

    // Loop, divider and fb halver. With the loop open the pump is off and
    // vctrl sits at the preset. With it closed each fb edge is paired with a
    // reference edge, and its phase error drives the pump into the filter.
    real icp_a;

    initial begin : loop_model
        real next_fb;
        real paired_ref;
        real edge_time;
        real wrapped;
        real period_ps;
        bit  closed;
        closed = 1'b0;
        next_fb = 1000.0;
        forever begin
            if (!(running && en_bias && gm_on)) begin
                closed = 1'b0;
                vctrl = PRESET_V;
                v_integral = PRESET_V;
                #(REF_PERIOD_PS);
                next_fb = $realtime + uniform(100.0, 3900.0);
            end else if (fixed_half_mhz > 0.0) begin
                #(0.5e6 / fixed_half_mhz + uniform(-jitter_ps, jitter_ps));
                fb_half = ~fb_half;
            end else if (loop_open) begin
                closed = 1'b0;
                vctrl = PRESET_V;
                v_integral = PRESET_V;
                edge_time = next_fb + uniform(-jitter_ps, jitter_ps);
                if (edge_time > $realtime) begin
                    #(edge_time - $realtime);
                end
                if (running && loop_open) begin
                    fb_half = ~fb_half;
                end
                next_fb = next_fb + ratio(band) / osc_hz() * 1.0e12;
            end else begin
                if (!closed) begin
                    // Close on a reference edge, with the preset's phase error
                    closed = 1'b1;
                    paired_ref = REF_PERIOD_PS * $ceil(($realtime + 2000.0) / REF_PERIOD_PS);
                    if (align_halves && ((($rtoi(paired_ref / REF_PERIOD_PS) % 2) == 1) == fb_half)) begin
                        paired_ref = paired_ref + REF_PERIOD_PS;
                    end
                    next_fb = paired_ref + start_error_ps;
                end
                edge_time = next_fb + uniform(-jitter_ps, jitter_ps);
                if (edge_time > $realtime) begin
                    #(edge_time - $realtime);
                end
                if (running && !loop_open) begin
                    if (swallow > 0) begin
                        swallow = swallow - 1;
                    end else begin
                        fb_half = ~fb_half;
                    end

                    // Pump charge into the filter. The resistor's drop is taken as
                    // its average over the reference period, which is enough to
                    // close the logic's loops and is no model of the ripple.
                    phase_error_ps = next_fb - paired_ref;
                    icp_a = ICP_ZERO_A + ICP_STEP_A * icp;
                    v_integral = v_integral + icp_a * phase_error_ps * 1.0e-12 / FILTER_C1_F;
                    v_integral = v_integral < VCTRL_MIN_V ? VCTRL_MIN_V
                               : v_integral > VCTRL_MAX_V ? VCTRL_MAX_V : v_integral;
                    vctrl = v_integral + icp_a * FILTER_R_OHM * phase_error_ps / REF_PERIOD_PS;
                    vctrl = vctrl < VCTRL_MIN_V ? VCTRL_MIN_V : vctrl > VCTRL_MAX_V ? VCTRL_MAX_V : vctrl;

                    // lock_window: up and dn differ by the wrapped error
                    wrapped = phase_error_ps - REF_PERIOD_PS * $floor(phase_error_ps / REF_PERIOD_PS + 0.5);
                    if ((wrapped > PHASE_WINDOW_PS || wrapped < -PHASE_WINDOW_PS) && !lock_clear) begin
                        cell_flag = 1'b1;
                    end

                    if (rail_error != 0.0) begin
                        period_ps = 1.0e12 / (REF_HZ * (1.0 + rail_error));
                    end else begin
                        period_ps = ratio(band) / osc_hz() * 1.0e12;
                    end
                    next_fb = next_fb + period_ps;
                    paired_ref = paired_ref + REF_PERIOD_PS;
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

    task automatic begin_case(input string name, input int case_seed);
        case_name = name;
        case_failures = 0;
        cases = cases + 1;
        case_start = $realtime;
        $display("case %s: started", name);
        reset_model(case_seed);
        clear_monitors();
    endtask

    task automatic end_case();
        $display("case %s: %s (%0.1f us simulated)", case_name, case_failures == 0 ? "pass" : "fail",
                 ($realtime - case_start) / 1.0e6);
        if (case_failures != 0) begin
            missed = {missed, " ", case_name};
        end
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
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  FAIL  both Gm stages enabled at %0.3f us", $realtime / 1.0e6);
        end
        if (rst_n && ((en_low && band) || (en_high && !band))) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  FAIL  Gm stage and band disagree at %0.3f us", $realtime / 1.0e6);
        end
        if (rst_n && loop_open && gm_on && running && !wrong_mode) begin
            if (bank < fastest_code) begin
                fastest_code = bank;
            end
            if (code_factor(bank) * table_vc06[(en_high ? 32 : 0) + bank] > fastest_tried_mhz) begin
                fastest_tried_mhz = code_factor(bank) * table_vc06[(en_high ? 32 : 0) + bank];
            end
        end
        if (rst_n && dut.measure && (dut.state == STATE_LOCKED)) begin
            locked_windows = locked_windows + 1;
            if (dut.window_count != 10'd128) begin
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
            if ($realtime - code_time < 64 * 8000) begin
                failures = failures + 1;
                case_failures = case_failures + 1;
                $display("  FAIL  count started %0.0f cycles after the code was set, not 64",
                         ($realtime - code_time) / 8000.0);
            end
        end
        if (rst_n && dut.state == STATE_COUNT && dut.timer == 9'd0 && $realtime - count_start != 256 * 8000) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  FAIL  count lasted %0.0f cycles, not 256", ($realtime - count_start) / 8000.0);
        end
    end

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
        #(200000);
        @(negedge clk);
        #(1500);
        rst_n = 1'b1;
        release_time = $realtime;

        // Registers take writes once the reset synchroniser has let go
        wait_cycles(3);
    endtask

    task automatic wait_for(input int limit_cycles, output bit seen, input int what);
        int waited;
        waited = 0;
        seen = 1'b0;
        while (waited < limit_cycles && !seen) begin
            @(posedge clk);
            #1;
            waited = waited + 1;
            case (what)
                0: seen = locked;
                1: seen = fail;
                2: seen = dut.measure && dut.state == STATE_CHECK;
                3: seen = !locked;
                default: seen = 1'b1;
            endcase
        end
    endtask

    localparam int UNTIL_LOCKED = 0;
    localparam int UNTIL_FAIL   = 1;
    localparam int UNTIL_COUNT  = 2;
    localparam int UNTIL_UNLOCK = 3;

    // Code that the search should end on, from the table at the preset.
    // Where the two neighbours are within a count of a tie, either is right.
    int expected_code;
    int other_code;

    task automatic expect_search(input int table_band);
        real count_now;
        real count_slower;
        real margin;
        expected_code = 0;
        other_code = -1;
        count_slower = 0.0;
        for (int code = 31; code >= 0; code--) begin
            count_now = 256.0 * code_factor(code) * table_vc06[table_band * 32 + code] / (ratio(table_band) * 250.0);
            if (count_now >= 256.0) begin
                expected_code = code;
                if (code != 31) begin
                    margin = (count_now - 256.0) - (256.0 - count_slower);
                    if (margin > 0.0) begin
                        expected_code = code + 1;
                    end
                    if (margin < 1.0 && margin > -1.0) begin
                        other_code = margin > 0.0 ? code : code + 1;
                    end
                end
                return;
            end
            count_slower = count_now;
        end
    endtask

    function automatic bit code_right(input int code);
        return code == expected_code || code == other_code;
    endfunction

    // Lock in a band and check the state around it
    task automatic lock_and_check(input int table_band, input int pump_code, input string label);
        bit seen;
        logic [15:0] value;
        string alternative;
        wait_for(20000, seen, UNTIL_LOCKED);
        check(seen, $sformatf("%s: locked within 160 us, %0.3f us after reset", label,
                              ($realtime - release_time) / 1.0e6));
        if (!seen) begin
            return;
        end
        expect_search(table_band);
        alternative = "";
        if (other_code >= 0) begin
            alternative = $sformatf(" or %0d", other_code);
        end
        check(code_right(bank), $sformatf("%s: code %0d, expected %0d%s", label, bank, expected_code,
                                          alternative));
        check(lock_delay >= 3072000 && lock_delay <= lock_limit_ps,
              $sformatf("%s: lock %0.3f us after closing, 3.072 to %0.3f us", label, lock_delay / 1.0e6,
                        lock_limit_ps / 1.0e6));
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
    initial begin : cases_run
        bit seen;
        logic [15:0] value;
        int first_code;
        int count;
        real expected;
        real rates [0:7];
        real fractions [0:1];
        real errors [0:3];
        int slow_code;
        int low_code;
        int falls;
        int sum_before;
        realtime step_time;

        $display("logic bench: pll_ctrl around the loop model, oscillator table at typ");

        // Lock from reset in the low band
        begin_case("lock_low_from_reset", 11);
        apply_reset();
        lock_and_check(0, 0, "low band");
        falls = lock_falls;
        wait_cycles(20 * 128);
        check(locked && lock_falls == falls, "low band: lock held 20 windows");
        end_case();

        // Lock in the high band, chosen before the oscillator starts
        begin_case("lock_high_from_reset", 12);
        apply_reset();
        write_register(ADDR_PUMP, 16'h0020);
        write_register(ADDR_CONTROL, 16'h0003);
        lock_and_check(1, 2, "high band");
        check(gm_starts == 1, $sformatf("high band: Gm stage started once (%0d)", gm_starts));
        falls = lock_falls;
        wait_cycles(20 * 128);
        check(locked && lock_falls == falls, "high band: lock held 20 windows");
        end_case();

        // Target at 0.9 and at 0.1 of a step above a code
        begin_case("target_between_codes", 13);
        fractions[0] = 0.9;
        fractions[1] = 0.1;

        // Take a code whose slower neighbour lies over two counts below it,
        // because a neighbour within a count of the target may end the search
        // as rightly as the code under test
        slow_code = 16;
        while (slow_code > 1
               && table_vc06[32 + slow_code] < table_vc06[32 + slow_code + 1] * (1.0 + 2.0 / 256.0)) begin
            slow_code--;
        end
        for (int index = 0; index < 2; index++) begin
            reset_model(13 + index);
            scale = 7500.0 / (table_vc06[32 + slow_code]
                    + fractions[index] * (table_vc06[32 + slow_code - 1] - table_vc06[32 + slow_code]));
            apply_reset();
            write_register(ADDR_CONTROL, 16'h0003);
            clear_monitors();
            lock_and_check(1, 1, $sformatf("%0.1f of the step from code %0d", fractions[index], slow_code));
            check(bank == (fractions[index] > 0.5 ? slow_code - 1 : slow_code),
                  $sformatf("%0.1f of the step: kept the nearer code %0d", fractions[index], bank));
        end
        end_case();

        // Targets that no code reaches, below the fastest and above the slowest
        begin_case("target_out_of_reach", 14);
        scale = 0.98 * 4000.0 / table_vc09[0];
        apply_reset();
        wait_for(60000, seen, UNTIL_FAIL);
        check(seen && lock_rises == 0, $sformatf("too slow: fail flagged at %0.1f us, never locked",
                                                  ($realtime - case_start) / 1.0e6));
        check(bank == 0, $sformatf("too slow: search ended on the fastest code (%0d)", bank));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_LOCK && value[STATUS_BANK_END] && value[7:6] == 2'd2,
              $sformatf("too slow: status 0x%04h gives no lock after two re-searches, bank end", value));
        check(closes == 3, $sformatf("too slow: loop closed %0d times, 3 expected", closes));
        check(wait_shortest >= 16384000 && wait_longest <= 16384000 + 5 * 8000,
              $sformatf("too slow: each lock wait lasted %0.3f to %0.3f us, 16 windows",
                        wait_shortest / 1.0e6, wait_longest / 1.0e6));
        reset_model(15);
        clear_monitors();
        scale = 1.02 * 4000.0 / table_vc03[31];
        apply_reset();
        wait_for(60000, seen, UNTIL_FAIL);
        check(seen && lock_rises == 0, "too fast: fail flagged, never locked");
        check(fastest_code == 31, $sformatf("too fast: no code past the slowest tried (fastest %0d)",
                                            fastest_code));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_LOCK && value[STATUS_BANK_END],
              $sformatf("too fast: status 0x%04h gives no lock, bank end", value));
        end_case();

        // Oscillator that starts in the other mode, once, in each band
        begin_case("wrong_mode_at_start", 16);
        for (int table_band = 0; table_band < 2; table_band++) begin
            reset_model(16 + table_band);
            clear_monitors();
            wrong_starts = 1;
            apply_reset();
            if (table_band) begin
                write_register(ADDR_CONTROL, 16'h0003);
            end
            wait_for(2000, seen, UNTIL_COUNT);
            @(posedge clk);
            read_register(ADDR_COUNT, value);
            expected = 256.0 * table_other[table_band * 32 + 31] / (ratio(table_band) * 250.0);
            check(seen && value >= expected - 1.0 && value <= expected + 1.0,
                  $sformatf("band %0d: other mode counted %0d, expected %0.1f", table_band, value, expected));
            lock_and_check(table_band, table_band, $sformatf("band %0d after the restart", table_band));
            check(gm_starts == 2, $sformatf("band %0d: Gm stage started %0d times, 2 expected", table_band,
                                            gm_starts));
            read_register(ADDR_STATUS, value);
            check(value[STATUS_WRONG_MODE] && value[STATUS_RESTARTED],
                  $sformatf("band %0d: status 0x%04h flags the wrong mode and the restart", table_band, value));
        end
        end_case();

        // Other mode again after the restart
        begin_case("wrong_mode_stays", 18);
        wrong_starts = 2;
        apply_reset();
        write_register(ADDR_CONTROL, 16'h0003);
        wait_for(4000, seen, UNTIL_FAIL);
        check(seen && lock_rises == 0 && gm_starts == 2,
              $sformatf("fail flagged after %0d starts of the Gm stage", gm_starts));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_COUNT && value[STATUS_WRONG_MODE],
              $sformatf("status 0x%04h gives the count as the cause", value));
        read_register(ADDR_COUNT, value);
        check(value < 192, $sformatf("last count %0d lies below the window", value));
        end_case();

        // Oscillator that never starts
        begin_case("dead_oscillator", 19);
        dead = 1'b1;
        apply_reset();
        wait_for(4000, seen, UNTIL_FAIL);
        check(seen && lock_rises == 0 && gm_starts == 2,
              $sformatf("fail flagged after %0d starts of the Gm stage", gm_starts));
        read_register(ADDR_COUNT, value);
        check(value == 0, $sformatf("count %0d", value));
        read_register(ADDR_STATUS, value);
        check(value[9:8] == CAUSE_COUNT, $sformatf("status 0x%04h gives the count as the cause", value));
        check(en_bias && loop_open, "bias on and loop open in the fail state");
        end_case();

        // Frequency step past the vctrl range in lock
        begin_case("loss_of_lock", 20);
        apply_reset();
        write_register(ADDR_CONTROL, 16'h0003);
        lock_and_check(1, 1, "before the step");
        first_code = bank;
        wait_cycles(5 * 128);
        step_time = $realtime;
        scale = 1.03;
        wait_for(6 * 128, seen, UNTIL_UNLOCK);
        check(seen, $sformatf("loss seen %0.3f us after a 3%% step", ($realtime - step_time) / 1.0e6));
        check(loop_open, "loop opened for a new search");
        clear_monitors();
        lock_and_check(1, 1, "after the step");
        check(bank > first_code, $sformatf("new code %0d is slower than %0d", bank, first_code));
        read_register(ADDR_STATUS, value);
        check(value[STATUS_LOCK_LOST], $sformatf("status 0x%04h records the loss", value));
        end_case();

        // Band change in lock
        begin_case("band_change_in_lock", 21);
        apply_reset();
        write_register(ADDR_PUMP, 16'h0031);
        lock_and_check(0, 1, "low band");
        low_code = bank;
        clear_monitors();
        write_register(ADDR_CONTROL, 16'h0003);
        wait_cycles(2);
        check(!locked && !en_low && !en_high && loop_open, "lock, Gm stages and loop released at once");
        wait_cycles(60);
        check(!en_low && !en_high, "both Gm stages off for 64 cycles");
        lock_and_check(1, 3, "high band");
        write_register(ADDR_CONTROL, 16'h0001);
        clear_monitors();
        lock_and_check(0, 1, "back in the low band");
        check(bank >= low_code - 1 && bank <= low_code + 1,
              $sformatf("low band code %0d again, or its neighbour (first %0d)", bank, low_code));
        end_case();

        // Edges of the lock rule: one flagged window, two flagged windows,
        // and the sum moved by dropped feedback edges
        begin_case("lock_rule_edges", 37);
        apply_reset();
        lock_and_check(0, 0, "low band");
        falls = lock_falls;
        @(posedge lock_clear);
        wait_cycles(64);
        cell_flag = 1'b1;
        wait_cycles(3 * 128);
        check(locked && lock_falls == falls, "one flagged window: still locked");
        @(posedge lock_clear);
        wait_cycles(64);
        cell_flag = 1'b1;
        @(posedge lock_clear);
        wait_cycles(64);
        cell_flag = 1'b1;
        @(posedge lock_clear);
        step_time = $realtime;
        wait_cycles(8);
        check(!locked && loop_open && lock_falls == falls + 1,
              $sformatf("two flagged windows running: lock lost %0.0f ns after the second",
                        (unlock_time - step_time) / 1.0e3));
        clear_monitors();
        lock_and_check(0, 0, "searched again");
        falls = lock_falls;
        read_register(ADDR_LOCK, value);
        sum_before = $signed(value[7:0]);
        swallow = 2 * (sum_before + 2);
        wait_cycles(3 * 128);
        read_register(ADDR_LOCK, value);
        check(locked && lock_falls == falls && $signed(value[7:0]) == -2,
              $sformatf("%0d fb_half edges dropped: sum %0d to %0d, still locked", sum_before + 2, sum_before,
                        $signed(value[7:0])));
        swallow = 2;
        wait_cycles(128 + 8);
        check(!locked && loop_open && lock_falls == falls + 1, "one more dropped: sum -3, lock lost");
        end_case();

        // Lock wait: a flag in the blanking window, a flag in window 2, and a
        // sum held at -2 from window 2 on
        begin_case("lock_wait_rules", 40);
        apply_reset();
        @(negedge loop_open);
        wait_cycles(64);
        cell_flag = 1'b1;
        lock_and_check(0, 0, "flag in window 1");
        check(lock_delay < 3200000, $sformatf("flag in window 1: locked %0.3f us after closing, as unflagged",
                                              lock_delay / 1.0e6));
        reset_model(41);
        clear_monitors();
        apply_reset();
        @(negedge loop_open);
        wait_cycles(128 + 64);
        cell_flag = 1'b1;
        lock_limit_ps = 4.2e6;
        lock_and_check(0, 0, "flag in window 2");
        check(lock_delay > 4000000 && lock_delay < 4200000,
              $sformatf("flag in window 2: locked %0.3f us after closing, a window later", lock_delay / 1.0e6));
        reset_model(42);
        clear_monitors();
        apply_reset();
        @(negedge loop_open);
        wait_cycles(128 + 8);
        read_register(ADDR_LOCK, value);
        sum_before = $signed(value[7:0]);
        swallow = 2 * (sum_before + 2);
        wait_for(20 * 128, seen, UNTIL_LOCKED);
        check(!seen && loop_open && closes == 1,
              $sformatf("sum %0d less %0d edges from window 2: no lock, lock wait timed out", sum_before,
                        sum_before + 2));
        lock_and_check(0, 0, "after the time-out");
        check(closes == 2 && lock_rises == 1, $sformatf("locked on the second close (%0d)", closes));
        end_case();

        // Bank steps of about 2.2% near the target, three times the
        // oscillator's, with the target at 0.3 and 0.7 of a step above a code
        begin_case("coarse_bank_steps", 38);
        fractions[0] = 0.3;
        fractions[1] = 0.7;
        slow_code = 16;
        for (int index = 0; index < 2; index++) begin
            reset_model(38 + index);
            extra_step = 0.015;
            scale = 7500.0 / (code_factor(slow_code) * table_vc06[32 + slow_code]
                    + fractions[index] * (code_factor(slow_code - 1) * table_vc06[32 + slow_code - 1]
                                          - code_factor(slow_code) * table_vc06[32 + slow_code]));
            apply_reset();
            write_register(ADDR_CONTROL, 16'h0003);
            clear_monitors();
            lock_and_check(1, 1, $sformatf("%0.1f of a coarse step from code %0d", fractions[index], slow_code));
            check(bank == (fractions[index] > 0.5 ? slow_code - 1 : slow_code),
                  $sformatf("%0.1f of a coarse step: kept the nearer code %0d", fractions[index], bank));
        end
        end_case();

        // Reset in the middle of a search
        begin_case("reset_mid_search", 22);
        apply_reset();
        wait (bank == 5'd24);
        #(2345);
        rst_n = 1'b0;
        #(100);
        check(outputs_at_reset(), "outputs at their reset values 100 ps after reset, with no clock edge");
        #(300000);
        @(negedge clk);
        #(700);
        rst_n = 1'b1;
        clear_monitors();
        lock_and_check(0, 0, "after the reset");
        end_case();

        // Loop railed a little off the target: never locked
        begin_case("railed_loop_0p2", 23);
        errors[0] = 0.002;
        errors[1] = -0.002;
        for (int index = 0; index < 2; index++) begin
            reset_model(23 + index);
            clear_monitors();
            rail_error = errors[index];
            apply_reset();
            wait_for(60000, seen, UNTIL_FAIL);
            check(seen && lock_rises == 0, $sformatf("%0.1f%%: never locked, fail flagged after %0d closes",
                                                      100.0 * errors[index], closes));
            check(flagged_windows >= 3 * 15, $sformatf("%0.1f%%: phase flag in %0d of 48 windows",
                                                       100.0 * errors[index], flagged_windows));
        end
        end_case();

        begin_case("railed_loop_0p6", 25);
        errors[0] = 0.006;
        errors[1] = -0.006;
        for (int index = 0; index < 2; index++) begin
            reset_model(25 + index);
            clear_monitors();
            rail_error = errors[index];
            apply_reset();
            wait_for(60000, seen, UNTIL_FAIL);
            check(seen && lock_rises == 0, $sformatf("%0.1f%%: never locked, fail flagged after %0d closes",
                                                      100.0 * errors[index], closes));
        end
        end_case();

        // True lock with the halves on the same edge, held 1000 windows
        begin_case("true_lock_1000_windows", 27);
        align_halves = 1'b1;
        start_error_ps = 0.0;
        jitter_ps = 10.0;
        apply_reset();
        lock_and_check(0, 0, "aligned halves");
        locked_windows = 0;
        odd_windows = 0;
        falls = lock_falls;
        wait_cycles(1000 * 128 + 8);
        check(locked && lock_falls == falls, $sformatf("lock held %0d windows", locked_windows));
        check(odd_windows > 0, $sformatf("%0d of the windows counted 127 or 129", odd_windows));
        read_register(ADDR_LOCK, value);
        check($signed(value[7:0]) >= -1 && $signed(value[7:0]) <= 1,
              $sformatf("sum %0d after 1000 windows", $signed(value[7:0])));
        end_case();

        // fb_half counted right up to the low band's other mode
        begin_case("fb_half_rates", 28);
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
            jitter_ps = 20.0;
            apply_reset();
            wait_for(2000, seen, UNTIL_COUNT);
            @(posedge clk);
            read_register(ADDR_COUNT, value);
            count = value;
            expected = 256.0 * rates[index] / 125.0;
            read_register(ADDR_STATUS, value);
            check(seen && count >= expected - 1.0 && count <= expected + 1.0
                  && value[STATUS_WRONG_MODE] == (expected > 336.0),
                  $sformatf("fb_half %0.0f MHz: count %0d, expected %0.1f, wrong mode %0d", rates[index], count,
                            expected, value[STATUS_WRONG_MODE]));
        end
        end_case();

        // Registers and power-down
        begin_case("registers_and_power_down", 36);
        apply_reset();
        read_register(ADDR_CONTROL, value);
        check(value == 16'h0001, $sformatf("control resets to 0x%04h (enabled, low band)", value));
        write_register(ADDR_PUMP, 16'h0057);
        read_register(ADDR_PUMP, value);
        check(value == 16'h0057, $sformatf("pump codes read back 0x%04h", value));
        lock_and_check(0, 7, "low band, pump code 7");
        write_register(ADDR_CONTROL, 16'h0000);
        wait_cycles(2);
        check(!en_bias && !en_low && !en_high && loop_open && !locked && !fail, "power-down releases everything");
        write_register(ADDR_CONTROL, 16'h0001);
        clear_monitors();
        lock_and_check(0, 7, "enabled again");
        write_register(ADDR_CONTROL, 16'h0005);
        wait_cycles(2);
        check(!locked && loop_open, "restart request opens the loop");
        clear_monitors();
        lock_and_check(0, 7, "after the restart request");
        end_case();

        $display("logic bench: %0d cases, %0d checks, %0d failed", cases, checks, failures);
        if (missed != "") begin
            $display("missed cases:%s", missed);
        end
        $display("bench complete");
        $finish;
    end

endmodule
