// Sequencer reset in every phase

`timescale 1ps / 1ps

// One sequencer reset once at its own moment. Scenarios: 0 from power-up, 1 idle,
// 2 a write, 3 a read, 4 standby, 5 waking for a read. The offset counts from the
// scenario's reference rising edge (for an operation, its acceptance).
module reset_case #(
    parameter int SCENARIO = 0,
    parameter int OFFSET = 0
) (
    input logic clock
);

    localparam int PERIOD = 1600;
    localparam int DRIVE = 100;

    logic        reset = 1'b0;
    logic        request_valid = 1'b0;
    logic        request_ready;
    logic        request_write = 1'b0;
    logic [3:0]  request_address = 4'd9;
    logic [15:0] request_data = 16'hA55A;
    logic [15:0] request_mask = 16'hFFFF;
    logic        request_assist = 1'b1;
    logic        standby_request = 1'b0;

    logic [3:0]  A;
    logic [15:0] D;
    logic [15:0] NSEL;
    logic        WE;
    logic        ASSIST;
    logic        WLEN;
    logic        PRE_N;
    logic        SAE;
    logic        STBY;

    logic [9:0]  unknown = '0;
    bit          watching = 1'b0;
    bit          done = 1'b0;

    sequencer dut (
        .clock           (clock),
        .reset           (reset),
        .request_valid   (request_valid),
        .request_ready   (request_ready),
        .request_write   (request_write),
        .request_address (request_address),
        .request_data    (request_data),
        .request_mask    (request_mask),
        .request_assist  (request_assist),
        .standby_request (standby_request),
        .A               (A),
        .D               (D),
        .NSEL            (NSEL),
        .WE              (WE),
        .ASSIST          (ASSIST),
        .WLEN            (WLEN),
        .PRE_N           (PRE_N),
        .SAE             (SAE),
        .STBY            (STBY)
    );

    // Sample every output each 50 ps once reset has reached every register
    always #50 begin
        if (watching)
            unknown |= {$isunknown(A), $isunknown(D), $isunknown(NSEL), $isunknown(WE), $isunknown(ASSIST),
                        $isunknown(WLEN), $isunknown(PRE_N), $isunknown(SAE), $isunknown(STBY),
                        $isunknown(request_ready)};
    end

    // Offer one request until it is taken, and return at the accepting edge
    task automatic issue(logic write);
        request_valid = 1'b1;
        request_write = write;
        @(negedge clock);
        while (!request_ready) @(negedge clock);
        @(posedge clock);
        fork
            #(DRIVE) request_valid = 1'b0;
        join_none
    endtask

    task automatic after_edges(int periods);
        repeat (periods) @(posedge clock);
        #(DRIVE);
    endtask

    // Assert reset at the offset from now, and watch from the edges after it
    task automatic reset_from(longint reference);
        #(reference + OFFSET - $time);
        reset = 1'b1;
        request_valid = 1'b0;
        // Watch from the first falling edge after a rising edge has taken reset, since
        // the falling-edge outputs copy values that the rising edge resets. At power-up
        // they are unknown until then.
        @(posedge clock);
        @(negedge clock);
        #1;
        watching = 1'b1;
        after_edges(2);
        reset = 1'b0;
    endtask

    initial begin
        longint reference;

        // Bring the sequencer up first, except from power-up
        if (SCENARIO != 0) begin
            @(posedge clock);
            #(DRIVE);
            reset = 1'b1;
            after_edges(2);
            reset = 1'b0;
            after_edges(1);
        end

        case (SCENARIO)
            2, 3: begin
                issue(SCENARIO == 2);
                reference = $time;
            end
            4: begin
                standby_request = 1'b1;
                after_edges(4);
                @(posedge clock);
                reference = $time;
            end
            5: begin
                standby_request = 1'b1;
                after_edges(4);
                request_valid = 1'b1;
                request_write = 1'b0;
                @(posedge clock);
                reference = $time;
            end
            default: begin
                @(posedge clock);
                reference = $time;
            end
        endcase
        reset_from(reference);
        standby_request = 1'b0;

        // Run a write and a read after reset
        after_edges(1);
        issue(1'b1);
        issue(1'b0);
        after_edges(5);
        watching = 1'b0;
        done = 1'b1;
    end

endmodule

module reset_tb;

    localparam int PERIOD = 1600;
    localparam int CASES = 40;

    logic clock = 1'b0;
    int   unknown_outputs = 0;

    always #(PERIOD / 2) clock = ~clock;

    function automatic string name_of(int scenario);
        case (scenario)
            0: return "power-up";
            1: return "idle";
            2: return "a write";
            3: return "a read";
            4: return "standby";
            default: return "wake-up";
        endcase
    endfunction

    // Reset at four moments a period in power-up, idle, standby and wake-up,
    // and at twelve across each operation's three periods
    function automatic int scenario_of(int index);
        return index < 8 ? index / 4 : index < 20 ? 2 : index < 32 ? 3 : 4 + (index - 32) / 4;
    endfunction

    function automatic int offset_of(int index);
        return (index < 8 || index >= 32) ? 1 + (index % 4) * 400 : 1 + ((index - 8) % 12) * 400;
    endfunction

    int   finished = 0;

    // Count each output of each case that was unknown
    for (genvar index = 0; index < CASES; index++) begin : cases
        reset_case #(.SCENARIO(scenario_of(index)), .OFFSET(offset_of(index))) run (.clock(clock));

        initial begin
            wait (run.done);
            unknown_outputs += $countones(run.unknown);
            $display("reset_tb: reset in %s at %0d ps: %0d unknown outputs (%b)", name_of(scenario_of(index)),
                     offset_of(index), $countones(run.unknown), run.unknown);
            finished++;
        end
    end

    initial begin
        $display("reset_tb: %0d cases", CASES);
        fork
            wait (finished == CASES);
            #(100 * PERIOD);
        join_any
        if (finished != CASES)
            $fatal(1, "reset_tb: %0d of %0d cases finished", finished, CASES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
