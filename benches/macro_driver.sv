// rionblsram macro bench driver

`timescale 1ps / 1ps

// d_cosim lists the ports in order, most significant bit first. Icarus ports
// must be 32 bits wide at most, so the pins are split in two vectors that
// keep the macro's pin order.
module macro_driver #(
    // Rows that each pass visits. Fewer than 16 give a short pattern for trials;
    // the deck's stop time and measure/macro.py --rows must then match.
    parameter int ROWS = 16
) (
    input  logic [1:0]  control,
    output logic [19:0] word_pins,
    output logic [21:0] control_pins
);

    localparam int PASSES = 5;

    // Start in standby, as the sequencer would leave the macro after a long idle
    // time: the pins hold STBY and PRE_N high from time zero until the sequencer
    // itself enters standby, which it leaves after BOOT_STANDBY periods.
    localparam int BOOT_STANDBY = 2;

    // One write of the inverse pass keeps the masked bits of the checkerboard
    localparam logic [3:0]  MASKED_ROW = 4'd6;
    localparam logic [15:0] MASK = 16'hF0F0;

`define SEQUENCER_HARNESS_CLOCK_INPUT
`include "benches/sequencer_harness.svh"
`undef SEQUENCER_HARNESS_CLOCK_INPUT

    logic [2:0]  pass;
    logic [3:0]  row;
    logic        inverse;
    logic [15:0] word;
    logic [15:0] mask;
    logic        booted = 1'b0;
    logic [1:0]  boot_count;
    logic        booting;

    assign {reset, clock} = control;

    // Walk the passes: read back the pattern held through standby (the inverse
    // checkerboard), then checkerboard, read back, inverse, read back
    assign inverse       = (pass >= 3'd3);
    assign word          = (row[0] ? 16'hAAAA : 16'h5555) ^ {16{inverse}};
    assign mask          = (pass == 3'd3 && row == MASKED_ROW) ? MASK : 16'hFFFF;
    assign booting       = (boot_count < BOOT_STANDBY);
    assign request_valid = (pass < PASSES) && !booting;

    // Request the walk's operation, always with the assist
    assign request_write   = (pass == 3'd1 || pass == 3'd3);
    assign request_address = row;
    assign request_data    = word;
    assign request_mask    = mask;
    assign request_assist  = 1'b1;
    assign standby_request = booting;

    always_ff @(posedge clock) begin
        if (reset) begin
            pass       <= '0;
            row        <= '0;
            boot_count <= '0;
        end else begin
            if (booted && booting)
                boot_count <= boot_count + 1'b1;
            if (request_valid && request_ready) begin
                row <= (row == ROWS - 1) ? 4'd0 : row + 1'b1;
                if (row == ROWS - 1)
                    pass <= pass + 1'b1;
            end
        end
    end

    // Hand the pins over without a glitch: both are high on either side
    always @(posedge STBY) booted <= 1'b1;

    // PRE_N and STBY leave inverted, and the bench drives those two pins through
    // kit inverters: d_cosim holds every output low through the operating point,
    // where the macro must already be in standby.
    assign word_pins    = {A, D};
    assign control_pins = {NSEL, WE, ASSIST, WLEN, !(PRE_N || !booted), SAE, !(STBY || !booted)};

    function automatic string pass_name(logic [2:0] number);
        case (number)
            3'd0:    return "read the pattern held in standby";
            3'd1:    return "write checkerboard";
            3'd2:    return "read checkerboard";
            3'd3:    return $sformatf("write inverse, row %0d masked", MASKED_ROW);
            default: return "read inverse";
        endcase
    endfunction

    // Report each pass and each standby edge as it comes
    always @(posedge clock) begin
        if (!reset && request_valid && request_ready && row == 0)
            $display("macro_driver: pass %0d of %0d, %s, %0d rows, starts at %0t ps", pass + 1, PASSES, pass_name(pass), ROWS, $time);
        if (!reset && request_valid && request_ready && pass == PASSES - 1 && row == ROWS - 1)
            $display("macro_driver: last operation accepted at %0t ps", $time);
    end

    always @(STBY) begin
        if (booted)
            $display("macro_driver: STBY %s at %0t ps", STBY ? "rises" : "falls", $time);
        else if (STBY === 1'b1)
            $display("macro_driver: sequencer takes over standby at %0t ps", $time);
    end

endmodule
