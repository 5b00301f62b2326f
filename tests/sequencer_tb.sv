// Sequencer timing and reset check

`timescale 1ps / 1ps

module sequencer_tb;

`include "benches/sequencer_harness.svh"

    // Hold reset with no request from time 0
    initial hold_idle(1'b1);

    int          failures = 0;
    int          checks = 0;
    logic [9:0]  unknown = '0;
    bit          watching = 1'b0;
    longint      last_accept = -1;

    // Compare one output, and count a mismatch
    task automatic expect_value(string where, string name, logic [15:0] actual, logic [15:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("mismatch: %s: %s is %h, expected %h", where, name, actual, expected);
        end
    endtask

    // Compare every control output at once; STBY is low outside standby
    task automatic expect_controls(string where, logic pre_n, logic wlen, logic we, logic [15:0] nsel, logic sae);
        expect_value(where, "STBY", STBY, 1'b0);
        expect_value(where, "PRE_N", PRE_N, pre_n);
        expect_value(where, "WLEN", WLEN, wlen);
        expect_value(where, "WE", WE, we);
        expect_value(where, "NSEL", NSEL, nsel);
        expect_value(where, "SAE", SAE, sae);
    endtask

    // Check the outputs of an operation exactly 1 ps before and after each edge
    // of the operation table, counted from the WLEN rise one period after acceptance.
    task automatic check_operation(operation_t op, longint accepted);
        longint      start = accepted + PERIOD;
        logic [15:0] select = op.write ? op.mask : 16'h0000;
        string       kind = op.write ? "write" : "read";

        #(start - HALF - 1 - $time);
        expect_controls($sformatf("%s at -0.8 ns, before", kind), 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);

        #2;
        expect_controls($sformatf("%s at -0.8 ns, after", kind), 1'b1, 1'b0, op.write, select, 1'b0);
        expect_value($sformatf("%s at -0.8 ns, after", kind), "A", A, op.address);
        if (op.write) begin
            expect_value("write at -0.8 ns, after", "D", D, op.data);
            expect_value("write at -0.8 ns, after", "ASSIST", ASSIST, op.assist);
        end

        #(start - 1 - $time);
        expect_controls($sformatf("%s at 0 ns, before", kind), 1'b1, 1'b0, op.write, select, 1'b0);

        #2;
        expect_controls($sformatf("%s at 0 ns, after", kind), 1'b1, 1'b1, op.write, select, 1'b0);
        expect_value($sformatf("%s at 0 ns, after", kind), "A", A, op.address);

        #(start + PERIOD - 1 - $time);
        expect_controls($sformatf("%s at 1.6 ns, before", kind), 1'b1, 1'b1, op.write, select, 1'b0);

        #2;
        expect_controls($sformatf("%s at 1.6 ns, after", kind), 1'b1, 1'b0, op.write, 16'h0000, !op.write);
        expect_value($sformatf("%s at 1.6 ns, after", kind), "A", A, op.address);

        #(start + PERIOD + HALF - 1 - $time);
        expect_controls($sformatf("%s at 2.4 ns, before", kind), 1'b1, 1'b0, op.write, 16'h0000, !op.write);

        #2;
        expect_controls($sformatf("%s at 2.4 ns, after", kind), 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);

        #(start + 2 * PERIOD + HALF - 1 - $time);
        expect_controls($sformatf("%s at 4.0 ns, before", kind), 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);
    endtask

    // Offer one request from a falling edge until it is taken
    task automatic issue(operation_t op);
        offer(op);

        if (last_accept >= 0)
            expect_value("back-to-back operations", "accept period",
                         16'(($time - last_accept) / 100), 16'(3 * PERIOD / 100));
        last_accept = $time;
        fork
            check_operation(op, $time);
        join_none

        @(negedge clock);
        request_valid = 1'b0;
    endtask

    // Let the sequencer idle for some periods
    task automatic idle_for(int periods);
        repeat (periods) @(negedge clock);
        last_accept = -1;
    endtask

    // Expect every output at its idle level
    task automatic expect_idle(string where);
        expect_controls(where, 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);
        expect_value(where, "A", A, 16'h0000);
        expect_value(where, "D", D, 16'h0000);
        expect_value(where, "ASSIST", ASSIST, 16'h0000);
        expect_value(where, "request_ready", request_ready, 16'h0001);
    endtask

    // Flag any output that is unknown after reset
    always @(clock or A or D or NSEL or WE or ASSIST or WLEN or PRE_N or SAE or STBY or request_ready) begin
        if (watching) begin
            #0;
            unknown |= {$isunknown(A), $isunknown(D), $isunknown(NSEL), $isunknown(WE), $isunknown(ASSIST),
                        $isunknown(WLEN), $isunknown(PRE_N), $isunknown(SAE), $isunknown(STBY),
                        $isunknown(request_ready)};
        end
    end

    // Record the edges of PRE_N and STBY
    longint pre_n_rose = -1;
    longint pre_n_fell = -1;
    longint stby_rose = -1;
    longint stby_fell = -1;
    int     standby_entries = 0;
    int     standby_exits = 0;

    always @(posedge PRE_N) pre_n_rose = $time;
    always @(negedge PRE_N) pre_n_fell = $time;

    // Enter standby only with PRE_N, after a whole period of precharge
    always @(posedge STBY) begin
        stby_rose = $time;
        standby_entries++;
        #1;
        expect_value($sformatf("standby entry at %0t ps", stby_rose), "PRE_N rise", 16'(pre_n_rose == stby_rose), 16'h0001);
        expect_value($sformatf("standby entry at %0t ps", stby_rose), "precharge before it", 16'(stby_rose - pre_n_fell >= PERIOD), 16'h0001);
    end

    // Leave standby only with PRE_N
    always @(negedge STBY) begin
        if (stby_rose >= 0 && stby_rose > stby_fell) begin
            stby_fell = $time;
            standby_exits++;
            #1;
            expect_value($sformatf("standby exit at %0t ps", stby_fell), "PRE_N fall", 16'(pre_n_fell == stby_fell), 16'h0001);
        end
    end

    // Hold PRE_N low for a period after standby before an operation raises it
    always @(posedge PRE_N) begin
        #1;
        if (!STBY && stby_fell >= 0)
            expect_value($sformatf("PRE_N rise at %0t ps", pre_n_rose), "wake-up period", 16'($time - 1 - stby_fell >= PERIOD), 16'h0001);
    end

    // Keep the array quiet in standby
    always @(clock) begin
        if (watching && STBY === 1'b1) begin
            #1;
            if (STBY === 1'b1) begin
                expect_value($sformatf("standby at %0t ps", $time), "WLEN", WLEN, 1'b0);
                expect_value($sformatf("standby at %0t ps", $time), "WE", WE, 1'b0);
                expect_value($sformatf("standby at %0t ps", $time), "NSEL", NSEL, 16'h0000);
                expect_value($sformatf("standby at %0t ps", $time), "SAE", SAE, 1'b0);
                expect_value($sformatf("standby at %0t ps", $time), "PRE_N", PRE_N, 1'b1);
            end
        end
    end

    // Check STBY and PRE_N 1 ps either side of an edge at the given time
    task automatic expect_standby_edge(string where, longint moment, logic level);
        #(moment - 1 - $time);
        expect_value($sformatf("%s, before", where), "STBY", STBY, !level);
        expect_value($sformatf("%s, before", where), "PRE_N", PRE_N, !level);
        #2;
        expect_value($sformatf("%s, after", where), "STBY", STBY, level);
        expect_value($sformatf("%s, after", where), "PRE_N", PRE_N, level);
    endtask

    initial begin
        $display("sequencer_tb: reset");
        @(negedge clock);
        @(posedge clock);
        #1;
        watching = 1'b1;
        expect_idle("in reset");
        @(negedge clock);
        reset = 1'b0;

        $display("sequencer_tb: single write, then idle");
        idle_for(2);
        issue({1'b1, 4'd5, 16'h5555, 16'hFFFF, 1'b1});
        idle_for(6);
        expect_controls("idle after a write", 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);
        expect_value("idle after a write", "request_ready", request_ready, 16'h0001);

        $display("sequencer_tb: back-to-back writes and reads");
        issue({1'b1, 4'd0, 16'h5555, 16'hFFFF, 1'b1});
        issue({1'b1, 4'd1, 16'hAAAA, 16'h00FF, 1'b0});
        issue({1'b0, 4'd0, 16'h1234, 16'hFFFF, 1'b1});
        issue({1'b0, 4'd15, 16'h0000, 16'h0000, 1'b0});
        issue({1'b1, 4'd15, 16'hC3C3, 16'h8001, 1'b1});
        issue({1'b0, 4'd9, 16'hFFFF, 16'hFFFF, 1'b1});
        idle_for(6);

        $display("sequencer_tb: standby after a write, woken by a read");
        standby_request = 1'b1;
        issue({1'b1, 4'd2, 16'h0F0F, 16'hFFFF, 1'b1});
        expect_standby_edge("standby entry after a write", last_accept + 3 * PERIOD + HALF, 1'b1);
        idle_for(4);
        expect_value("in standby", "request_ready", request_ready, 1'b0);
        issue({1'b0, 4'd2, 16'h0000, 16'h0000, 1'b0});
        expect_value("read out of standby", "STBY fall", 16'(stby_fell == last_accept - HALF), 16'h0001);

        $display("sequencer_tb: standby again after the read, then withdrawn");
        expect_standby_edge("standby entry after a read", last_accept + 3 * PERIOD + HALF, 1'b1);
        idle_for(3);
        standby_request = 1'b0;
        idle_for(3);
        expect_controls("standby withdrawn", 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);
        expect_value("standby withdrawn", "request_ready", request_ready, 1'b1);

        $display("sequencer_tb: standby held off by pending operations");
        standby_request = 1'b1;
        issue({1'b1, 4'd4, 16'h3C3C, 16'hF00F, 1'b1});
        issue({1'b0, 4'd4, 16'h0000, 16'h0000, 1'b0});
        expect_standby_edge("standby entry after back-to-back operations", last_accept + 3 * PERIOD + HALF, 1'b1);
        idle_for(2);

        $display("sequencer_tb: reset in standby");
        reset = 1'b1;
        @(posedge clock);
        @(negedge clock);
        #1;
        expect_controls("reset in standby", 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);
        standby_request = 1'b0;
        reset = 1'b0;
        last_accept = -1;
        idle_for(2);
        expect_value("standby", "entries", 16'(standby_entries), 16'd3);
        expect_value("standby", "exits", 16'(standby_exits), 16'd3);

        $display("sequencer_tb: reset during the wordline");
        request({1'b1, 4'd7, 16'hFFFF, 16'hFFFF, 1'b1});
        @(posedge WLEN);
        request_valid = 1'b0;
        @(negedge clock);
        reset = 1'b1;
        @(posedge clock);
        @(negedge clock);
        #1;
        expect_controls("reset during the wordline", 1'b0, 1'b0, 1'b0, 16'h0000, 1'b0);
        expect_value("reset during the wordline", "A", A, 16'h0000);
        reset = 1'b0;
        last_accept = -1;

        $display("sequencer_tb: read after reset");
        idle_for(1);
        issue({1'b0, 4'd3, 16'h0000, 16'h0000, 1'b0});
        idle_for(8);

        watching = 1'b0;
        $display("sequencer_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("sequencer_tb: %s", (failures == 0 && unknown == 0) ? "passed" : "FAILED");
        $finish;
    end

endmodule
