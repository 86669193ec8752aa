// ---------------------------------------------------------------------------
// freq_lock.sv: frequency-locked step from TDC phase drift
// ---------------------------------------------------------------------------
// A code set here reaches the code register one REF edge later, and the
// ring runs at it about 4 ns after that, a fifth of the fb interval that
// follows. The samples of the second and third edges after a change are
// therefore the first pair to measure it alone. Each such pair in range
// steps the code by its drift. A saturated sample has no drift to
// give. It steers by its sign instead: the code is pulled by four steps of
// drift a cycle towards the phase, and the pull is kept until a pair in
// range has measured the pulled code, so that a phase crossing the TDC
// range still yields a frequency step. A pull that leaves the phase
// saturated on the same side for six cycles was too small, so the
// estimate moves to the pulled code and the pull is repeated from there.
//
// After a step the phase goes on drifting at the old frequency until the
// new code takes over, and can stay out of range for two samples while it
// comes back. A pull on such a sample moves the code away from the
// frequency just measured, so a pull waits for three samples in a row
// saturated on one side, the last of them taken under the code in force.
// A load starts the ring at its code, so only its first sample, which has
// no fb edge yet, is dropped.

module freq_lock (
    input  logic              clk,
    input  logic              rst,
    input  logic              load,
    input  logic [4:0]        coarse_start,
    input  logic [8:0]        fine_start,
    input  logic              enable,
    input  logic signed [5:0] error,
    input  logic [11:0]       gain,
    input  logic [8:0]        x_code,
    input  logic [8:0]        x_above,
    input  logic [8:0]        x_below,
    input  logic [4:0]        cal_band,
    input  logic [8:0]        hysteresis,
    input  logic              cross_enable,
    output logic [4:0]        coarse,
    output logic [8:0]        fine,
    output logic              settled
);

    logic [1:0]         age;
    logic signed [5:0]  error_last;
    logic signed [6:0]  drift;
    logic               saturated;
    logic               last_saturated;
    logic               pair;
    logic signed [1:0]  pull;
    logic signed [1:0]  pull_sign;
    logic               same_side;
    logic [2:0]         pull_wait;
    logic [1:0]         held;
    logic [1:0]         held_now;
    logic [7:0]         fraction;
    logic [4:0]         state_coarse;
    logic [8:0]         state_fine;
    logic [7:0]         state_fraction;
    logic signed [19:0] step;
    logic signed [19:0] pull_step;
    logic [4:0]         stepped_coarse;
    logic [8:0]         stepped_fine;
    logic [7:0]         stepped_fraction;
    logic [4:0]         pulled_coarse;
    logic [8:0]         pulled_fine;
    logic [7:0]         pulled_fraction;

    localparam logic [2:0] REPULL_CYCLES = 3'd6;

    // age counts edges since the code last changed: at 3 the pair shows
    // the new code alone
    always_comb begin
        drift          = 7'(error) - 7'(error_last);
        saturated      = (error == 6'sd16) || (error == -6'sd16);
        last_saturated = (error_last == 6'sd16) || (error_last == -6'sd16);
        pair           = age == 2'd3 && !saturated && !last_saturated;
        pull_sign      = (error < 0) ? -2'sd1 : 2'sd1;
        same_side      = saturated && pull == pull_sign;
        held_now       = !saturated ? 2'd0
                       : !(last_saturated && error == error_last) ? 2'd1
                       : (held == 2'd3) ? 2'd3 : held + 2'd1;
        step           = 20'(drift) * $signed({8'd0, gain});
        pull_step      = 20'(pull_sign) * $signed({6'd0, gain, 2'b00});
    end

    // code in force plus the step of a pair
    code_map step_map (
        .coarse        (coarse),
        .fine          (fine),
        .fraction      (fraction),
        .correction    (step),
        .x_code        (x_code),
        .x_above       (x_above),
        .x_below       (x_below),
        .cal_band      (cal_band),
        .hysteresis    (hysteresis),
        .cross_enable  (cross_enable),
        .coarse_next   (stepped_coarse),
        .fine_next     (stepped_fine),
        .fraction_next (stepped_fraction)
    );

    // estimate plus the pull of a saturated sample, or the pulled code
    // plus a repeated pull
    code_map pull_map (
        .coarse        (same_side ? coarse   : state_coarse),
        .fine          (same_side ? fine     : state_fine),
        .fraction      (same_side ? fraction : state_fraction),
        .correction    (pull_step),
        .x_code        (x_code),
        .x_above       (x_above),
        .x_below       (x_below),
        .cal_band      (cal_band),
        .hysteresis    (hysteresis),
        .cross_enable  (cross_enable),
        .coarse_next   (pulled_coarse),
        .fine_next     (pulled_fine),
        .fraction_next (pulled_fraction)
    );

    // ======================================================================= step
    always_ff @(posedge clk)
        if (rst) begin
            state_coarse   <= '0;
            state_fine     <= '0;
            state_fraction <= '0;
            coarse         <= '0;
            fine           <= '0;
            fraction       <= '0;
            pull           <= '0;
            pull_wait      <= '0;
            age            <= '0;
            error_last     <= '0;
            held           <= '0;
            settled        <= 1'b0;
        end else if (load) begin
            state_coarse   <= coarse_start;
            state_fine     <= fine_start;
            state_fraction <= '0;
            coarse         <= coarse_start;
            fine           <= fine_start;
            fraction       <= '0;
            pull           <= '0;
            pull_wait      <= '0;
            age            <= 2'd1;
            settled        <= 1'b0;
        end else if (enable) begin
            error_last <= error;
            held       <= held_now;
            if (age != 2'd3)
                age <= age + 2'd1;
            if (!same_side)
                pull_wait <= '0;
            else if (pull_wait != REPULL_CYCLES)
                pull_wait <= pull_wait + 3'd1;

            // saturated three times: pull towards the phase, once a side
            if (age == 2'd3 && held_now == 2'd3 && pull != pull_sign) begin
                pull     <= pull_sign;
                coarse   <= pulled_coarse;
                fine     <= pulled_fine;
                fraction <= pulled_fraction;
                age      <= '0;
                settled  <= 1'b0;

            // pull too small: estimate moved to the pulled code
            end else if (age != 2'd0 && same_side && pull_wait == REPULL_CYCLES) begin
                state_coarse   <= coarse;
                state_fine     <= fine;
                state_fraction <= fraction;
                coarse         <= pulled_coarse;
                fine           <= pulled_fine;
                fraction       <= pulled_fraction;
                pull_wait      <= '0;
                age            <= '0;

            // pair in range: step the code in force by its drift
            end else if (pair) begin
                pull           <= '0;
                state_coarse   <= stepped_coarse;
                state_fine     <= stepped_fine;
                state_fraction <= stepped_fraction;
                coarse         <= stepped_coarse;
                fine           <= stepped_fine;
                fraction       <= stepped_fraction;
                age            <= '0;
                settled        <= drift < 7'sd2 && drift > -7'sd2;
            end
        end

endmodule
