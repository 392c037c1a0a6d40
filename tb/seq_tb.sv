// -----------------------------------------------------------------------------
// seq_tb.sv    self-checking testbench of the self-test sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam int  SETTLE    = 32;
    localparam int  HOLD      = 16;
    localparam int  LENGTH    = SETTLE + HOLD;
    localparam int  SEED      = 20;
    localparam real HALF      = 50.0;

    localparam int  NORMAL    = 0;
    localparam int  POSITIVE  = 1;
    localparam int  NEGATIVE  = 2;
    localparam int  ZERO      = 3;
    localparam int  NONE      = -1;
    localparam int  CONFLICT  = -2;

    // rectifier model, in V, ns and 1/ns
    localparam real GAIN      = 0.985;
    localparam real OFFSET    = 1.5e-3;
    localparam real ZERO_OUT  = 6.0e-3;
    localparam real TEST_V    = 50.0e-3;
    localparam real CARRIER   = 100.0e-3;
    localparam real FREQUENCY = 1.0e-3;
    localparam real TAU       = 250.0;
    localparam real TIMESTEP  = 10.0;
    localparam real TOLERANCE = 1.0e-6;
    localparam real PI        = 3.141592653589793;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       CLK       = 1'b0;
    logic       RST_N;
    logic       TEST_EN   = 1'b0;
    logic       SEL_NORM;
    logic       SEL_POS;
    logic       SEL_NEG;
    logic       SEL_ZERO;
    logic [1:0] STEP;
    logic       READY;
    logic       DONE;
    logic       clock_run = 1'b1;
    logic [3:0] selects;

    assign selects = {SEL_NORM, SEL_POS, SEL_NEG, SEL_ZERO};

    selftest_seq #(
        .SETTLE   (SETTLE),
        .HOLD     (HOLD)
    ) dut (.*);

    // The clock toggles on a fixed 50 ns grid while clock_run is high, so it
    // stops at whichever level it holds and restarts in phase with the grid.
    initial forever begin
        #(HALF);
        if (clock_run)
            CLK = ~CLK;
    end

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------

    int failures  = 0;
    int checks    = 0;
    int sequences = 0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: expected %s", $realtime, what);
        end
    endfunction

    function automatic string code_name(input int code);
        case (code)
            NORMAL:   return "normal";
            POSITIVE: return "positive";
            NEGATIVE: return "negative";
            ZERO:     return "zero";
            NONE:     return "break";
            default:  return "conflict";
        endcase
    endfunction

    function automatic int select_code(input logic [3:0] value);
        case (value)
            4'b1000: return NORMAL;
            4'b0100: return POSITIVE;
            4'b0010: return NEGATIVE;
            4'b0001: return ZERO;
            4'b0000: return NONE;
            default: return CONFLICT;
        endcase
    endfunction

    function automatic logic [3:0] one_hot(input int code);
        case (code)
            NORMAL:   return 4'b1000;
            POSITIVE: return 4'b0100;
            NEGATIVE: return 4'b0010;
            ZERO:     return 4'b0001;
            default:  return 4'b0000;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    localparam int IDLE   = 0;
    localparam int BREAK  = 1;
    localparam int ACTIVE = 2;

    logic [1:0] model_sync;
    int         model_phase;
    int         model_next;
    int         model_step;
    int         model_cycle;
    bit         model_done;

    always @(posedge CLK or negedge RST_N) begin : reference
        bit enabled;
        if (!RST_N) begin
            model_sync  = 2'b00;
            model_phase = IDLE;
            model_next  = NORMAL;
            model_step  = NORMAL;
            model_cycle = 0;
            model_done  = 1'b0;
        end else begin
            enabled    = model_sync[1];
            model_sync = {model_sync[0], TEST_EN};
            case (model_phase)
                IDLE:
                    if (enabled) begin
                        model_phase = BREAK;
                        model_next  = POSITIVE;
                    end
                BREAK:
                    if (!enabled || model_next == NORMAL) begin
                        model_phase = IDLE;
                        model_next  = NORMAL;
                    end else begin
                        model_phase = ACTIVE;
                        model_step  = model_next;
                        model_cycle = 0;
                    end
                ACTIVE:
                    if (!enabled) begin
                        model_phase = BREAK;
                        model_next  = NORMAL;
                        model_done  = 1'b0;
                    end else if (!model_done) begin
                        model_cycle++;
                        if (model_cycle == LENGTH) begin
                            if (model_step == ZERO) begin
                                model_done = 1'b1;
                            end else begin
                                model_phase = BREAK;
                                model_next  = model_step + 1;
                            end
                        end
                    end
            endcase
        end
    end

    function automatic logic [3:0] model_selects();
        case (model_phase)
            IDLE:    return 4'b1000;
            BREAK:   return 4'b0000;
            default: return one_hot(model_step);
        endcase
    endfunction

    function automatic logic [1:0] model_step_code();
        case (model_phase)
            IDLE:    return 2'(NORMAL);
            BREAK:   return 2'(model_next);
            default: return 2'(model_step);
        endcase
    endfunction

    function automatic logic model_ready();
        return model_phase == ACTIVE && !model_done && model_cycle >= SETTLE;
    endfunction

    // -------------------------------------------------------------------------
    // Mux and rectifier model
    // -------------------------------------------------------------------------

    real vin    = 0.0;
    real vout   = ZERO_OUT;
    bit  open   = 1'b0;
    real decay;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real rectified(input real input_v);
        return GAIN * magnitude(input_v + OFFSET) + ZERO_OUT;
    endfunction

    // The output settles towards its target with TAU. With every select low
    // the inputs float, and the output is held.
    initial begin
        decay = $exp(-TIMESTEP / TAU);
        #(TIMESTEP / 2);
        forever begin
            open = 1'b0;
            case (select_code(selects))
                NORMAL:   vin = CARRIER * $sin(2.0 * PI * FREQUENCY * $realtime);
                POSITIVE: vin = TEST_V;
                NEGATIVE: vin = -TEST_V;
                ZERO:     vin = 0.0;
                NONE:     open = 1'b1;
                default:  vin = 0.0;
            endcase
            if (!open)
                vout = rectified(vin) + (vout - rectified(vin)) * decay;
            #(TIMESTEP);
        end
    end

    // -------------------------------------------------------------------------
    // Comparison with the model
    // -------------------------------------------------------------------------

    always @(negedge CLK) begin
        if (RST_N === 1'b1) begin
            check(selects === model_selects(),
                  $sformatf("selects {NORM,POS,NEG,ZERO} %b as the model, seen %b",
                            model_selects(), selects));
            check(STEP === model_step_code(),
                  $sformatf("STEP %b as the model, seen %b", model_step_code(), STEP));
            check(READY === model_ready(),
                  $sformatf("READY %b as the model, seen %b", model_ready(), READY));
            check(DONE === model_done,
                  $sformatf("DONE %b as the model, seen %b", model_done, DONE));
        end
    end

    // -------------------------------------------------------------------------
    // Port properties
    // -------------------------------------------------------------------------

    // TEST_EN at the last three rising edges, cleared by reset as the
    // synchroniser is. A change of mode at an edge follows bit 2.
    logic [2:0] test_history;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            test_history <= 3'b000;
        else
            test_history <= {test_history[1:0], TEST_EN};
    end

    bit         reset_seen = 1'b0;
    bit         have_last  = 1'b0;
    int         last_code;
    int         break_step;
    int         break_from;
    int         run_cycle;

    always @(negedge RST_N)
        reset_seen = 1'b1;

    always @(negedge CLK) begin : properties
        int  code;
        bit  known;
        known = !$isunknown(SEL_NORM) && !$isunknown(SEL_POS) && !$isunknown(SEL_NEG)
             && !$isunknown(SEL_ZERO) && !$isunknown(STEP[1]) && !$isunknown(STEP[0])
             && !$isunknown(READY) && !$isunknown(DONE);
        code  = select_code(selects);

        if (reset_seen || RST_N !== 1'b1) begin
            have_last  = 1'b0;
            reset_seen = 1'b0;
        end

        check(known, $sformatf("known outputs, seen selects %b STEP %b READY %b DONE %b",
                               selects, STEP, READY, DONE));
        check(code != CONFLICT, $sformatf("one select or none, seen %b", selects));

        if (RST_N !== 1'b1) begin
            check(selects === 4'b1000 && STEP === 2'b00 && READY === 1'b0 && DONE === 1'b0,
                  $sformatf("SEL_NORM, STEP 0, READY 0 and DONE 0 in reset, seen %b %b %b %b",
                            selects, STEP, READY, DONE));

        end else if (known && code != CONFLICT) begin

            // step code
            if (code >= NORMAL)
                check(STEP == code, $sformatf("STEP %0d with the %s select, seen %0d",
                                              code, code_name(code), STEP));

            // READY and DONE inside a step only
            if (code == NORMAL || code == NONE) begin
                check(!READY, $sformatf("READY low with the %s select, seen high", code_name(code)));
                check(!DONE, $sformatf("DONE low with the %s select, seen high", code_name(code)));
            end

            // break between selects
            if (have_last) begin
                if (last_code >= NORMAL && code >= NORMAL && code != last_code)
                    check(1'b0, $sformatf("a break between the %s and %s selects, seen none",
                                          code_name(last_code), code_name(code)));
                if (last_code == NONE)
                    check(code != NONE, "a break of exactly one clock, seen a longer one");

                // entering a break
                if (code == NONE && last_code >= NORMAL) begin
                    if (last_code == NORMAL)
                        check(test_history[2],
                              "SEL_NORM left only with TEST_EN high two rising edges earlier, seen low");
                    else if (!(last_code != ZERO && run_cycle == LENGTH - 1))
                        check(!test_history[2],
                              $sformatf("the %s step to last %0d clocks with TEST_EN high, seen %0d",
                                        code_name(last_code), LENGTH, run_cycle + 1));
                    break_from = last_code;
                    break_step = STEP;
                end

                // leaving a break
                if (last_code == NONE && code >= NORMAL) begin
                    if (code == NORMAL) begin
                        check(break_step == NORMAL || !test_history[2],
                              $sformatf("the step that STEP %0d names after the break, seen SEL_NORM %s",
                                        break_step, "with TEST_EN high"));
                    end else begin
                        check(break_step == code,
                              $sformatf("the select that STEP %0d names after the break, seen the %s select",
                                        break_step, code_name(code)));
                        check(test_history[2],
                              $sformatf("the %s step entered only with TEST_EN high two rising edges earlier, %s",
                                        code_name(code), "seen low"));
                        check(code == break_from + 1,
                              $sformatf("the order positive, negative, zero, seen the %s step after the %s select",
                                        code_name(code), code_name(break_from)));
                    end
                end
            end

            // settle and hold counts
            if (have_last && code == last_code)
                run_cycle++;
            else
                run_cycle = 0;
            if (code >= POSITIVE) begin
                if (run_cycle < SETTLE)
                    check(!READY, $sformatf("READY low in clock %0d of the %s step (SETTLE %0d), seen high",
                                            run_cycle, code_name(code), SETTLE));
                else if (run_cycle < LENGTH)
                    check(READY, $sformatf("READY high in clock %0d of the %s step (SETTLE %0d, HOLD %0d), %s",
                                           run_cycle, code_name(code), SETTLE, HOLD, "seen low"));
                else if (code == ZERO)
                    check(!READY, $sformatf("READY low after the zero step, seen high in clock %0d", run_cycle));
                else
                    check(1'b0, $sformatf("the %s step held for at most %0d clocks, seen clock %0d",
                                          code_name(code), LENGTH, run_cycle));
                check(DONE == (code == ZERO && run_cycle >= LENGTH),
                      $sformatf("DONE %b in clock %0d of the %s step, seen %b",
                                !DONE, run_cycle, code_name(code), DONE));
            end

            last_code = code;
            have_last = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Tester
    // -------------------------------------------------------------------------

    // The tester averages the output over each READY window. A whole sequence
    // gives the positive, negative and zero readings in that order.
    int  reading_step  [0:7];
    real reading_value [0:7];
    int  reading_count [0:7];
    int  readings      = 0;
    bit  window_open   = 1'b0;
    int  window_step;
    real window_sum;
    int  window_count;
    bit  done_last     = 1'b0;

    function automatic real expected_reading(input int code);
        case (code)
            POSITIVE: return rectified(TEST_V);
            NEGATIVE: return rectified(-TEST_V);
            default:  return rectified(0.0);
        endcase
    endfunction

    function automatic void close_window();
        if (readings < 8) begin
            reading_step[readings]  = window_step;
            reading_value[readings] = window_sum / window_count;
            reading_count[readings] = window_count;
        end
        readings++;
        window_open = 1'b0;
    endfunction

    function automatic void judge_sequence();
        real positive;
        real negative;
        real zero;
        real gain_reading;
        real offset_reading;
        bit  ordered;

        sequences++;
        ordered = readings == 3;
        for (int index = 0; index < 3 && index < readings; index++)
            ordered &= reading_step[index] == index + 1 && reading_count[index] == HOLD;
        check(ordered, $sformatf("positive, negative and zero READY windows of %0d clocks before DONE, %s",
                                 HOLD, $sformatf("seen %0d windows", readings)));
        if (!ordered)
            return;

        positive       = reading_value[0];
        negative       = reading_value[1];
        zero           = reading_value[2];
        gain_reading   = (positive + negative) / 2.0;
        offset_reading = (positive - negative) / 2.0;
        check(magnitude(gain_reading - (GAIN * TEST_V + ZERO_OUT)) <= TOLERANCE,
              $sformatf("(POS+NEG)/2 of %.6f mV, seen %.6f mV", (GAIN * TEST_V + ZERO_OUT) * 1e3,
                        gain_reading * 1e3));
        check(magnitude(offset_reading - GAIN * OFFSET) <= TOLERANCE,
              $sformatf("(POS-NEG)/2 of %.6f mV, seen %.6f mV", GAIN * OFFSET * 1e3,
                        offset_reading * 1e3));
        check(magnitude(zero - rectified(0.0)) <= TOLERANCE,
              $sformatf("a zero reading of %.6f mV, seen %.6f mV", rectified(0.0) * 1e3, zero * 1e3));
        if (sequences == 1)
            $display("readings at %0t: positive %.4f mV, negative %.4f mV, zero %.4f mV, %s",
                     $realtime, positive * 1e3, negative * 1e3, zero * 1e3,
                     $sformatf("(POS+NEG)/2 %.4f mV, (POS-NEG)/2 %.4f mV", gain_reading * 1e3, offset_reading * 1e3));
    endfunction

    always @(negedge CLK) begin : tester
        if (RST_N !== 1'b1) begin
            window_open = 1'b0;
            readings    = 0;
            done_last   = 1'b0;
        end else begin
            if (window_open && (READY !== 1'b1 || STEP != window_step))
                close_window();

            if (READY === 1'b1) begin
                if (!window_open) begin
                    window_open  = 1'b1;
                    window_step  = STEP;
                    window_sum   = 0.0;
                    window_count = 0;
                end
                check(STEP != NORMAL, "a step named by STEP while READY, seen STEP 0");
                check(magnitude(vout - expected_reading(STEP)) <= TOLERANCE,
                      $sformatf("a %s reading of %.6f mV while READY, seen %.6f mV",
                                code_name(STEP), expected_reading(STEP) * 1e3, vout * 1e3));
                window_sum += vout;
                window_count++;
            end

            if (DONE === 1'b1 && !done_last)
                judge_sequence();
            done_last = DONE === 1'b1;

            if (SEL_NORM === 1'b1)
                readings = 0;
        end
    end

    // -------------------------------------------------------------------------
    // Scenario tasks
    // -------------------------------------------------------------------------

    // Inputs change 20 ns after a falling edge, well clear of both edges,
    // unless a task says otherwise.
    task automatic sample();
        @(negedge CLK);
        #1;
    endtask

    task automatic clocks(input int count);
        repeat (count)
            sample();
    endtask

    task automatic drive_test(input logic value);
        #19 TEST_EN = value;
    endtask

    task automatic wait_select(input int code, input int limit, input string what);
        int count;
        count = 0;
        while (select_code(selects) != code && count < limit) begin
            sample();
            count++;
        end
        check(select_code(selects) == code,
              $sformatf("the %s select within %0d clocks (%s), seen %b", code_name(code), limit, what, selects));
    endtask

    task automatic wait_done(input int limit, input string what);
        int count;
        count = 0;
        while (DONE !== 1'b1 && count < limit) begin
            sample();
            count++;
        end
        check(DONE === 1'b1, $sformatf("DONE within %0d clocks (%s), seen %b", limit, what, DONE));
    endtask

    // Returns after the falling edge that follows the given clock of a step
    task automatic reach_step(input int code, input int cycle, input string what);
        wait_select(code, 4 * (LENGTH + 1) + 8, what);
        clocks(cycle);
    endtask

    task automatic expect_normal(input int limit, input string what);
        wait_select(NORMAL, limit, what);
        check(STEP === 2'b00 && READY === 1'b0 && DONE === 1'b0,
              $sformatf("STEP 0, READY 0 and DONE 0 with SEL_NORM (%s), seen %b %b %b", what, STEP, READY, DONE));
    endtask

    task automatic expect_idle(input int count, input string what);
        int steps;
        steps = 0;
        repeat (count) begin
            sample();
            if (SEL_POS === 1'b1 || SEL_NEG === 1'b1 || SEL_ZERO === 1'b1)
                steps++;
        end
        check(steps == 0, $sformatf("no step select (%s), seen one in %0d clocks", what, steps));
    endtask

    // TEST_EN rises, falls at the given clock of a step, and the sequencer
    // must return to normal
    task automatic fall_in_step(input int code, input int cycle, input bit ready, input string what);
        sample();
        drive_test(1'b1);
        reach_step(code, cycle, what);
        if (ready)
            check(READY === 1'b1, "READY high before TEST_EN falls, seen low");
        drive_test(1'b0);
        expect_normal(6, what);
        expect_idle(5, "after the return");
    endtask

    task automatic full_sequence(input string what);
        drive_test(1'b1);
        wait_done(3 * (LENGTH + 1) + 8, what);
        clocks(20);
        check(SEL_ZERO === 1'b1 && DONE === 1'b1 && STEP === 2'b11 && READY === 1'b0,
              $sformatf("the zero step held with DONE 20 clocks on (%s), seen selects %b STEP %b READY %b DONE %b",
                        what, selects, STEP, READY, DONE));
        sample();
        drive_test(1'b0);
        expect_normal(5, what);
    endtask

    task automatic hold_steady(input int count, input string what);
        logic [7:0] held;
        int         changes;
        held    = {selects, STEP, READY, DONE};
        changes = 0;
        repeat (count) begin
            #100;
            if ({selects, STEP, READY, DONE} !== held)
                changes++;
        end
        check(changes == 0, $sformatf("outputs held while the clock is stopped (%s), seen %0d changes",
                                      what, changes));
    endtask

    task automatic reset_pulse(input int count, input string what);
        #19 RST_N = 1'b0;
        #1;
        check(selects === 4'b1000 && STEP === 2'b00 && READY === 1'b0 && DONE === 1'b0,
              $sformatf("the reset values at once (%s), seen selects %b STEP %b READY %b DONE %b",
                        what, selects, STEP, READY, DONE));
        clocks(count);
        #19 RST_N = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------

    int seed = SEED;

    initial begin : scenarios
        $timeformat(-9, 1, " ns", 1);

        // reset and normal mode
        RST_N = 1'bx;
        #5  RST_N = 1'b0;
        #215 RST_N = 1'b1;
        expect_idle(10, "after reset");
        check(SEL_NORM === 1'b1, $sformatf("SEL_NORM after reset, seen %b", selects));

        // whole sequences
        full_sequence("first sequence");
        clocks(5);
        full_sequence("second sequence");
        clocks(5);

        // TEST_EN falls in every step, settling and READY
        for (int code = POSITIVE; code <= ZERO; code++) begin
            fall_in_step(code, 5, 1'b0, $sformatf("fall while settling in the %s step", code_name(code)));
            fall_in_step(code, SETTLE + 3, 1'b1, $sformatf("fall while READY in the %s step", code_name(code)));
        end

        // TEST_EN falls in the last clock of each step
        for (int code = POSITIVE; code <= NEGATIVE; code++)
            fall_in_step(code, LENGTH - 1, 1'b0, $sformatf("fall in the last clock of the %s step", code_name(code)));

        // TEST_EN falls at the pin during each break
        for (int code = POSITIVE; code <= ZERO; code++) begin
            sample();
            drive_test(1'b1);
            if (code != POSITIVE)
                reach_step(code - 1, 0, "before the break");
            wait_select(NONE, LENGTH + 8, $sformatf("the break before the %s step", code_name(code)));
            check(STEP == code, $sformatf("STEP %0d in the break before the %s step, seen %0d",
                                          code, code_name(code), STEP));
            drive_test(1'b0);
            expect_normal(6, $sformatf("fall in the break before the %s step", code_name(code)));
            expect_idle(5, "after the return");
        end

        // TEST_EN already low inside the sequencer when each break ends
        sample();
        drive_test(1'b1);
        sample();
        drive_test(1'b0);
        wait_select(NONE, 6, "one-clock TEST_EN");
        check(STEP == POSITIVE, $sformatf("STEP 1 in the break after a one-clock TEST_EN, seen %0d", STEP));
        sample();
        check(SEL_NORM === 1'b1, $sformatf("SEL_NORM straight after the break of a one-clock TEST_EN, seen %b",
                                           selects));
        expect_idle(5, "after a one-clock TEST_EN");
        for (int code = NEGATIVE; code <= ZERO; code++) begin
            sample();
            drive_test(1'b1);
            reach_step(code - 1, LENGTH - 2, $sformatf("fall two clocks before the break before the %s step",
                                                      code_name(code)));
            drive_test(1'b0);
            wait_select(NONE, 4, "the break");
            check(STEP == code, $sformatf("STEP %0d in the break before the %s step, seen %0d",
                                          code, code_name(code), STEP));
            sample();
            check(SEL_NORM === 1'b1, $sformatf("SEL_NORM straight after the break before the %s step, seen %b",
                                               code_name(code), selects));
            expect_idle(5, "after the return");
        end

        // TEST_EN pulses shorter than a clock
        sample();
        #9  TEST_EN = 1'b1;
        #20 TEST_EN = 1'b0;
        expect_idle(10, "20 ns pulse between rising edges");
        check(SEL_NORM === 1'b1, $sformatf("SEL_NORM after a pulse between rising edges, seen %b", selects));

        sample();
        #39 TEST_EN = 1'b1;
        #20 TEST_EN = 1'b0;
        expect_idle(10, "20 ns pulse across a rising edge");
        check(SEL_NORM === 1'b1, $sformatf("SEL_NORM after a pulse across a rising edge, seen %b", selects));

        sample();
        #44 TEST_EN = 1'b1;
        #2  TEST_EN = 1'b0;
        expect_idle(10, "2 ns pulse before a rising edge");

        // TEST_EN low glitches inside a sequence
        sample();
        drive_test(1'b1);
        reach_step(NEGATIVE, 10, "low glitch between rising edges");
        #9  TEST_EN = 1'b0;
        #20 TEST_EN = 1'b1;
        wait_done(2 * (LENGTH + 1) + 8, "low glitch between rising edges");
        sample();
        drive_test(1'b0);
        expect_normal(6, "after the low glitch between rising edges");

        sample();
        drive_test(1'b1);
        reach_step(NEGATIVE, 10, "low glitch across a rising edge");
        #39 TEST_EN = 1'b0;
        #20 TEST_EN = 1'b1;
        expect_normal(6, "low glitch across a rising edge");
        wait_done(3 * (LENGTH + 1) + 8, "sequence after the low glitch");
        sample();
        drive_test(1'b0);
        expect_normal(6, "after the sequence");

        // reset in the middle of a sequence
        sample();
        drive_test(1'b1);
        reach_step(POSITIVE, SETTLE + 4, "reset while READY");
        reset_pulse(3, "reset while READY");
        expect_idle(2, "clocks after reset");
        wait_done(3 * (LENGTH + 1) + 8, "sequence after reset");

        sample();
        drive_test(1'b0);
        expect_normal(6, "after the sequence");
        sample();
        drive_test(1'b1);
        reach_step(POSITIVE, 0, "reset in a break");
        wait_select(NONE, LENGTH + 2, "reset in a break");
        reset_pulse(2, "reset in a break");
        wait_done(3 * (LENGTH + 1) + 8, "sequence after reset");
        clocks(3);
        reset_pulse(2, "reset with DONE");
        wait_done(3 * (LENGTH + 1) + 8, "sequence after reset");
        sample();
        drive_test(1'b0);
        expect_normal(6, "after the sequence");

        // clock stops and restarts
        sample();
        drive_test(1'b1);
        reach_step(NEGATIVE, 10, "clock stop while settling");
        #19 clock_run = 1'b0;
        hold_steady(40, "stopped low while settling");
        clock_run = 1'b1;
        clocks(SETTLE - 8);
        check(SEL_NEG === 1'b1 && READY === 1'b1,
              $sformatf("READY in clock 34 of the negative step, seen selects %b READY %b", selects, READY));
        #69 clock_run = 1'b0;
        check(CLK === 1'b1, "the clock stopped high, seen low");
        hold_steady(40, "stopped high while READY");
        clock_run = 1'b1;
        wait_done(2 * (LENGTH + 1) + 8, "sequence after the clock stops");

        sample();
        drive_test(1'b0);
        expect_normal(6, "after the sequence");
        sample();
        drive_test(1'b1);
        reach_step(POSITIVE, 20, "TEST_EN falls while the clock is stopped");
        #19 clock_run = 1'b0;
        #100 TEST_EN = 1'b0;
        hold_steady(20, "stopped with TEST_EN low");
        clock_run = 1'b1;
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            @(posedge CLK);
            #1;
            check(select_code(selects) == (edge_count < 3 ? POSITIVE : edge_count == 3 ? NONE : NORMAL),
                  $sformatf("%s after rising edge %0d of the restarted clock, seen selects %b",
                            edge_count < 3 ? "SEL_POS" : edge_count == 3 ? "the break" : "SEL_NORM",
                            edge_count, selects));
        end
        expect_idle(5, "after the restart");

        // random TEST_EN and reset
        // Each change lands 2 to 99 ns after a falling edge and never on the
        // rising edge 50 ns after it, where the model and the sequencer would
        // race for TEST_EN.
        for (int event_count = 0; event_count < 400; event_count++) begin
            int choice;
            int first;
            int width;
            sample();
            choice = $unsigned($random(seed)) % 100;
            first  = $unsigned($random(seed)) % 98 + 1;
            width  = $unsigned($random(seed)) % 30 + 1;
            if (first == 49)
                first = 48;
            if (first + width == 49)
                width++;
            if (choice < 3) begin
                reset_pulse($unsigned($random(seed)) % 3, "random reset");
            end else if (choice < 15) begin
                #(first) TEST_EN = ~TEST_EN;
                #(width) TEST_EN = ~TEST_EN;
            end else begin
                #(first) TEST_EN = ~TEST_EN;
            end
            clocks(choice < 50 ? $unsigned($random(seed)) % 8 : $unsigned($random(seed)) % (3 * LENGTH));
        end

        // a final whole sequence
        sample();
        drive_test(1'b0);
        clocks(6);
        full_sequence("last sequence");
        clocks(5);

        check(sequences >= 9, $sformatf("at least 9 whole sequences judged, seen %0d", sequences));
        $display("seq_tb: %0d checks, %0d whole sequences", checks, sequences);
        $display("failures = %0d", failures);
        $finish;
    end

    // A scenario that hangs ends the run without a figure
    initial begin
        #5_000_000;
        $fatal(1, "seq_tb: time-out at %0t", $realtime);
    end

endmodule
