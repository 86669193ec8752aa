// ---------------------------------------------------------------------------
// freq_lock_tb.sv: known answers for the frequency-locked step
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module freq_lock_tb;

    int cases    = 0;
    int failures = 0;

    task automatic check(input string name, input logic ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    logic              clk = 0;
    logic              rst = 1;
    logic              load = 0;
    logic [4:0]        coarse_start = 10;
    logic [8:0]        fine_start = 300;
    logic              enable = 0;
    logic signed [5:0] error = 0;
    logic [11:0]       gain = 1067;
    logic              cross_enable = 1;
    logic [4:0]        coarse;
    logic [8:0]        fine;
    logic              settled;
    logic [7:0]        fraction;

    assign fraction = dut.state_fraction;

    always #10 clk = ~clk;

    freq_lock dut (
        .clk          (clk),
        .rst          (rst),
        .load         (load),
        .coarse_start (coarse_start),
        .fine_start   (fine_start),
        .enable       (enable),
        .error        (error),
        .gain         (gain),
        .x_code       (9'd200),
        .hysteresis   (9'd8),
        .cross_enable (cross_enable),
        .coarse       (coarse),
        .fine         (fine),
        .settled      (settled)
    );

    // Load at one edge, then give the samples of the next three edges: the
    // first is dropped, the second kept, the third steps.
    task automatic step_case(input string name, input int k, input int f,
                             input int dropped, input int first, input int second,
                             input int k_expected, input int f_expected, input int fraction_expected,
                             input logic settled_expected);
        logic held;
        @(negedge clk);
        coarse_start = k;
        fine_start   = f;
        load         = 1;
        enable       = 1;
        @(negedge clk);
        load  = 0;
        error = dropped;
        @(negedge clk);
        held  = coarse == k && fine == f && fraction == 0;
        error = first;
        @(negedge clk);
        held  = held && coarse == k && fine == f && fraction == 0;
        error = second;
        @(negedge clk);
        check(name, held && coarse == k_expected && fine == f_expected
                    && fraction == fraction_expected && settled == settled_expected);
        if (!(coarse == k_expected && fine == f_expected && fraction == fraction_expected))
            $display("     got (%0d, %0d, %0d) settled %0d", coarse, fine, fraction, settled);
    endtask

    task automatic load_code(input int k, input int f);
        @(negedge clk);
        coarse_start = k;
        fine_start   = f;
        load         = 1;
        enable       = 1;
        @(negedge clk) load = 0;
    endtask

    // one sample before a REF edge, and the code after it
    task automatic edge_case(input string name, input int sample, input int k_expected,
                             input int f_expected, input logic settled_expected);
        error = sample;
        @(negedge clk);
        check(name, coarse == k_expected && fine == f_expected && settled == settled_expected);
        if (!(coarse == k_expected && fine == f_expected && settled == settled_expected))
            $display("     got (%0d, %0d) settled %0d", coarse, fine, settled);
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #1 rst = 0;
        check("known after reset", !$isunknown(coarse) && !$isunknown(fine) && !settled);

        // gain 1067/256 codes per step of drift, X = 200, H = 8
        //         name                              K    F  drop first second    K'   F' frac' settled
        step_case("slow DCO: drift +4 raises F",    10, 300,  -9,    3,     7,   10, 316, 172, 0);
        step_case("fast DCO: drift -4 lowers F",    10, 300,   9,   -2,    -6,   10, 283,  84, 0);
        step_case("drift +1 settles",               10, 300,   0,    7,     8,   10, 304,  43, 1);
        step_case("drift -1 settles",               10, 300,   0,   -7,    -8,   10, 295, 213, 1);
        step_case("drift +2 does not settle",       10, 300,   0,    1,     3,   10, 308,  86, 0);

        // band crossings through X
        step_case("carry through X",                10, 510,   0,    3,     7,   11, 214, 172, 0);
        step_case("borrow below X - H",             10, 195,   0,   -2,    -6,    9, 490,  84, 0);
        cross_enable = 0;
        step_case("no carry with crossings off",    10, 510,   0,    3,     7,   10, 511, 255, 0);
        cross_enable = 1;

        // three samples saturated on one side pull the code by
        // 4 x 1067/256 codes towards the phase and leave the estimate; the
        // pull holds until a pair in range has measured the pulled code
        // (316.67), which then steps
        load_code(10, 300);
        edge_case("dropped after load",               16, 10, 300, 0);
        edge_case("late twice: no pull yet",          16, 10, 300, 0);
        edge_case("late three times pulls up",        16, 10, 316, 0);
        edge_case("dropped after the pull",           16, 10, 316, 0);
        edge_case("same side: pull held",             16, 10, 316, 0);
        edge_case("back in range: pull held",          9, 10, 316, 0);
        edge_case("pair under the pull steps from it", 9, 10, 316, 1);
        edge_case("dropped after the step",            8, 10, 316, 1);
        edge_case("second dropped after the step",     7, 10, 316, 1);
        edge_case("kept after the step",               6, 10, 316, 1);
        edge_case("drift -1 from the pulled code",     5, 10, 312, 1);

        load_code(10, 300);
        edge_case("dropped after load",                0, 10, 300, 0);
        edge_case("early once",                      -16, 10, 300, 0);
        edge_case("early twice",                     -16, 10, 300, 0);
        edge_case("early three times pulls down",    -16, 10, 283, 0);
        edge_case("dropped after the pull",           16, 10, 283, 0);
        edge_case("other side twice: pull held",      16, 10, 283, 0);
        edge_case("pulled code not yet measured",     16, 10, 283, 0);
        edge_case("other side again: reverses",       16, 10, 316, 0);
        edge_case("dropped after the reversal",       -5, 10, 316, 0);
        edge_case("second dropped",                   -7, 10, 316, 0);
        edge_case("kept",                             -9, 10, 316, 0);
        edge_case("drift -2 steps and is not settled", -11, 10, 308, 0);

        // a phase still coming back through saturation after a step is
        // not pulled: two saturated samples, then a pair in range
        load_code(10, 300);
        edge_case("dropped",                         0, 10, 300, 0);
        edge_case("kept",                           10, 10, 300, 0);
        edge_case("saturated in the step slot",     16, 10, 300, 0);
        edge_case("saturated again: no pull",       16, 10, 300, 0);
        edge_case("back in range",                  12, 10, 300, 0);
        edge_case("pair steps, drift -2",           10, 10, 291, 0);
        check("estimate follows the step", dut.state_fine == 291);

        // saturation on alternate sides never pulls
        load_code(10, 300);
        edge_case("dropped",                        16, 10, 300, 0);
        edge_case("late",                           16, 10, 300, 0);
        edge_case("early",                         -16, 10, 300, 0);
        edge_case("late again",                     16, 10, 300, 0);

        // a pull too small to bring the phase back is repeated after six
        // cycles on the same side, from an estimate moved to the pulled code
        load_code(10, 300);
        edge_case("dropped after load",                16, 10, 300, 0);
        edge_case("late twice: no pull yet",           16, 10, 300, 0);
        edge_case("late three times pulls up",         16, 10, 316, 0);
        repeat (6)
            edge_case("same side: pull held",          16, 10, 316, 0);
        edge_case("late for six cycles: pull repeated", 16, 10, 333, 0);
        check("estimate moved to the first pull", dut.state_fine == 316 && fraction == 172);
        edge_case("dropped after the repeat",          16, 10, 333, 0);
        edge_case("other side once",                  -16, 10, 333, 0);
        edge_case("other side twice",                 -16, 10, 333, 0);
        edge_case("other side three times: pull from the estimate", -16, 10, 300, 0);

        // one step every fourth edge
        step_case("first step",                     10, 300,   0,    3,     7,   10, 316, 172, 0);
        error = 10;
        @(negedge clk);
        check("no step on the first dropped sample", fine == 316 && fraction == 172);
        error = 12;
        @(negedge clk);
        check("no step on the second dropped sample", fine == 316 && fraction == 172);
        error = 13;
        @(negedge clk);
        check("no step on the kept sample", fine == 316 && fraction == 172);
        error = 14;
        @(negedge clk);
        check("second step, drift +1", fine == 320 && fraction == 215 && settled);

        // held while disabled
        enable = 0;
        error  = -16;
        repeat (6) @(negedge clk);
        check("held while disabled", fine == 320 && fraction == 215);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
