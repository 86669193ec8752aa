// ---------------------------------------------------------------------------
// vertile_model.sv: logic closed around the real-number block models
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module vertile_model (
    input  logic        ref_clk,
    input  logic        rst,
    input  logic        reg_write,
    input  logic [5:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        locked,
    output logic        cal_fail,
    output logic [3:0]  mode
);

    // ======================================================================= nets
    logic [31:0] tdc_q;
    logic        fb;
    logic [29:0] pass;
    logic [14:0] seg;
    logic [4:0]  fine_code;
    logic        dco_enable;
    logic [4:0]  delay_select;
    logic [4:0]  div_n;
    logic        div_rst;
    logic        tdc_hold;
    logic        replica_fb;
    logic        comp_leads;
    logic [29:0] replica_pass;
    logic [14:0] replica_seg;
    logic [4:0]  replica_fine_code;
    logic        replica_enable;
    logic        replica_div_rst;
    logic        arbiter_clear;

    logic        line_out = 0;
    logic        main_clk;
    logic        main_count;
    logic        replica_clk;
    logic        replica_count;

    real         delay_step = 80.0;

    // ======================================================================= logic
    vertile_logic logic_core (
        .ref_clk           (ref_clk),
        .rst               (rst),
        .reg_write         (reg_write),
        .reg_address       (reg_address),
        .reg_write_data    (reg_write_data),
        .reg_read_data     (reg_read_data),
        .tdc_q             (tdc_q),
        .fb                (fb),
        .pass              (pass),
        .seg               (seg),
        .fine_code         (fine_code),
        .dco_enable        (dco_enable),
        .delay_select      (delay_select),
        .div_n             (div_n),
        .div_rst           (div_rst),
        .tdc_hold          (tdc_hold),
        .replica_fb        (replica_fb),
        .comp_leads        (comp_leads),
        .replica_pass      (replica_pass),
        .replica_seg       (replica_seg),
        .replica_fine_code (replica_fine_code),
        .replica_enable    (replica_enable),
        .replica_div_rst   (replica_div_rst),
        .arbiter_clear     (arbiter_clear),
        .locked            (locked),
        .cal_fail          (cal_fail),
        .mode              (mode)
    );

    // ======================================================================= main path
    // enable delay line, delay_select steps on the rising edge only
    always @(dco_enable)
        if (dco_enable !== 1'b1)
            line_out = 0;
        else begin
            #(delay_step * delay_select);
            if (dco_enable === 1'b1) line_out = 1;
        end

    dco_model main_dco (
        .enable (line_out), .pass (pass), .seg (seg), .fine_code (fine_code), .clk (main_clk)
    );

    divider_model main_divider (
        .clk (main_clk), .n (div_n), .rst (div_rst), .count_out (main_count)
    );

    retime_model main_retime (.clk (main_clk), .d (main_count), .q (fb));

    tdc_model tdc (.ref_clk (ref_clk), .fb (fb), .hold (tdc_hold), .q (tdc_q));

    // ======================================================================= replica path
    dco_model #(.REPLICA (1'b1)) replica_dco (
        .enable (replica_enable), .pass (replica_pass), .seg (replica_seg),
        .fine_code (replica_fine_code), .clk (replica_clk)
    );

    divider_model replica_divider (
        .clk (replica_clk), .n (5'd4), .rst (replica_div_rst), .count_out (replica_count)
    );

    retime_model replica_retime (.clk (replica_clk), .d (replica_count), .q (replica_fb));

    arbiter_model arbiter (
        .base_clk (fb), .comp_clk (replica_fb), .clear (arbiter_clear), .comp_leads (comp_leads)
    );

    // ======================================================================= parameters
    task automatic load(input string path);
        int    file;
        int    got;
        real   value;
        string key;
        string line;
        main_dco.load(path);
        replica_dco.load(path);
        tdc.load(path);
        file = $fopen(path, "r");
        while (!$feof(file)) begin
            got = $fscanf(file, "%s", key);
            if (got != 1) break;
            if (key == "divider_latency_ps" || key == "delay_step_ps") begin
                got = $fscanf(file, "%f\n", value);
                if (key == "delay_step_ps") delay_step = value;
                if (key == "divider_latency_ps") begin
                    main_retime.latency    = value;
                    replica_retime.latency = value;
                end
            end else
                got = $fgets(line, file);
        end
        $fclose(file);
    endtask

    // ======================================================================= assertions
    localparam logic [3:0] ACQUIRE = 4'd6, TRACK = 4'd7;

    int assertion_failures = 0;
    int crossings          = 0;

    task automatic assertion(input string name, input string detail);
        assertion_failures++;
        if (assertion_failures <= 20)
            $display("ASSERT %s at %0t ps: %s", name, $time, detail);
    endtask

    function automatic int word_coarse();
        return 30 - $countones(pass);
    endfunction

    function automatic int word_fine();
        return 32 * $countones(seg) + fine_code;
    endfunction

    // X of the boundary from band K to K + 1, as the code map takes it
    function automatic int boundary_x(input int coarse);
        if (coarse == logic_core.cal_band)
            return logic_core.x_above;
        else if (coarse + 1 == logic_core.cal_band)
            return logic_core.x_below;
        else
            return logic_core.x_code;
    endfunction

    // Period must not rise across the boundary from band K to K + 1
    // with the X in force there.
    function automatic real boundary_rise(input int coarse);
        return main_dco.period_of(coarse + 1, boundary_x(coarse))
               - main_dco.period_of(coarse, 511);
    endfunction

    // monotonic map at the boundaries that calibration judged
    int calibrated_band = 0;

    always @(posedge logic_core.calibration.start)
        calibrated_band = logic_core.calibration.band;

    always @(posedge logic_core.cross_enable) begin
        #1;
        for (int k = calibrated_band - 1; k <= calibrated_band; k++)
            if (k >= 0 && k < 30 && boundary_rise(k) > 0.0)
                assertion("monotonic", $sformatf("X %0d: period rises %.2f ps from band %0d to %0d",
                                                 boundary_x(k), boundary_rise(k), k, k + 1));
    end

    // monotonic map at every crossing the loop makes, no crossing while
    // crossings are off, and every code in range
    int   coarse_last = 0;
    logic running_last = 0;

    always @(posedge ref_clk) begin
        logic running;
        #2;
        running = (mode == TRACK || mode == ACQUIRE);
        if (($isunknown(pass) || $isunknown(seg) || $isunknown(fine_code)) && !rst)
            assertion("code range", $sformatf("unknown code word out of reset: %b %b %b", pass, seg, fine_code));
        else if (!main_dco.word_valid() && !rst)
            assertion("code range", $sformatf("code word not a thermometer code: %b %b", pass, seg));
        else if (running && running_last && word_coarse() != coarse_last) begin
            if (!logic_core.cross_enable)
                assertion("no crossing", $sformatf("band %0d to %0d with cross_enable low",
                                                   coarse_last, word_coarse()));
            else if (word_coarse() - coarse_last > 1 || coarse_last - word_coarse() > 1)
                assertion("one band a cycle", $sformatf("band %0d to %0d", coarse_last, word_coarse()));
            else begin
                crossings++;
                if (boundary_rise(word_coarse() < coarse_last ? word_coarse() : coarse_last) > 0.0)
                    assertion("monotonic", $sformatf("crossing %0d to %0d with X %0d rises %.2f ps",
                              coarse_last, word_coarse(),
                              boundary_x(word_coarse() < coarse_last ? word_coarse() : coarse_last),
                              boundary_rise(word_coarse() < coarse_last ? word_coarse() : coarse_last)));
            end
        end
        if (!rst && (logic_core.x_code > 9'd511 || $isunknown(logic_core.x_code)))
            assertion("code range", "X unknown");
        coarse_last  = word_coarse();
        running_last = running;
    end

    // fb counts the N in force, and not the ratio sent to the counter,
    // between two fb edges that both came while locked and tracking
    int   main_edges   = 0;
    logic locked_at_fb = 0;
    int   n_at_fb      = 0;
    logic tracking;

    always @(posedge main_clk) main_edges++;

    always @(posedge fb) begin
        tracking = locked && mode == TRACK;
        if (tracking && locked_at_fb && logic_core.current_n == n_at_fb
            && main_edges != logic_core.current_n)
            assertion("fb count", $sformatf("%0d DCO edges between fb edges at N %0d",
                                            main_edges, logic_core.current_n));
        main_edges   = 0;
        locked_at_fb = tracking;
        n_at_fb      = logic_core.current_n;
    end

    always @(main_divider.bad_ratios or replica_divider.bad_ratios)
        if (main_divider.bad_ratios + replica_divider.bad_ratios > 0)
            assertion("code range", "counter ratio outside 4 to 16");

endmodule
