// Sequencer harness

    localparam int PERIOD = 1600;
    localparam int HALF = PERIOD / 2;

    // Requests and reset change this long after a rising edge, where the
    // sequencer registers them
    localparam int DRIVE = 100;

    typedef struct packed {
        logic        write;
        logic [3:0]  address;
        logic [15:0] data;
        logic [15:0] mask;
        logic        assist;
    } operation_t;

    // Run the 625 MHz bench clock. A co-simulation, whose clock and reset come
    // from the analog side, defines SEQUENCER_HARNESS_CLOCK_INPUT and drives both.
`ifdef SEQUENCER_HARNESS_CLOCK_INPUT
    logic        clock;
`else
    logic        clock = 1'b0;

    always #(HALF) clock = ~clock;
`endif

    // Set by the including bench from time 0
    logic        reset;
    logic        request_valid;
    logic        request_write;
    logic [3:0]  request_address;
    logic [15:0] request_data;
    logic [15:0] request_mask;
    logic        request_assist;
    logic        standby_request;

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

    // A co-simulation drives the request inputs continuously, so the tasks that
    // assign them are left out there.
`ifndef SEQUENCER_HARNESS_CLOCK_INPUT
    // Drop every request, with reset at the given level
    task automatic hold_idle(input logic reset_level);
        reset = reset_level;
        request_valid = 1'b0;
        request_write = 1'b0;
        request_address = '0;
        request_data = '0;
        request_mask = '0;
        request_assist = 1'b0;
        standby_request = 1'b0;
    endtask

    // Put one request on the inputs
    task automatic request(operation_t op);
        request_valid   = 1'b1;
        request_write   = op.write;
        request_address = op.address;
        request_data    = op.data;
        request_mask    = op.mask;
        request_assist  = op.assist;
    endtask

    // Offer one request from the next falling edge until it is taken, and return
    // at the rising edge that takes it
    task automatic offer(operation_t op);
        request(op);
        if (clock)
            @(negedge clock);
        while (!request_ready) @(negedge clock);
        @(posedge clock);
    endtask

    // Idle for some periods, leaving the driver just after a rising edge
    task automatic pause(int periods);
        repeat (periods) @(posedge clock);
        #(DRIVE);
    endtask
`endif
