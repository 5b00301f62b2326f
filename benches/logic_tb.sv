// Sequencer around the macro model

`timescale 1ps / 1ps

module logic_tb;

    // Q is valid from the wordline edge plus the longest read access that the
    // read access row allows, which the tables give the model.
    localparam int ACCESS = 3500;

    localparam int RANDOM_OPERATIONS = 400;
    localparam int SEED = 1;
    localparam longint TIME_LIMIT = 20_000_000;

`include "benches/sequencer_harness.svh"

    logic [15:0] Q;

    // Hold reset with no request from time 0
    initial hold_idle(1'b1);

    rionblsram_model #(.VDD(1.0)) macro (
        .A      (A),
        .D      (D),
        .NSEL   (NSEL),
        .WE     (WE),
        .ASSIST (ASSIST),
        .WLEN   (WLEN),
        .PRE_N  (PRE_N),
        .SAE    (SAE),
        .STBY   (STBY),
        .Q      (Q)
    );

    // Scoreboard state. Unknown bits of the expected memory are not compared.
    logic [15:0] expected [0:15];
    int          failures = 0;
    int          reads = 0;
    int          checks = 0;
    int          writes = 0;
    int          generation = 0;
    longint      sense_times [$];
    bit          holding = 1'b0;
    logic [15:0] held;
    longint      hold_start = 0;
    longint      last_accept = -1;
    operation_t  last_operation;
    int          excused = 0;

    task automatic fail(string message);
        failures++;
        $display("logic_tb: FAIL at %0t ps: %s", $time, message);
    endtask

    function automatic bit differs(logic [15:0] actual, logic [15:0] word);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (word[bit_index] !== 1'bx && actual[bit_index] !== word[bit_index])
                return 1'b1;
        return 1'b0;
    endfunction

    // Check one read at the access time and hold its word until the next SAE
    task automatic check_read(logic [3:0] address, logic [15:0] word, longint accepted);
        int     owner = generation;
        longint wordline = accepted + PERIOD;

        #(wordline + PERIOD - 1 - $time);
        if (owner != generation)
            return;
        checks += holding;
        if (holding && differs(Q, held))
            fail($sformatf("Q is %h before the next SAE, held %h", Q, held));

        #(wordline + ACCESS + 1 - $time);
        if (owner != generation)
            return;
        checks++;
        if (differs(Q, word))
            fail($sformatf("read of row %0d gave Q = %h, expected %h", address, Q, word));
        holding = 1'b1;
        held = word;
        hold_start = $time;
    endtask

    // Catch any change of Q while a read is held
    task automatic watch_output(longint moment);
        #1;
        if (holding && moment >= hold_start)
            fail($sformatf("Q changed to %h while %h was held", Q, held));
    endtask

    always @(Q) watch_output($time);

    // Expect every SAE at a read's 1.6 ns, and release the held word there
    always @(posedge SAE) begin
        holding = 1'b0;
        if (sense_times.size() == 0 || sense_times[0] != $time)
            fail("SAE rose with no read due");
        else
            sense_times.delete(0);
    end

    // Keep SAE inside PRE_N, so that it falls where precharge starts
    task automatic watch_sense();
        #1;
        if (SAE === 1'b1 && PRE_N !== 1'b1)
            fail("SAE is high during precharge");
    endtask

    always @(SAE or PRE_N) watch_sense();

    // Enter and leave standby only with PRE_N
    longint stby_fell = -1;

    always @(posedge STBY) begin
        holding = 1'b0;
        if (!standby_request)
            fail("STBY rose without a standby request");
        #1;
        if (PRE_N !== 1'b1)
            fail("STBY rose without PRE_N");
    end

    always @(negedge STBY) begin
        stby_fell = $time;
        #1;
        if (PRE_N !== 1'b0 && !reset)
            fail("STBY fell without PRE_N");
    end

    // Keep a period of precharge between standby and the next operation
    always @(posedge PRE_N) begin
        #1;
        if (!STBY && stby_fell >= 0 && $time - 1 - stby_fell < PERIOD)
            fail($sformatf("PRE_N rose %0d ps after STBY fell", $time - 1 - stby_fell));
    end

    // Offer one request after a rising edge until it is taken
    task automatic issue(operation_t op);
        offer(op);

        if (last_accept >= 0 && $time - last_accept < 3 * PERIOD)
            fail($sformatf("operation accepted %0d ps after the last one", $time - last_accept));
        last_accept = $time;
        last_operation = op;
        if (op.write) begin
            writes++;
            expected[op.address] = (expected[op.address] & ~op.mask) | (op.data & op.mask);
        end else begin
            reads++;
            sense_times.push_back($time + 2 * PERIOD);
            fork
                check_read(op.address, expected[op.address], $time);
            join_none
        end

        #(DRIVE);
        request_valid = 1'b0;
    endtask

    function automatic operation_t write_of(logic [3:0] address, logic [15:0] data,
                                            logic [15:0] mask = 16'hFFFF, logic assist = 1'b1);
        return {1'b1, address, data, mask, assist};
    endfunction

    function automatic operation_t read_of(logic [3:0] address);
        return {1'b0, address, 16'h0000, 16'h0000, 1'b0};
    endfunction

    // Wait for the last operation to finish
    task automatic drain();
        if (last_accept >= 0 && last_accept + 3 * PERIOD + DRIVE > $time)
            #(last_accept + 3 * PERIOD + DRIVE - $time);
    endtask

    // Reset at a moment of the last operation, counted from its wordline edge. The
    // bits that an interrupted write selected are no longer known. Reset closes the
    // wordline at once, so the model flags a write that it cuts short, and that one
    // flag is expected.
    task automatic reset_at(string where, int offset);
        longint      moment = last_accept + PERIOD + offset;
        logic [15:0] word;
        logic [15:0] mask;
        int          flagged;
        bit          cut;

        $display("logic_tb: reset %s, %0d ps from the wordline edge", where, offset);
        #(moment - $time);
        flagged = macro.errors;
        cut = last_operation.write && WLEN === 1'b1;
        reset = 1'b1;
        generation++;
        holding = 1'b0;
        sense_times.delete();
        if (last_operation.write) begin
            word = expected[last_operation.address];
            mask = last_operation.mask;
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (mask[bit_index])
                    word[bit_index] = 1'bx;
            expected[last_operation.address] = word;
        end
        repeat (2) @(posedge clock);
        #(DRIVE);
        reset = 1'b0;
        last_accept = -1;
        if (cut && macro.errors == flagged + 1) begin
            excused++;
            $display("logic_tb: reset cut the write's wordline short, as expected");
        end
        if (STBY !== 1'b0 || WLEN !== 1'b0 || SAE !== 1'b0 || NSEL !== 16'h0000 || WE !== 1'b0 || PRE_N !== 1'b0)
            fail($sformatf("%s: outputs not idle after reset", where));
    endtask

    // Interrupt a write of the given row, then write and read it again
    task automatic interrupted_write(string where, int offset, logic [3:0] address);
        issue(write_of(address, 16'h6A95));
        reset_at($sformatf("during a write, %s", where), offset);
        pause(1);
        issue(write_of(address, 16'h3C5A));
        issue(read_of(address));
        issue(read_of(4'd0));
    endtask

    task automatic interrupted_read(string where, int offset, logic [3:0] address);
        issue(read_of(address));
        reset_at($sformatf("during a read, %s", where), offset);
        pause(1);
        issue(read_of(address));
        issue(read_of(4'd0));
    endtask

    task automatic random_run(int count);
        int          seed = SEED;
        operation_t  op;
        int          choice;

        for (int index = 0; index < count; index++) begin
            choice = $unsigned($random(seed)) % 100;
            op.write   = choice < 50;
            op.address = $random(seed);
            op.data    = $random(seed);
            op.mask    = (choice % 4 == 0) ? 16'($random(seed)) : 16'hFFFF;
            op.assist  = (choice % 5 != 0);
            issue(op);

            // Idle or sleep now and then
            choice = $unsigned($random(seed)) % 100;
            if (choice < 10) begin
                pause(1 + choice % 3);
            end else if (choice < 14) begin
                standby_request = 1'b1;
                pause(5 + choice % 4);
                standby_request = 1'b0;
            end
            if ((index + 1) % 100 == 0)
                $display("logic_tb: %0d random operations, %0d failures", index + 1, failures);
        end
        drain();
    endtask

    // Stop a bench that hangs, as a failure
    initial begin
        #(TIME_LIMIT);
        fail("time limit reached");
        $display("failures = %0d", failures + macro.errors - excused);
        $fatal(1, "logic_tb: stopped at the time limit");
    end

    initial begin
        for (int row = 0; row < 16; row++)
            expected[row] = 'x;

        $display("logic_tb: reset");
        pause(2);
        reset = 1'b0;
        pause(1);

        $display("logic_tb: write, then read");
        issue(write_of(4'd5, 16'h5A5A));
        pause(3);
        issue(read_of(4'd5));
        pause(3);

        $display("logic_tb: every row written and read back to back");
        for (int row = 0; row < 16; row++)
            issue(write_of(4'(row), (row % 2 ? 16'hAAAA : 16'h5555) ^ {4{4'(row)}}, 16'hFFFF, row != 3));
        for (int row = 0; row < 16; row++)
            issue(read_of(4'(row)));

        $display("logic_tb: write straight after a read");
        issue(read_of(4'd7));
        issue(write_of(4'd7, 16'hF00D));
        issue(read_of(4'd7));
        issue(read_of(4'd8));
        issue(write_of(4'd9, 16'h1234));
        issue(write_of(4'd8, 16'h4321));
        issue(read_of(4'd9));
        issue(read_of(4'd8));

        $display("logic_tb: masked writes");
        issue(write_of(4'd10, 16'hFFFF, 16'h00FF));
        issue(write_of(4'd10, 16'h0000, 16'hF0F0));
        issue(read_of(4'd10));
        issue(write_of(4'd11, 16'h0000, 16'h0000));
        issue(read_of(4'd11));
        issue(write_of(4'd12, 16'hFFFF, 16'h8001, 1'b0));
        issue(read_of(4'd12));

        $display("logic_tb: standby after a read, woken by a write");
        standby_request = 1'b1;
        issue(read_of(4'd12));
        pause(6);
        if (STBY !== 1'b1)
            fail("no standby after the read");
        issue(write_of(4'd13, 16'hBEEF));
        issue(read_of(4'd13));
        pause(6);
        if (STBY !== 1'b1)
            fail("no standby after the write and read");
        issue(read_of(4'd10));
        standby_request = 1'b0;
        pause(4);
        if (STBY !== 1'b0)
            fail("standby not left when withdrawn");

        $display("logic_tb: standby entered and left without an operation");
        standby_request = 1'b1;
        pause(5);
        standby_request = 1'b0;
        pause(3);
        issue(read_of(4'd13));
        issue(read_of(4'd5));
        drain();

        $display("logic_tb: reset in the middle of operations");
        interrupted_write("before the wordline, after a falling edge", -HALF + DRIVE, 4'd1);
        interrupted_write("in the wordline, after the rising edge", DRIVE, 4'd2);
        interrupted_write("in the wordline, after the falling edge", HALF + DRIVE, 4'd3);
        interrupted_write("in precharge", PERIOD + HALF + DRIVE, 4'd4);
        interrupted_read("in the wordline, after the rising edge", DRIVE, 4'd5);
        interrupted_read("in the wordline, after the falling edge", HALF + DRIVE, 4'd6);
        interrupted_read("with SAE high", PERIOD + DRIVE, 4'd7);
        interrupted_read("in precharge", PERIOD + HALF + DRIVE, 4'd8);
        standby_request = 1'b1;
        issue(read_of(4'd9));
        pause(6);
        reset_at("in standby", 7 * PERIOD);
        standby_request = 1'b0;
        pause(1);
        issue(read_of(4'd9));
        drain();

        $display("logic_tb: %0d random operations, seed %0d", RANDOM_OPERATIONS, SEED);
        random_run(RANDOM_OPERATIONS);
        pause(4);

        if (sense_times.size() != 0)
            fail($sformatf("%0d reads never raised SAE", sense_times.size()));
        $display("logic_tb: %0d writes, %0d reads, %0d checks of Q, %0d model errors, %0d of them cut short by reset",
                 writes, reads, checks, macro.errors, excused);
        failures += macro.errors - excused;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
