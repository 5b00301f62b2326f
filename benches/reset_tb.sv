// Sequencer reset in every phase

`timescale 1ps / 1ps

// One sequencer reset once at its own moment. Scenarios: 0 from power-up, 1 idle,
// 2 a write, 3 a read, 4 standby, 5 waking for a read. The offset counts from the
// scenario's reference rising edge (for an operation, its acceptance).
module reset_case #(
    parameter int SCENARIO = 0,
    parameter int OFFSET = 0
);

`include "benches/sequencer_harness.svh"

    logic [9:0]  unknown = '0;
    bit          watching = 1'b0;
    bit          done = 1'b0;

    // Leave reset low from power-up until the case asserts it
    initial begin
        reset = 1'b0;
        request_valid = 1'b0;
        request_write = 1'b0;
        request_address = 4'd9;
        request_data = 16'hA55A;
        request_mask = 16'hFFFF;
        request_assist = 1'b1;
        standby_request = 1'b0;
    end

    // Judge every output while watching, at each change once its time step has
    // settled, and every 50 ps
    task automatic judge();
        if (watching)
            unknown |= {$isunknown(A), $isunknown(D), $isunknown(NSEL), $isunknown(WE), $isunknown(ASSIST),
                        $isunknown(WLEN), $isunknown(PRE_N), $isunknown(SAE), $isunknown(STBY),
                        $isunknown(request_ready)};
    endtask

    always @(A or D or NSEL or WE or ASSIST or WLEN or PRE_N or SAE or STBY or request_ready or watching) begin
        #0;
        judge();
    end

    always #50 judge();

    // Offer one request to row 9, and drop it after the accepting edge
    task automatic issue(logic write);
        offer({write, 4'd9, 16'hA55A, 16'hFFFF, 1'b1});
        fork
            #(DRIVE) request_valid = 1'b0;
        join_none
    endtask

    // Assert reset at the offset from now and watch from that moment. The watch
    // starts with the outputs' own update, so it judges the levels that reset gives.
    task automatic reset_from(longint reference);
        #(reference + OFFSET - $time);
        reset = 1'b1;
        request_valid = 1'b0;
        watching <= 1'b1;
        pause(3);
        reset = 1'b0;
    endtask

    initial begin
        longint reference;

        // Bring the sequencer up first, except from power-up
        if (SCENARIO != 0) begin
            @(posedge clock);
            #(DRIVE);
            reset = 1'b1;
            pause(2);
            reset = 1'b0;
            pause(1);
        end

        case (SCENARIO)
            2, 3: begin
                issue(SCENARIO == 2);
                reference = $time;
            end
            4: begin
                standby_request = 1'b1;
                pause(4);
                @(posedge clock);
                reference = $time;
            end
            5: begin
                standby_request = 1'b1;
                pause(4);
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
        pause(1);
        issue(1'b1);
        issue(1'b0);
        pause(5);
        watching = 1'b0;
        done = 1'b1;
    end

endmodule

module reset_tb;

    localparam int CASES = 40;
    localparam int TIME_LIMIT = 160_000;

    int   unknown_outputs = 0;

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
        reset_case #(.SCENARIO(scenario_of(index)), .OFFSET(offset_of(index))) run ();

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
            #(TIME_LIMIT);
        join_any
        if (finished != CASES)
            $fatal(1, "reset_tb: %0d of %0d cases finished", finished, CASES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
