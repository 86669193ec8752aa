// ---------------------------------------------------------------------------
// loop_logic.sv: tracking loop from TDC word to DCO code
// ---------------------------------------------------------------------------

module loop_logic (
    input  logic        ref_clk,
    input  logic        rst,
    input  logic [31:0] tdc_q,
    input  logic [8:0]  x_code,
    input  logic [8:0]  x_above,
    input  logic [8:0]  x_below,
    input  logic [4:0]  cal_band,
    input  logic [11:0] alpha,
    input  logic [11:0] beta,
    input  logic [11:0] fll_gain,
    input  logic [4:0]  ratio,
    input  logic [4:0]  coarse_start,
    input  logic [8:0]  fine_start,
    input  logic [8:0]  hysteresis,
    input  logic        cross_enable,
    output logic [29:0] pass,
    output logic [14:0] seg,
    output logic [4:0]  fine_code,
    output logic [4:0]  div_n,
    output logic [4:0]  coarse,
    output logic [8:0]  fine,
    output logic [7:0]  fraction
);

    logic [31:0]        tdc_sampled;
    logic signed [5:0]  error;
    logic signed [19:0] correction;
    logic signed [19:0] step;
    logic signed [5:0]  error_last;
    logic signed [6:0]  drift;
    logic               in_range;
    logic [2:0]         since_crossing;
    logic [4:0]         track_cycles;
    logic signed [19:0] pulse;
    logic signed [19:0] pulse_now;
    logic signed [5:0]  filter_error;
    logic               holding;
    logic               gear;
    logic [4:0]         coarse_next;
    logic [8:0]         fine_next;
    logic [7:0]         fraction_next;

    // TDC word is settled from about 1 ns after REF rises until the next rise,
    // so it is taken on the falling edge, half a period before it is used.
    always_ff @(negedge ref_clk)
        tdc_sampled <= tdc_q;

    always_ff @(posedge ref_clk)
        div_n <= ratio;

    tdc_decode decode (
        .q     (tdc_sampled),
        .error (error)
    );

    // Handover from the frequency-locked step
    // The first sample after the handover sets a pulse of fll_gain codes a
    // TDC step for one reference cycle, which moves the phase by about that
    // sample and leaves the frequency where the FLL put it. The PI sees no
    // error until the pulse has acted, and runs in gear for 16 cycles, so
    // that its integral takes out the FLL's residue of up to half a TDC
    // step a cycle in a few cycles rather than in about twenty.
    always_comb begin
        holding      = track_cycles < 5'd2;
        gear         = track_cycles < 5'd16;
        filter_error = holding ? 6'sd0 : error;
        pulse_now    = 20'(error) * $signed({8'd0, fll_gain});
    end

    loop_filter filter (
        .clk        (ref_clk),
        .rst        (rst),
        .gear       (gear),
        .error      (filter_error),
        .alpha      (alpha),
        .beta       (beta),
        .correction (correction)
    );

    // Crossing aid
    // A crossing lands up to G codes off the frequency the loop had, and
    // at N = 16 that step runs the phase out of the TDC's range before the
    // proportional path has caught it. For one cycle, the first sample pair
    // after the crossing also has its drift taken out as a frequency step,
    // as freq_lock does, when both samples are in range. Pairs that the
    // handover pulse moved are left out.
    always_comb begin
        drift    = 7'(error) - 7'(error_last);
        in_range = error != 6'sd16 && error != -6'sd16
                   && error_last != 6'sd16 && error_last != -6'sd16;
        step     = correction;
        if (track_cycles == 5'd0)
            step = correction + pulse_now;
        else if (track_cycles == 5'd1)
            step = correction - pulse;
        if (since_crossing == 3'd1 && in_range && track_cycles > 5'd3)
            step = step + 20'(drift) * $signed({8'd0, fll_gain});
    end

    always_ff @(posedge ref_clk)
        if (rst) begin
            error_last     <= '0;
            since_crossing <= 3'd4;
            track_cycles   <= '0;
            pulse          <= '0;
        end else begin
            error_last <= error;
            if (track_cycles == 5'd0)
                pulse <= pulse_now;
            if (track_cycles != 5'd31)
                track_cycles <= track_cycles + 5'd1;
            if (coarse_next != coarse)
                since_crossing <= 3'd0;
            else if (since_crossing != 3'd4)
                since_crossing <= since_crossing + 3'd1;
        end

    code_map map (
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
        .coarse_next   (coarse_next),
        .fine_next     (fine_next),
        .fraction_next (fraction_next)
    );

    code_register register (
        .clk           (ref_clk),
        .rst           (rst),
        .coarse_start  (coarse_start),
        .fine_start    (fine_start),
        .coarse_next   (coarse_next),
        .fine_next     (fine_next),
        .fraction_next (fraction_next),
        .coarse        (coarse),
        .fine          (fine),
        .fraction      (fraction),
        .pass          (pass),
        .seg           (seg),
        .fine_code     (fine_code)
    );

endmodule
