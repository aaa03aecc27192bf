// Control logic reset test
`timescale 1ps / 1ps

module pll_ctrl_reset_tb;

    logic        clk;
    logic        rst_n;
    logic        fb_half;
    logic        phase_flag;
    logic        reg_write;
    logic [2:0]  reg_addr;
    logic [15:0] reg_wdata;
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

    localparam int OUTPUTS = 12;

    string names [0:OUTPUTS - 1] = '{"reg_rdata", "band", "bank", "icp", "en_bias", "en_low", "en_high",
                                     "loop_open", "lock_clear", "locked", "fail", "all"};
    bit    unknown [0:OUTPUTS - 1];
    int    samples = 0;
    bit    running = 1'b0;

    // Clock and feedback once reset is released
    always begin
        wait (running);
        #(4000) clk = ~clk;
    end

    always begin
        wait (running);
        #(3990) fb_half = ~fb_half;
    end

    // Look at every output and note each that is unknown or floating
    task automatic sample(input string when);
        bit now [0:OUTPUTS - 1];
        now[0]  = (^reg_rdata) === 1'bx;
        now[1]  = (^band) === 1'bx;
        now[2]  = (^bank) === 1'bx;
        now[3]  = (^icp) === 1'bx;
        now[4]  = (^en_bias) === 1'bx;
        now[5]  = (^en_low) === 1'bx;
        now[6]  = (^en_high) === 1'bx;
        now[7]  = (^loop_open) === 1'bx;
        now[8]  = (^lock_clear) === 1'bx;
        now[9]  = (^locked) === 1'bx;
        now[10] = (^fail) === 1'bx;
        now[11] = 1'b0;
        samples = samples + 1;
        for (int index = 0; index < OUTPUTS - 1; index++) begin
            if (now[index] && !unknown[index]) begin
                $display("  unknown %s %s at %0.3f us", names[index], when, $realtime / 1.0e6);
            end
            unknown[index] = unknown[index] | now[index];
        end
    endtask

    initial begin
        int count;

        $display("reset test: pll_ctrl outputs after an asynchronous reset");
        for (int index = 0; index < OUTPUTS; index++) begin
            unknown[index] = 1'b0;
        end

        // Assert reset with no clock and every other input unknown
        clk        = 1'b0;
        rst_n      = 1'bx;
        fb_half    = 1'bx;
        phase_flag = 1'bx;
        reg_write  = 1'bx;
        reg_addr   = 3'bxxx;
        reg_wdata  = 16'hxxxx;
        #(1000);
        rst_n = 1'b0;
        #(100);
        sample("with reset asserted and no clock");

        // Run the clock in reset, inputs still unknown
        $display("  clock running in reset");
        repeat (20) begin
            #(3900) clk = 1'b1;
            #(100) sample("in reset, clock running");
            #(3900) clk = 1'b0;
            #(100) sample("in reset, clock running");
        end

        // Release reset between edges with the inputs idle, then read every
        // register while the sequence runs into the search
        $display("  reset released");
        #(1500);
        rst_n      = 1'b1;
        reg_write  = 1'b0;
        reg_addr   = 3'd0;
        reg_wdata  = 16'd0;
        phase_flag = 1'b0;
        fb_half    = 1'b0;
        running    = 1'b1;
        for (count = 0; count < 4000; count++) begin
            @(negedge clk);
            reg_addr = count[2:0];
            sample("after reset");
        end

        count = 0;
        for (int index = 0; index < OUTPUTS - 1; index++) begin
            count = count + unknown[index];
        end
        $display("reset test: %0d samples, %0d outputs unknown after reset", samples, count);
        $display("reset_unknowns = %0d", count);
        $display("reset test complete");
        $finish;
    end

endmodule
