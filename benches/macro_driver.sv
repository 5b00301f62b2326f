// rionblsram checkerboard driver

`timescale 1ps / 1ps

// d_cosim lists the ports in order, most significant bit first. Icarus ports
// must be 32 bits wide at most, so the pins are split in two vectors that
// keep the macro's pin order.
module macro_driver (
    input  logic [1:0]  control,
    output logic [19:0] word_pins,
    output logic [21:0] control_pins
);

    localparam int OPERATIONS = 64;

    // Start in standby, as the sequencer would leave the macro after a long idle
    // time: the pins hold STBY and PRE_N high from time zero until the sequencer
    // itself enters standby, which it leaves after BOOT_STANDBY periods.
    localparam int BOOT_STANDBY = 2;

    // Pause in standby after the checkerboard is read back. The pause counts
    // from the last read's acceptance, so three of its periods finish that read.
    localparam int STANDBY_AFTER = 32;
    localparam int STANDBY_PAUSE = 6;

    // One write of the inverse pass keeps the masked bits of the checkerboard
    localparam logic [3:0]  MASKED_ROW = 4'd6;
    localparam logic [15:0] MASK = 16'hF0F0;

    logic        clock;
    logic        reset;
    logic [6:0]  operation;
    logic [1:0]  pass;
    logic [3:0]  row;
    logic [15:0] word;
    logic [15:0] mask;
    logic [2:0]  pause;
    logic        pausing;
    logic        booted = 1'b0;
    logic [1:0]  boot_count;
    logic        booting;
    logic        request_valid;
    logic        request_ready;

    logic [3:0]  A;
    logic [15:0] D;
    logic [15:0] NSEL;
    logic        WE;
    logic        ASSIST;
    logic        WLEN;
    logic        PRE_N;
    logic        SAE;
    logic        STBY;

    assign {reset, clock} = control;

    // Walk the passes: checkerboard, read back, inverse, read back
    assign pass          = operation[5:4];
    assign row           = operation[3:0];
    assign word          = (row[0] ? 16'hAAAA : 16'h5555) ^ {16{pass[1]}};
    assign mask          = (pass == 2'd2 && row == MASKED_ROW) ? MASK : 16'hFFFF;
    assign pausing       = (operation == STANDBY_AFTER) && (pause < STANDBY_PAUSE);
    assign booting       = (boot_count < BOOT_STANDBY);
    assign request_valid = (operation < OPERATIONS) && !pausing && !booting;

    always_ff @(posedge clock) begin
        if (reset) begin
            operation  <= '0;
            pause      <= '0;
            boot_count <= '0;
        end else begin
            if (booted && booting)
                boot_count <= boot_count + 1'b1;
            if (request_valid && request_ready)
                operation <= operation + 1'b1;
            if (pausing)
                pause <= pause + 1'b1;
        end
    end

    sequencer sequencer (
        .clock           (clock),
        .reset           (reset),
        .request_valid   (request_valid),
        .request_ready   (request_ready),
        .request_write   (!pass[0]),
        .request_address (row),
        .request_data    (word),
        .request_mask    (mask),
        .request_assist  (1'b1),
        .standby_request (pausing || booting),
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

    // Hand the pins over without a glitch: both are high on either side
    always @(posedge STBY) booted <= 1'b1;

    // PRE_N and STBY leave inverted, and the bench drives those two pins through
    // kit inverters: d_cosim holds every output low through the operating point,
    // where the macro must already be in standby.
    assign word_pins    = {A, D};
    assign control_pins = {NSEL, WE, ASSIST, WLEN, !(PRE_N || !booted), SAE, !(STBY || !booted)};

    function automatic string pass_name(logic [1:0] number);
        case (number)
            2'd0:    return "write checkerboard";
            2'd1:    return "read checkerboard";
            2'd2:    return $sformatf("write inverse, row %0d masked", MASKED_ROW);
            default: return "read inverse";
        endcase
    endfunction

    // Report each pass and each standby edge as it comes
    always @(posedge clock) begin
        if (!reset && request_valid && request_ready && row == 0)
            $display("macro_driver: pass %0d of 4, %s, starts at %0t ps", pass + 1, pass_name(pass), $time);
        if (!reset && request_valid && request_ready && operation == OPERATIONS - 1)
            $display("macro_driver: last operation accepted at %0t ps", $time);
    end

    always @(STBY) begin
        if (booted)
            $display("macro_driver: STBY %s at %0t ps", STBY ? "rises" : "falls", $time);
        else if (STBY === 1'b1)
            $display("macro_driver: sequencer takes over standby at %0t ps", $time);
    end

endmodule
