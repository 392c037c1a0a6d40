// -----------------------------------------------------------------------------
// seq_reset_tb.sv    sequencer outputs known from reset with X inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

    logic       CLK;
    logic       RST_N;
    logic       TEST_EN;
    logic       SEL_NORM;
    logic       SEL_POS;
    logic       SEL_NEG;
    logic       SEL_ZERO;
    logic [1:0] STEP;
    logic       READY;
    logic       DONE;

    selftest_seq dut (.*);

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;
    int samples         = 0;

    // Each bit is tested alone because Icarus 13 misjudges $isunknown on a
    // concatenation.
    function automatic int unknown(input logic value);
        return (value !== 1'b0 && value !== 1'b1) ? 1 : 0;
    endfunction

    task automatic count_unknown(input string phase);
        int found;
        found = unknown(SEL_NORM) + unknown(SEL_POS) + unknown(SEL_NEG) + unknown(SEL_ZERO)
              + unknown(STEP[1]) + unknown(STEP[0]) + unknown(READY) + unknown(DONE);
        if (found > 0)
            $display("unknown at %0t, %s: SEL_NORM %b SEL_POS %b SEL_NEG %b SEL_ZERO %b STEP %b READY %b DONE %b",
                     $realtime, phase, SEL_NORM, SEL_POS, SEL_NEG, SEL_ZERO, STEP, READY, DONE);
        unknown_outputs += found;
        samples++;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // X on the clock gives rising edges of its own, which must leave the
    // reset values alone.
    task automatic unknown_clock(input int count, input string phase);
        repeat (count) begin
            #25 CLK = 1'b0;
            #25 CLK = 1'bx;
            count_unknown(phase);
            #25 CLK = 1'b1;
            #25 CLK = 1'bx;
            count_unknown(phase);
        end
    endtask

    task automatic clocks(input int count, input string phase);
        repeat (count) begin
            #25 CLK = 1'b1;
            #25 count_unknown(phase);
            #25 CLK = 1'b0;
            #25 count_unknown(phase);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // reset from power-up with every input X
        CLK     = 1'bx;
        TEST_EN = 1'bx;
        RST_N   = 1'bx;
        #10 RST_N = 1'b0;
        #10 count_unknown("reset, inputs X");
        unknown_clock(10, "reset, clock X");
        CLK = 1'bx;
        #100 count_unknown("reset, inputs X");

        // release with TEST_EN low
        CLK     = 1'b0;
        TEST_EN = 1'b0;
        #20 count_unknown("reset, inputs driven");
        #30 RST_N = 1'b1;
        #1  count_unknown("release");
        clocks(20, "normal mode");
        TEST_EN = 1'b1;
        clocks(200, "sequence");
        TEST_EN = 1'b0;
        clocks(10, "return");

        // reset in the negative step as the inputs go X
        TEST_EN = 1'b1;
        clocks(60, "sequence");
        #10 RST_N   = 1'b0;
        CLK     = 1'bx;
        TEST_EN = 1'bx;
        #1  count_unknown("reset in a sequence");
        unknown_clock(5, "reset in a sequence, clock X");

        // release with TEST_EN high
        CLK     = 1'b0;
        TEST_EN = 1'b1;
        #20 RST_N = 1'b1;
        #1  count_unknown("release");
        clocks(200, "sequence");

        $display("seq_reset_tb: %0d samples of 8 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
