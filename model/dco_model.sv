// ---------------------------------------------------------------------------
// dco_model.sv: ring DCO as a period table per coarse band
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module dco_model #(
    parameter bit REPLICA = 1'b0
) (
    input  logic        enable,
    input  logic [29:0] pass,
    input  logic [14:0] seg,
    input  logic [4:0]  fine_code,
    output logic        clk
);

    // ======================================================================= law
    // P(K, F) = P0[K] - (P0[K] - P511[K]) w(F) / w(511), with w(F) = F plus
    // the excess e of every whole segment below F, so the step into a
    // segment is (1 + e) binary steps.
    real period_f0   [0:30];
    real period_f511 [0:30];
    real segment_excess = 0.0;
    real enable_gate    = 30.0;
    real code_take      = 0.0;
    real offset         = 0.0;
    real speed          = 1.0;

    int  unknown_words = 0;
    int  bad_words     = 0;
    int  edges         = 0;

    function automatic real weight(input int fine);
        return fine + segment_excess * (fine / 32);
    endfunction

    function automatic real period_of(input int coarse, input int fine);
        real span;
        span = period_f0[coarse] - period_f511[coarse];
        return (period_f0[coarse] - span * weight(fine) / weight(511)) / speed + offset;
    endfunction

    function automatic logic word_valid();
        int coarse;
        int segments;
        coarse   = 30 - $countones(pass);
        segments = $countones(seg);
        return pass == 30'((64'd1 << (30 - coarse)) - 1) && seg == 15'((32'd1 << segments) - 1);
    endfunction

    function automatic int coarse_now();
        return 30 - $countones(pass);
    endfunction

    function automatic int fine_now();
        return 32 * $countones(seg) + fine_code;
    endfunction

    // The ring takes a word code_take after it is presented, through the
    // code's shadow register, so the law reads delayed copies.
    logic [29:0] pass_taken;
    logic [14:0] seg_taken;
    logic [4:0]  fine_taken;

    initial begin
        #0;
        pass_taken = pass;
        seg_taken  = seg;
        fine_taken = fine_code;
    end

    always @(pass)      pass_taken <= #(code_take) pass;
    always @(seg)       seg_taken  <= #(code_take) seg;
    always @(fine_code) fine_taken <= #(code_take) fine_code;

    // A word that is unknown or not a thermometer code is counted and runs
    // the ring at band 0, F = 0, so that the loop still sees a clock.
    function automatic real period_now();
        int segments;
        if ($isunknown(pass_taken) || $isunknown(seg_taken) || $isunknown(fine_taken)) begin
            unknown_words++;
            return period_of(0, 0);
        end
        segments = $countones(seg_taken);
        if (pass_taken != 30'((64'd1 << $countones(pass_taken)) - 1)
            || seg_taken != 15'((32'd1 << segments) - 1)) begin
            bad_words++;
            return period_of(0, 0);
        end
        return period_of(30 - $countones(pass_taken), 32 * segments + fine_taken);
    endfunction

    // ======================================================================= parameters
    task automatic load(input string path);
        int    file;
        int    got;
        int    coarse;
        int    bands;
        real   slow, fast, value;
        string key;
        string word;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dco_model: cannot open %s", path);
        got = $fscanf(file, "%s %d\n", key, coarse);
        if (got != 2 || key != "vertile_model_parameters" || coarse != 1)
            $fatal(1, "dco_model: %s is not a model parameter file", path);
        bands = 0;
        forever begin
            got = $fscanf(file, "%s", key);
            if (got != 1) $fatal(1, "dco_model: %s ends without its end line", path);
            if (key == "end") break;
            if (key == "corner") begin
                got = $fscanf(file, "%s\n", word);
            end else if (key == "band") begin
                got = $fscanf(file, "%d %f %f\n", coarse, slow, fast);
                if (got != 3 || coarse < 0 || coarse > 30) $fatal(1, "dco_model: bad band line");
                period_f0[coarse]   = slow;
                period_f511[coarse] = fast;
                bands++;
            end else begin
                got = $fscanf(file, "%f\n", value);
                if (got != 1) $fatal(1, "dco_model: no value for %s", key);
                if (key == "segment_excess") segment_excess = value;
                if (key == "enable_gate_ps") enable_gate    = value;
                if (key == "code_take_ps")   code_take      = value;
                if (key == "replica_offset_ps" && REPLICA) offset = value;
            end
        end
        $fclose(file);
        if (bands != 31) $fatal(1, "dco_model: %0d bands in %s, 31 needed", bands, path);
    endtask

    // ======================================================================= ring
    // The first rising edge comes one traversal (half a period) after the
    // enable gate, and the ring stops low.
    initial begin
        real half;
        clk = 0;
        forever begin
            wait (enable === 1'b1);
            #(enable_gate + period_now() / 2.0);
            while (enable === 1'b1) begin
                half = period_now() / 2.0;
                clk = 1;
                edges++;
                #(half) clk = 0;
                #(half);
            end
        end
    end

endmodule
