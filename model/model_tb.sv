// rionblsram model testbench

`timescale 1ps/1ps

module model_tb;

    parameter real VDD = 1.0;

    localparam time PERIOD = 1600;
    localparam logic [15:0] WORD = 16'hA5C3;
    localparam logic [15:0] MASK = 16'hFF0F;

    logic [3:0] A = 4'd0;
    logic [15:0] D = 16'h0000;
    logic [15:0] NSEL = 16'h0000;
    logic WE = 1'b0;
    logic ASSIST = 1'b0;
    logic WLEN = 1'b0;
    logic PRE_N = 1'b0;
    logic SAE = 1'b0;
    logic STBY = 1'b0;
    logic [15:0] Q;

    integer mismatches = 0;

    rionblsram_model #(.VDD(VDD)) dut (.*);

    initial begin
        // write the word to row 15 with the assist, leaving the masked bits unknown
        #(PERIOD / 2);
        PRE_N = 1'b1;
        A = 4'd15;
        D = WORD;
        NSEL = MASK;
        WE = 1'b1;
        ASSIST = 1'b1;
        #(PERIOD / 2);
        WLEN = 1'b1;
        #PERIOD;
        WLEN = 1'b0;
        NSEL = 16'h0000;
        #(PERIOD / 2);
        PRE_N = 1'b0;
        WE = 1'b0;
        #PERIOD;
        PRE_N = 1'b1;
        D = ~WORD;
        #(PERIOD / 2);

        // read it back
        WLEN = 1'b1;
        #PERIOD;
        WLEN = 1'b0;
        SAE = 1'b1;
        #(PERIOD / 2);
        SAE = 1'b0;
        PRE_N = 1'b0;
        #PERIOD;
        PRE_N = 1'b1;

        // compare the written bits, which the latch must still hold after precharge
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (MASK[bit_index] && Q[bit_index] !== WORD[bit_index])
                mismatches = mismatches + 1;
        if (mismatches != 0)
            $display("model_tb: read %b, wrote %b under mask %b", Q, WORD, MASK);

        // report the figures at this supply
        $display("model_vdd_v = %.4f", VDD);
        $display("model_write_time_ns = %.5f", dut.last_write_time / 1000.0);
        $display("model_access_ns = %.5f", dut.access_time / 1000.0);
        $display("model_ratio = %.5f", dut.ratio);
        $display("model_undershoot_mv = %.3f", dut.undershoot);
        $display("table_undershoot_mv = %.3f", dut.undershoot_table);
        $display("model_mismatches = %0d", mismatches);
        $display("model_errors = %0d", dut.errors);
        $finish;
    end

endmodule
