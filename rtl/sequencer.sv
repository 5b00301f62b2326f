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
    logic [15:0] mask;
    logic        assist;

    logic        sense_window;
    logic        select_open;
    logic [15:0] select;

    // Accept a request in the last period of an operation, when idle, or in the
    // period that wakes the macro, so that PRE_N rises one period after STBY falls.
    assign request_ready = (phase == IDLE) || (phase == SENSE) || (phase == WAKE);

    phase_t      next_phase;
    logic        next_stby;
    logic        next_pre_n;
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
    // falling-edge registers free of logic, and a reset during the wordline then
    // reaches those registers only after the wordline has closed.
    always_ff @(posedge clock) begin
        if (reset) begin
            phase   <= IDLE;
            write   <= 1'b0;
            address <= '0;
            data    <= '0;
            mask    <= '0;
            assist  <= 1'b0;
            next_stby   <= 1'b0;
            next_pre_n  <= 1'b0;
            next_enable <= 1'b0;
            next_select <= '0;
        end else begin
            phase <= next_phase;
            if (request_valid && request_ready) begin
                write   <= request_write;
                address <= request_address;
                mask    <= request_mask;
                if (request_write) begin
                    data   <= request_data;
                    assist <= request_assist;
                end
            end
            next_stby   <= (next_phase == STANDBY);
            next_pre_n  <= (next_phase == SETUP) || (next_phase == WORD) || (next_phase == STANDBY);
            if (request_valid && request_ready) begin
                next_enable <= request_write;
                next_select <= request_write ? request_mask : '0;
            end else if (phase == WORD) begin
                next_enable <= 1'b0;
                next_select <= '0;
            end
        end
    end

    // Time the wordline, the sense window and the select on the rising edge
    always_ff @(posedge clock) begin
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
    // bit lines float in standby, and fall together on the way out.
    always_ff @(negedge clock) begin
        STBY   <= next_stby;
        PRE_N  <= next_pre_n;
        WE     <= next_enable;
        select <= next_select;
        A      <= address;
        D      <= data;
        ASSIST <= assist;
    end

    // Gate across the two clock edges. The inputs of each gate never switch
    // together, which keeps both outputs free of glitches.
    assign NSEL = select & {16{select_open}};
    assign SAE  = sense_window & PRE_N;

endmodule
