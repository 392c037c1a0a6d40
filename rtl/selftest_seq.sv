// -----------------------------------------------------------------------------
// selftest_seq.sv    self-test sequencer for the input mux
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest_seq #(
    parameter int SETTLE = 32,
    parameter int HOLD   = 16
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    output logic       SEL_NORM,
    output logic       SEL_POS,
    output logic       SEL_NEG,
    output logic       SEL_ZERO,
    output logic [1:0] STEP,
    output logic       READY,
    output logic       DONE
);

    localparam int WIDTH = $clog2(SETTLE + HOLD);

    localparam logic [1:0] NORMAL   = 2'd0;
    localparam logic [1:0] POSITIVE = 2'd1;
    localparam logic [1:0] NEGATIVE = 2'd2;
    localparam logic [1:0] ZERO     = 2'd3;

    logic [1:0]       test_sync;
    logic [WIDTH-1:0] count;
    logic             test_mode;
    logic             in_step;

    assign test_mode = test_sync[1];
    assign in_step   = SEL_POS | SEL_NEG | SEL_ZERO;

    // -------------------------------------------------------------------------
    // Test enable synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            test_sync <= 2'b00;
        else
            test_sync <= {test_sync[0], TEST_EN};
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every output is a state flip-flop, so the selects cannot glitch. A cycle
    // with all selects low is a break, and STEP already names the next select.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            {SEL_NORM, SEL_POS, SEL_NEG, SEL_ZERO} <= 4'b1000;
            STEP  <= NORMAL;
            READY <= 1'b0;
            DONE  <= 1'b0;
            count <= '0;

        // return to normal
        end else if (!test_mode) begin
            {SEL_POS, SEL_NEG, SEL_ZERO} <= 3'b000;
            SEL_NORM <= !in_step;
            STEP     <= NORMAL;
            READY    <= 1'b0;
            DONE     <= 1'b0;
            count    <= '0;

        // break towards the positive step
        end else if (SEL_NORM) begin
            SEL_NORM <= 1'b0;
            STEP     <= POSITIVE;

        // end of a break
        end else if (!in_step) begin
            SEL_NORM <= (STEP == NORMAL);
            SEL_POS  <= (STEP == POSITIVE);
            SEL_NEG  <= (STEP == NEGATIVE);
            SEL_ZERO <= (STEP == ZERO);
            count    <= '0;

        // settle, then hold READY
        end else if (!DONE) begin
            count <= count + 1'b1;

            if (count == WIDTH'(SETTLE - 1))
                READY <= 1'b1;

            if (count == WIDTH'(SETTLE + HOLD - 1)) begin
                READY <= 1'b0;
                if (STEP == ZERO) begin
                    DONE <= 1'b1;
                end else begin
                    {SEL_POS, SEL_NEG} <= 2'b00;
                    STEP <= STEP + 2'd1;
                end
            end
        end
    end

endmodule
