// rionblsram checkerboard driver

`timescale 1ps / 1ps

// d_cosim lists the ports in order, most significant bit first. Icarus ports
// must be 32 bits wide at most, so the pins are split in two vectors that
// keep the macro's pin order.
module macro_driver (
    input  logic [1:0]  control,
    output logic [19:0] word_pins,
    output logic [20:0] control_pins
);

    localparam int OPERATIONS = 64;

    logic        clock;
    logic        reset;
    logic [6:0]  operation;
    logic [1:0]  pass;
    logic [3:0]  row;
    logic [15:0] word;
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

    assign {reset, clock} = control;

    // Walk the passes: checkerboard, read back, inverse, read back
    assign pass          = operation[5:4];
    assign row           = operation[3:0];
    assign word          = (row[0] ? 16'hAAAA : 16'h5555) ^ {16{pass[1]}};
    assign request_valid = (operation < OPERATIONS);

    always_ff @(posedge clock) begin
        if (reset)
            operation <= '0;
        else if (request_valid && request_ready)
            operation <= operation + 1'b1;
    end

    sequencer sequencer (
        .clock           (clock),
        .reset           (reset),
        .request_valid   (request_valid),
        .request_ready   (request_ready),
        .request_write   (!pass[0]),
        .request_address (row),
        .request_data    (word),
        .request_mask    (16'hFFFF),
        .request_assist  (1'b1),
        .A               (A),
        .D               (D),
        .NSEL            (NSEL),
        .WE              (WE),
        .ASSIST          (ASSIST),
        .WLEN            (WLEN),
        .PRE_N           (PRE_N),
        .SAE             (SAE)
    );

    assign word_pins    = {A, D};
    assign control_pins = {NSEL, WE, ASSIST, WLEN, PRE_N, SAE};

    function automatic string pass_name(logic [1:0] number);
        case (number)
            2'd0:    return "write checkerboard";
            2'd1:    return "read checkerboard";
            2'd2:    return "write inverse";
            default: return "read inverse";
        endcase
    endfunction

    // Report each pass as it starts
    always @(posedge clock) begin
        if (!reset && request_valid && request_ready && row == 0)
            $display("macro_driver: pass %0d of 4, %s, starts at %0t ps", pass + 1, pass_name(pass), $time);
        if (!reset && request_valid && request_ready && operation == OPERATIONS - 1)
            $display("macro_driver: last operation accepted at %0t ps", $time);
    end

endmodule
