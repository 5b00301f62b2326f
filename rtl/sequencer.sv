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

    // Step the phase and hold the accepted request
    always_ff @(posedge clock) begin
        if (reset) begin
            phase   <= IDLE;
            write   <= 1'b0;
            address <= '0;
            data    <= '0;
            mask    <= '0;
            assist  <= 1'b0;
        end else begin
            if (phase == SETUP)
                phase <= WORD;
            else if (phase == WORD)
                phase <= SENSE;
            else if (phase == STANDBY) begin
                if (request_valid || !standby_request)
                    phase <= WAKE;
            end else if (request_valid)
                phase <= SETUP;
            else if (standby_request && phase != WAKE)
                phase <= STANDBY;
            else
                phase <= IDLE;

            if (request_valid && request_ready) begin
                write   <= request_write;
                address <= request_address;
                data    <= request_data;
                mask    <= request_mask;
                assist  <= request_assist;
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
        if (reset) begin
            STBY   <= 1'b0;
            PRE_N  <= 1'b0;
            WE     <= 1'b0;
            select <= '0;
            A      <= '0;
            D      <= '0;
            ASSIST <= 1'b0;
        end else begin
            STBY   <= (phase == STANDBY);
            PRE_N  <= (phase == SETUP) || (phase == WORD) || (phase == STANDBY);
            WE     <= write && ((phase == SETUP) || (phase == WORD));
            select <= (write && ((phase == SETUP) || (phase == WORD))) ? mask : '0;

            if (phase == SETUP) begin
                A <= address;
                if (write) begin
                    D      <= data;
                    ASSIST <= assist;
                end
            end
        end
    end

    // Gate across the two clock edges. The inputs of each gate never switch
    // together, which keeps both outputs free of glitches.
    assign NSEL = select & {16{select_open}};
    assign SAE  = sense_window & PRE_N;

endmodule
