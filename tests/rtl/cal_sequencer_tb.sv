// ---------------------------------------------------------------------------
// cal_sequencer_tb.sv: calibration against behavioural rings and arbiter
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module cal_sequencer_tb;

    int cases    = 0;
    int failures = 0;

    task automatic check(input string name, input logic ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    logic        clk = 0;
    logic        rst = 1;
    logic        start = 0;
    logic [4:0]  band = 18;
    logic [8:0]  x_start = 192;
    logic [5:0]  guard = 4;
    logic [5:0]  near_guard = 2;
    logic [8:0]  x_above;
    logic [8:0]  x_below;
    logic [4:0]  cal_band;
    logic        busy;
    logic        done;
    logic        cal_fail;
    logic [8:0]  x_code;
    logic        cross_enable;
    logic [4:0]  main_coarse;
    logic [8:0]  main_fine;
    logic [4:0]  replica_coarse;
    logic [8:0]  replica_fine;
    logic        main_enable;
    logic        replica_enable;
    logic        counter_reset;
    logic        arbiter_clear;
    logic [4:0]  div_n;
    logic        comp_leads;
    logic        replica_dead = 0;
    logic        restore = 0;

    logic [29:0] main_pass, replica_pass;
    logic [14:0] main_seg, replica_seg;
    logic [4:0]  main_bits, replica_bits;
    logic        main_dco, replica_dco, main_fb, replica_fb;

    always #10000 clk = ~clk;

    cal_sequencer dut (
        .clk             (clk),
        .rst             (rst),
        .start           (start),
        .band            (band),
        .x_start         (x_start),
        .guard           (guard),
        .near_guard      (near_guard),
        .main_fb         (main_fb),
        .replica_fb      (replica_fb),
        .comp_leads      (comp_leads),
        .restore         (restore),
        .restore_x_code  (9'd214),
        .restore_x_above (9'd197),
        .restore_x_below (9'd203),
        .restore_band    (5'd21),
        .busy            (busy),
        .done            (done),
        .cal_fail        (cal_fail),
        .x_code          (x_code),
        .x_above         (x_above),
        .x_below         (x_below),
        .cal_band        (cal_band),
        .cross_enable    (cross_enable),
        .main_coarse     (main_coarse),
        .main_fine       (main_fine),
        .replica_coarse  (replica_coarse),
        .replica_fine    (replica_fine),
        .main_enable     (main_enable),
        .replica_enable  (replica_enable),
        .counter_reset   (counter_reset),
        .arbiter_clear   (arbiter_clear),
        .div_n           (div_n)
    );

    code_register main_word (
        .clk (clk), .rst (1'b1), .coarse_start (main_coarse), .fine_start (main_fine),
        .coarse_next (5'd0), .fine_next (9'd0), .fraction_next (8'd0),
        .coarse (), .fine (), .fraction (),
        .pass (main_pass), .seg (main_seg), .fine_code (main_bits)
    );

    code_register replica_word (
        .clk (clk), .rst (1'b1), .coarse_start (replica_coarse), .fine_start (replica_fine),
        .coarse_next (5'd0), .fine_next (9'd0), .fraction_next (8'd0),
        .coarse (), .fine (), .fraction (),
        .pass (replica_pass), .seg (replica_seg), .fine_code (replica_bits)
    );

    dco_path_standin main_ring (
        .enable (main_enable), .pass (main_pass), .seg (main_seg), .fine_code (main_bits),
        .n (div_n), .div_rst (counter_reset), .dco (main_dco), .fb (main_fb)
    );

    dco_path_standin replica_ring (
        .enable (replica_enable && !replica_dead), .pass (replica_pass), .seg (replica_seg),
        .fine_code (replica_bits), .n (div_n), .div_rst (counter_reset), .dco (replica_dco),
        .fb (replica_fb)
    );

    arbiter_standin arbiter (
        .base_clk   (main_fb),
        .comp_clk   (replica_fb),
        .clear      (arbiter_clear),
        .comp_leads (comp_leads)
    );

    // ======================================================================= monitors
    // Every comparison must see exactly one fb edge of each path, and the
    // decision must be taken after both.
    int comparisons  = 0;
    int edge_errors  = 0;
    int early_reads  = 0;
    int main_edges   = 0;
    int replica_edges = 0;

    always @(posedge main_enable) comparisons++;
    always @(posedge main_fb)     main_edges++;
    always @(posedge replica_fb)  replica_edges++;

    always @(posedge counter_reset) begin
        if (!rst && !replica_dead && (main_edges != 1 || replica_edges != 1))
            edge_errors++;
        main_edges    = 0;
        replica_edges = 0;
    end

    always @(posedge clk)
        if (dut.state == dut.RUNNING && dut.running && dut.main_sync[1] && dut.replica_sync[1]
            && (main_edges != 1 || replica_edges != 1
                || main_ring.fb_rise_time > $realtime || replica_ring.fb_rise_time > $realtime))
            early_reads++;

    // ======================================================================= stand-in bands
    // Fine step 0.45 ps in every band, coarse steps of 150 ps except where a
    // case sets the boundary above or below band 18. With a lead d of the
    // replica's start, pass 1 finds the first x with
    // 4 (0.45 (511 - x) - step) < d and pass 2 the same with -d.
    task automatic set_bands(input real below_step, input real above_step);
        main_ring.linear(5300.0, 150.0);
        main_ring.slow[18] = main_ring.slow[17] - below_step;
        for (int k = 19; k <= 30; k++)
            main_ring.slow[k] = main_ring.slow[18] - above_step - 150.0 * (k - 19);
        for (int k = 0; k <= 30; k++)
            replica_ring.slow[k] = main_ring.slow[k];
    endtask

    task automatic set_delays(input real main_delay, input real replica_delay);
        main_ring.start_delay    = main_delay;
        replica_ring.start_delay = replica_delay;
    endtask

    task automatic calibrate(input string name, input int k, input logic fail_expected,
                             input int x_expected, input int comparisons_expected,
                             input int cycles_expected);
        int cycles;
        band        = k;
        comparisons = 0;
        edge_errors = 0;
        early_reads = 0;
        @(negedge clk) start = 1;
        @(posedge clk);
        #1 start = 0;
        cycles = 0;
        while (!done && cycles < 20000) begin
            @(posedge clk);
            #1 cycles++;
        end
        check(name, done && cal_fail == fail_expected && x_code == x_expected
                    && cross_enable == !fail_expected && comparisons == comparisons_expected
                    && edge_errors == 0 && early_reads == 0 && !busy
                    && (cycles_expected == 0 || cycles == cycles_expected)
                    && counter_reset && arbiter_clear && !main_enable);
        if (!(x_code == x_expected && comparisons == comparisons_expected
              && (cycles_expected == 0 || cycles == cycles_expected)))
            $display("     got X = %0d, fail %0d, %0d comparisons, %0d cycles, %0d edge errors, %0d early reads",
                     x_code, cal_fail, comparisons, cycles, edge_errors, early_reads);
    endtask

    // ======================================================================= cases
    initial begin
        set_bands(150.0, 150.0);
        set_delays(220.0, 200.0);
        repeat (3) @(posedge clk);
        #1 rst = 0;
        @(posedge clk);
        #1 check("outputs after reset", !busy && !done && !cal_fail && x_code == 511 && !cross_enable
                                        && counter_reset && arbiter_clear && !main_enable
                                        && !replica_enable && div_n == 4);

        // band 18 holds 400 MHz, where a comparison takes longest. Above:
        // step 141 gives passes 187 and 209, mean 198. Below: step 150 gives
        // 167 and 189, mean 178. X = 198 + G.
        //         name                                   K  fail    X  comps  cycles
        set_bands(150.0, 141.0);
        calibrate("N = 8 band, boundary above larger",   18, 0,    202,    32, 0);
        check("own codes 209 + 2 above and 189 + 2 below, the later passes, band 18",
              x_above == 211 && x_below == 191 && cal_band == 18);

        // the replica starting 20 ps late swaps the two passes; the mean holds
        set_delays(200.0, 220.0);
        calibrate("offset of the other sign",            18, 0,    202,    32, 0);

        // below: step 132 gives 207 and 229, mean 218
        set_delays(220.0, 200.0);
        set_bands(132.0, 150.0);
        calibrate("boundary below larger",               18, 0,    222,    36, 0);
        check("own codes 189 + 2 above and 229 + 2 below", x_above == 191 && x_below == 231);

        // a single boundary at either end of the coarse range
        set_bands(150.0, 150.0);
        calibrate("K = 30 has only the boundary below", 30, 0,    182,    16, 0);
        check("K = 30: no X above", x_above == 511 && x_below == 191 && cal_band == 30);
        calibrate("K = 0 has only the boundary above",   0, 0,    182,    16, 0);
        check("K = 0: no X below", x_above == 191 && x_below == 511 && cal_band == 0);

        // band 29: step 132 into band 30 gives passes 207 and 229, which
        // keep their own code and stay out of X = 178 + G from below
        set_bands(150.0, 150.0);
        main_ring.slow[30]    = main_ring.slow[29] - 132.0;
        replica_ring.slow[30] = main_ring.slow[30];
        calibrate("K = 29: boundary into band 30 left out of X", 29, 0, 182, 36, 0);
        check("K = 29: own codes 229 + 2 above and 189 + 2 below",
              x_above == 231 && x_below == 191 && cal_band == 29);

        // band 28 takes the larger boundary, as every band below 29
        main_ring.slow[29]    = main_ring.slow[28] - 132.0;
        replica_ring.slow[29] = main_ring.slow[29];
        for (int k = 30; k <= 30; k++) begin
            main_ring.slow[k]    = main_ring.slow[29] - 150.0;
            replica_ring.slow[k] = main_ring.slow[k];
        end
        calibrate("K = 28: boundary above larger, in X", 28, 0, 222, 36, 0);
        set_bands(150.0, 150.0);

        // judged edges 15 ns after the start, later than one REF period
        set_delays(15020.0, 15000.0);
        set_bands(150.0, 141.0);
        calibrate("edges after one REF period",          18, 0,    202,    32, 0);

        // guard at its top
        set_delays(220.0, 200.0);
        guard = 63;
        calibrate("guard 63",                            18, 0,    261,    32, 0);
        guard = 4;

        // band 19 is 20 ps slower than band 18 at every F, so the replica
        // never leads in pass 1, which climbs 192, 193, 195, ... 447, 511
        set_bands(150.0, -20.0);
        calibrate("no X: cal_fail, X = 511, no crossing",18, 1,    511,    10, 0);
        check("no X: own codes 511", x_above == 511 && x_below == 511);

        // a replica that never starts runs into the timeout of the first
        // comparison: start, load, arm, run, then 8 cycles
        set_bands(150.0, 150.0);
        replica_dead = 1;
        calibrate("timeout on a dead replica",           18, 1,    511,     1, 11);
        replica_dead = 0;

        // a later calibration clears cal_fail
        calibrate("recovery after a failure",            18, 0,    182,    32, 0);

        // restored results: taken from a failed calibration in one edge,
        // held through the next reset, replaced by the next calibration
        set_bands(150.0, -20.0);
        calibrate("no X before a restore",               18, 1,    511,    10, 0);
        @(negedge clk) restore = 1;
        @(posedge clk);
        #1 restore = 0;
        check("restore: results, cal_fail cleared, crossings on",
              x_code == 214 && x_above == 197 && x_below == 203 && cal_band == 21
              && !cal_fail && cross_enable && !busy && !done && counter_reset && !main_enable);
        @(negedge clk) begin rst = 1; restore = 1; end
        @(posedge clk);
        #1 begin rst = 0; restore = 0; end
        check("reset wins over a restore", x_code == 511 && x_above == 511 && x_below == 511
                                           && cal_band == 0 && !cross_enable);
        set_bands(150.0, 150.0);
        calibrate("calibration after a restore",         18, 0,    182,    32, 0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
