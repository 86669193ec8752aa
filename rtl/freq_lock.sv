// ---------------------------------------------------------------------------
// freq_lock.sv: frequency-locked step from TDC phase drift
// ---------------------------------------------------------------------------
// A code reaches the DCO one REF edge after it is set here, and the drift
// that it causes is known two edges later, so a step acts every third edge.
// A saturated sample has no drift to give. It steers by its sign instead:
// the code is pulled by four steps of drift a cycle towards the phase,
// without touching the frequency estimate, and the pull ends at the first
// sample back in range, so that the phase overshoots by a few steps only.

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
    input  logic [8:0]        hysteresis,
    input  logic              cross_enable,
    output logic [4:0]        coarse,
    output logic [8:0]        fine,
    output logic              settled
);

    logic [1:0]         phase;
    logic signed [5:0]  error_last;
    logic signed [6:0]  drift;
    logic               saturated;
    logic signed [1:0]  pull;
    logic signed [1:0]  pull_next;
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

    always_comb begin
        drift     = 7'(error) - 7'(error_last);
        saturated = (error == 6'sd16) || (error == -6'sd16);
        step      = 20'(drift) * $signed({8'd0, gain});
        pull_next = !saturated ? 2'sd0 : (error < 0) ? -2'sd1 : 2'sd1;
        pull_step = 20'(pull_next) * $signed({6'd0, gain, 2'b00});
    end

    // frequency estimate after a drift step
    code_map step_map (
        .coarse        (state_coarse),
        .fine          (state_fine),
        .fraction      (state_fraction),
        .correction    (step),
        .x_code        (x_code),
        .hysteresis    (hysteresis),
        .cross_enable  (cross_enable),
        .coarse_next   (stepped_coarse),
        .fine_next     (stepped_fine),
        .fraction_next (stepped_fraction)
    );

    // estimate plus the pull of a saturated sample
    code_map pull_map (
        .coarse        (state_coarse),
        .fine          (state_fine),
        .fraction      (state_fraction),
        .correction    (pull_step),
        .x_code        (x_code),
        .hysteresis    (hysteresis),
        .cross_enable  (cross_enable),
        .coarse_next   (pulled_coarse),
        .fine_next     (pulled_fine),
        .fraction_next ()
    );

    // ======================================================================= step
    // phase 0 drops the sample taken before the last code change acted,
    // phase 1 keeps the first sample, phase 2 steps on the drift to the
    // second. A change of the pull restarts the count.
    always_ff @(posedge clk)
        if (rst) begin
            state_coarse   <= '0;
            state_fine     <= '0;
            state_fraction <= '0;
            coarse         <= '0;
            fine           <= '0;
            pull           <= '0;
            phase          <= '0;
            error_last     <= '0;
            settled        <= 1'b0;
        end else if (load) begin
            state_coarse   <= coarse_start;
            state_fine     <= fine_start;
            state_fraction <= '0;
            coarse         <= coarse_start;
            fine           <= fine_start;
            pull           <= '0;
            phase          <= '0;
            settled        <= 1'b0;
        end else if (enable) begin
            if (phase != 0 && (saturated || pull != 0)) begin
                pull    <= pull_next;
                phase   <= '0;
                settled <= 1'b0;
                coarse  <= pulled_coarse;
                fine    <= pulled_fine;
            end else
                case (phase)
                    2'd0:    phase <= 2'd1;
                    2'd1: begin
                        phase      <= 2'd2;
                        error_last <= error;
                    end
                    default: begin
                        phase          <= 2'd0;
                        state_coarse   <= stepped_coarse;
                        state_fine     <= stepped_fine;
                        state_fraction <= stepped_fraction;
                        coarse         <= stepped_coarse;
                        fine           <= stepped_fine;
                        settled        <= drift < 7'sd2 && drift > -7'sd2;
                    end
                endcase
        end

endmodule
