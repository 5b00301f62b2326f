// rionblsram real-number model

`timescale 1ps/1ps

// Tables (+tables=PATH) hold one line per supply, in rising order, with # for comments:
//   vdd_v write_ns write_noassist_ns access_ns c_bl_ff c_boost_ff kick_mv undershoot_mv
// kick_mv is the bit line's depth below ground at release, undershoot_mv the transistors' own
// figure, and a negative write_noassist_ns marks a supply where the unassisted write fails.

module rionblsram_model #(
    parameter real VDD = 1.0
) (
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [15:0] NSEL,
    input  logic        WE,
    input  logic        ASSIST,
    input  logic        WLEN,
    input  logic        PRE_N,
    input  logic        SAE,
    input  logic        STBY,
    output logic [15:0] Q
);

    localparam int POINTS = 3;
    localparam int COLUMNS = 8;

    // supply tables
    real table_value [0:COLUMNS-1][0:POINTS-1];

    // figures at VDD (ps, fF, mV)
    real write_time;
    real write_time_noassist;
    real access_time;
    real c_bl;
    real c_boost;
    real kick;
    real ratio;
    real undershoot;
    real undershoot_table;
    bit noassist_writes;

    // errors flagged so far, and the write time of the last write (ps)
    integer errors = 0;
    real last_write_time = 0.0;

    logic [15:0] memory [0:15];

    // state of the operation under way
    time wordline_rise = 0;
    logic [3:0] row;
    logic [15:0] data;
    logic [15:0] select;
    logic writing = 1'b0;
    logic assisted;
    logic reading = 1'b0;
    logic [15:0] read_word;
    time read_ready;
    integer output_epoch = 0;

    task automatic flag(input string message, input time moment);
        errors = errors + 1;
        $display("model: error at %0t ps: %s", moment, message);
    endtask

    // Lagrange quadratic through the three supply points
    function automatic real through(input int column, input real supply);
        real total = 0.0;
        for (int i = 0; i < POINTS; i++) begin
            real term = table_value[column][i];
            for (int j = 0; j < POINTS; j++)
                if (j != i)
                    term = term * (supply - table_value[0][j]) / (table_value[0][i] - table_value[0][j]);
            total = total + term;
        end
        return total;
    endfunction

    function automatic bit is_comment(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#")
                return 1;
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 0;
        end
        return 1;
    endfunction

    task automatic load(input string path);
        integer file;
        integer count;
        integer number;
        string line;
        string rest;
        real field [0:COLUMNS-1];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open the tables %s", path);
        count = 0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            if (is_comment(line))
                continue;
            if (count == POINTS)
                $fatal(1, "model: %s:%0d: more than %0d supplies", path, number, POINTS);
            if ($sscanf(line, "%f %f %f %f %f %f %f %f %s", field[0], field[1], field[2], field[3],
                        field[4], field[5], field[6], field[7], rest) != COLUMNS)
                $fatal(1, "model: %s:%0d: garbled line: %s", path, number, line);
            for (int column = 0; column < COLUMNS; column++)
                table_value[column][count] = field[column];
            if (count > 0 && field[0] <= table_value[0][count-1])
                $fatal(1, "model: %s:%0d: supplies must rise", path, number);
            count = count + 1;
        end
        $fclose(file);
        if (count != POINTS)
            $fatal(1, "model: %s holds %0d supplies, not %0d", path, count, POINTS);
    endtask

    // read the tables and evaluate them at VDD
    initial begin
        string path;
        Q = 'x;
        if (!$value$plusargs("tables=%s", path))
            $fatal(1, "model: no tables, give +tables=PATH");
        load(path);
        if (VDD < table_value[0][0] || VDD > table_value[0][POINTS-1])
            $fatal(1, "model: VDD %.3f V is outside the tables, %.3f to %.3f V", VDD,
                   table_value[0][0], table_value[0][POINTS-1]);
        write_time = through(1, VDD) * 1000.0;
        noassist_writes = table_value[2][0] >= 0.0 && table_value[2][1] >= 0.0 && table_value[2][2] >= 0.0;
        write_time_noassist = noassist_writes ? through(2, VDD) * 1000.0 : 0.0;
        access_time = through(3, VDD) * 1000.0;
        c_bl = through(4, VDD);
        c_boost = through(5, VDD);
        kick = through(6, VDD);
        undershoot_table = through(7, VDD);

        // coupling of the BIT_EN edge onto the low bit line, plus the release kick
        ratio = c_boost / (c_boost + c_bl);
        undershoot = -(ratio * VDD * 1000.0) - kick;
    end

    // Pin checks wait 1 ps, so that a pin that changes on the same edge as WLEN is judged on
    // the settled levels and not on the order of events within the time step.
    task automatic hold_during_wordline(input string pin);
        time moment = $time;
        #1;
        if (WLEN === 1'b1 && wordline_rise < moment)
            flag({pin, " changed while WLEN is high"}, moment);
    endtask

    always @(A) hold_during_wordline("A");
    always @(D) hold_during_wordline("D");
    always @(NSEL) hold_during_wordline("NSEL");
    always @(WE) hold_during_wordline("WE");
    always @(ASSIST) hold_during_wordline("ASSIST");

    always @(SAE or WLEN) begin
        #1;
        if (SAE === 1'b1 && WLEN === 1'b1)
            flag("SAE is high while WLEN is high", $time - 1);
    end

    always @(PRE_N or WLEN) begin
        #1;
        if (PRE_N === 1'b0 && WLEN === 1'b1)
            flag("PRE_N is low while WLEN is high", $time - 1);
    end

    always @(STBY or WLEN or SAE) begin
        #1;
        if (STBY === 1'b1 && (WLEN === 1'b1 || SAE === 1'b1))
            flag("STBY is high while WLEN or SAE is high", $time - 1);
    end

    // start an operation on the wordline
    // The wordline is taken to rise with WLEN. The tables count from the wordline itself, so Q
    // comes early by the wordline's lag (0.1 to 0.2 ns), which is the same at both of its edges.
    always @(posedge WLEN) begin
        wordline_rise = $time;
        row = A;
        data = D;
        select = NSEL;
        assisted = ASSIST;
        writing = 1'b0;
        if ($isunknown(A) || $isunknown(WE)) begin
            flag("A or WE is unknown when WLEN rises", $time);
        end else if (WE) begin
            writing = 1'b1;
        end else begin
            reading = 1'b1;
            read_word = memory[row];
            read_ready = $time + $rtoi(access_time);
        end
    end

    // finish a write when the wordline falls
    always @(negedge WLEN) begin
        if (writing) begin
            real needed;
            time window;
            bit complete;
            needed = assisted === 1'b1 ? write_time : write_time_noassist;
            window = $time - wordline_rise;
            complete = window >= needed;
            if (assisted !== 1'b1 && !noassist_writes) begin
                complete = 1'b0;
                flag($sformatf("write of row %0d without the assist does not complete", row), $time);
            end else if (!complete) begin
                flag($sformatf("write of row %0d needs %.0f ps, the wordline was high for %0d ps",
                               row, needed, window), $time);
            end
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (select[bit_index] !== 1'b0)
                    memory[row][bit_index] = complete && select[bit_index] === 1'b1 ? data[bit_index] : 1'bx;
            last_write_time = needed;
            writing = 1'b0;
        end
    end

    // release the output latch on SAE, and latch the word read at its access time
    always @(posedge SAE) begin
        integer epoch;
        output_epoch = output_epoch + 1;
        epoch = output_epoch;
        Q = 'x;
        if (reading) begin
            reading = 1'b0;
            if (read_ready > $time)
                #(read_ready - $time);
            if (epoch == output_epoch)
                Q = read_word;
        end
    end

    // The output latch is on the switched supply, so standby loses Q.
    always @(posedge STBY) begin
        output_epoch = output_epoch + 1;
        Q = 'x;
    end

endmodule
