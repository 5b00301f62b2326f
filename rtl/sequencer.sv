// rionblsram sequencer

`timescale 1ps / 1ps

module sequencer (
    input  logic        clock,
    input  logic        reset,

    input  logic        request_valid,
    output logic        request_ready,
    input  logic        request_write,
    input  logic [3:0]  request_address,
    input  logic [15:0] request_data,
    input  logic [15:0] request_mask,
    input  logic        request_assist,
    input  logic        standby_request,

    output logic [3:0]  A,
    output logic [15:0] D,
    output logic [15:0] NSEL,
    output logic        WE,
    output logic        ASSIST,
    output logic        WLEN,
    output logic        PRE_N,
    output logic        SAE,
    output logic        STBY
);

    typedef enum logic [2:0] {
        IDLE,
        SETUP,
        WORD,
        SENSE,
        STANDBY,
        WAKE
    } phase_t;

    phase_t      phase;
    logic        write;
    logic [3:0]  address;
    logic [15:0] data;
    logic        assist;

    logic        ready;
    logic        sense_window;
    logic        sense_open;
    logic        select_open;
    logic [15:0] select;

    // Accept a request in the last period of an operation, when idle, or in the
    // period that wakes the macro, so that PRE_N rises one period after STBY falls.
    // The flag is a register, because it enables every request register at 1.0 V.
    assign request_ready = ready;

    phase_t      next_phase;
    logic        next_stby;
    logic        next_pre_n;
    logic        next_sense_open;
    logic        next_enable;
    logic [15:0] next_select;

    // Choose the next phase
    always_comb begin
        if (phase == SETUP)
            next_phase = WORD;
        else if (phase == WORD)
            next_phase = SENSE;
        else if (phase == STANDBY && (request_valid || !standby_request))
            next_phase = WAKE;
        else if (phase == STANDBY)
            next_phase = STANDBY;
        else if (request_valid)
            next_phase = SETUP;
        else if (standby_request && phase != WAKE)
            next_phase = STANDBY;
        else
            next_phase = IDLE;
    end

    // Step the phase, hold the accepted request, and set up the values that the
    // falling edge takes. Decoding them here leaves the half-period paths to the
    // falling-edge registers free of logic.
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            phase   <= IDLE;
            ready   <= 1'b1;
            write   <= 1'b0;
            address <= '0;
            data    <= '0;
            assist  <= 1'b0;
            next_stby   <= 1'b0;
            next_pre_n  <= 1'b0;
            next_sense_open <= 1'b0;
            next_enable <= 1'b0;
            next_select <= '0;
        end else begin
            phase <= next_phase;
            ready <= (next_phase == IDLE) || (next_phase == SENSE) || (next_phase == WAKE);

            // Take the request's fields whenever the sequencer is ready, so that
            // request_valid only reaches the select and the write enable, which
            // must close at 1.0 V. Ready is low from acceptance to the end of the
            // wordline, so an accepted request's fields are held for its pins.
            if (ready) begin
                write   <= request_write;
                address <= request_address;
                data    <= request_data;
                assist  <= request_assist;
            end
            next_stby   <= (next_phase == STANDBY);
            next_pre_n  <= (next_phase == SETUP) || (next_phase == WORD) || (next_phase == STANDBY);
            next_sense_open <= (next_phase == WORD);
            if (ready) begin
                next_enable <= request_valid && request_write;
                next_select <= (request_valid && request_write) ? request_mask : '0;
            end else if (phase == WORD) begin
                next_enable <= 1'b0;
                next_select <= '0;
            end
        end
    end

    // Time the wordline, the sense window and the select on the rising edge
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            WLEN         <= 1'b0;
            sense_window <= 1'b0;
            select_open  <= 1'b0;
        end else begin
            WLEN         <= (phase == SETUP);
            sense_window <= (phase == WORD) && !write;
            select_open  <= (phase != WORD);
        end
    end

    // Set precharge, standby, write enable and the word on the falling edge. STBY
    // and PRE_N rise together one period after the last precharge began, so the
    // bit lines float in standby, and fall together on the way out. Reset clears
    // every output at once, not at the next edge, so none is unknown while reset
    // is asserted. A reset during the wordline then moves A as WLEN falls, and the
    // word under way is lost.
    always_ff @(negedge clock or posedge reset) begin
        if (reset) begin
            STBY   <= 1'b0;
            PRE_N  <= 1'b0;
            sense_open <= 1'b0;
            WE     <= 1'b0;
            select <= '0;
            A      <= '0;
            D      <= '0;
            ASSIST <= 1'b0;
        end else begin
            STBY   <= next_stby;
            PRE_N  <= next_pre_n;
            sense_open <= next_sense_open;
            WE     <= next_enable;
            select <= next_select;
            A      <= address;
            D      <= data;
            ASSIST <= assist;
        end
    end

    // Gate across the two clock edges. The inputs of each gate never switch
    // together, which keeps both outputs free of glitches. SAE closes with its own
    // copy of the precharge edge, high from 0.8 to 2.4 ns, so that the PRE_N pin
    // does not load the gate's input.
    assign NSEL = select & {16{select_open}};
    assign SAE  = sense_window & sense_open;

endmodule
