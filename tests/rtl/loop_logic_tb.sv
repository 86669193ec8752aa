// ---------------------------------------------------------------------------
// loop_logic_tb.sv: known answers for the tracking loop logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module loop_logic_tb;

    int cases    = 0;
    int failures = 0;

    task automatic check(input string name, input logic ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end else begin
            $display("pass %s", name);
        end
    endtask

    // ======================================================================= decode
    logic [31:0]       decode_q;
    logic signed [5:0] decode_error;

    tdc_decode decode (.q(decode_q), .error(decode_error));

    task automatic decode_case(input string name, input logic [31:0] q, input int expected);
        decode_q = q;
        #1;
        check(name, decode_error == expected);
    endtask

    // ======================================================================= map
    logic [4:0]         map_coarse;
    logic [8:0]         map_fine;
    logic [7:0]         map_fraction;
    logic signed [19:0] map_correction;
    logic [8:0]         map_x;
    logic [8:0]         map_x_above;
    logic [8:0]         map_x_below;
    logic [4:0]         map_cal_band;
    logic [8:0]         map_hysteresis;
    logic               map_cross;
    logic [4:0]         map_coarse_next;
    logic [8:0]         map_fine_next;
    logic [7:0]         map_fraction_next;

    code_map map (
        .coarse        (map_coarse),
        .fine          (map_fine),
        .fraction      (map_fraction),
        .correction    (map_correction),
        .x_code        (map_x),
        .x_above       (map_x_above),
        .x_below       (map_x_below),
        .cal_band      (map_cal_band),
        .hysteresis    (map_hysteresis),
        .cross_enable  (map_cross),
        .coarse_next   (map_coarse_next),
        .fine_next     (map_fine_next),
        .fraction_next (map_fraction_next)
    );

    task automatic map_case(input string name,
                            input int coarse, input int fine, input int fraction,
                            input int correction, input int x_code, input int hysteresis,
                            input logic crossing, input int coarse_expected, input int fine_expected,
                            input int fraction_expected);
        map_coarse     = coarse;
        map_fine       = fine;
        map_fraction   = fraction;
        map_correction = correction;
        map_x          = x_code;
        map_x_above    = x_code;
        map_x_below    = x_code;
        map_cal_band   = 5'd31;
        map_hysteresis = hysteresis;
        map_cross      = crossing;
        #1;
        check(name, map_coarse_next == coarse_expected && map_fine_next == fine_expected
                    && map_fraction_next == fraction_expected);
        if (map_coarse_next != coarse_expected || map_fine_next != fine_expected
            || map_fraction_next != fraction_expected)
            $display("     got (%0d, %0d, %0d)", map_coarse_next, map_fine_next, map_fraction_next);
    endtask

    // The calibrated band's two boundaries take their own codes, every
    // other boundary X.
    task automatic near_case(input string name, input int cal_band, input int x_above, input int x_below,
                             input int coarse, input int fine, input int correction,
                             input int coarse_expected, input int fine_expected);
        map_coarse     = coarse;
        map_fine       = fine;
        map_fraction   = 0;
        map_correction = correction;
        map_x          = 200;
        map_x_above    = x_above;
        map_x_below    = x_below;
        map_cal_band   = cal_band;
        map_hysteresis = 8;
        map_cross      = 1;
        #1;
        check(name, map_coarse_next == coarse_expected && map_fine_next == fine_expected);
        if (map_coarse_next != coarse_expected || map_fine_next != fine_expected)
            $display("     got (%0d, %0d)", map_coarse_next, map_fine_next);
    endtask

    // ======================================================================= loop
    logic        ref_clk = 0;
    logic        rst     = 1;
    logic [31:0] tdc_q   = '0;
    logic [8:0]  x_code;
    logic [11:0] alpha;
    logic [11:0] beta;
    logic [4:0]  coarse_start;
    logic [8:0]  fine_start;
    logic [8:0]  hysteresis;
    logic        cross_enable = 1;
    logic [11:0] fll_gain     = 0;
    logic [4:0]  cal_band     = 31;
    logic [29:0] pass;
    logic [14:0] seg;
    logic [4:0]  fine_code;
    logic [4:0]  div_n;
    logic [4:0]  coarse;
    logic [8:0]  fine;
    logic [7:0]  fraction;

    loop_logic dut (
        .ref_clk      (ref_clk),
        .rst          (rst),
        .tdc_q        (tdc_q),
        .x_code       (x_code),
        .alpha        (alpha),
        .beta         (beta),
        .fll_gain     (fll_gain),
        .x_above      (x_code),
        .x_below      (x_code),
        .cal_band     (cal_band),
        .ratio        (5'd16),
        .coarse_start (coarse_start),
        .fine_start   (fine_start),
        .hysteresis   (hysteresis),
        .cross_enable (cross_enable),
        .pass         (pass),
        .seg          (seg),
        .fine_code    (fine_code),
        .div_n        (div_n),
        .coarse       (coarse),
        .fine         (fine),
        .fraction     (fraction)
    );

    always #10 ref_clk = ~ref_clk;

    function automatic logic [31:0] thermometer(input int ones);
        logic [31:0] word = '0;
        for (int i = 0; i < 32; i++)
            word[i] = (i < ones);
        return word;
    endfunction

    // Plant: phase error in TDC steps grows by gain * (target - code) a cycle,
    // where code counts fine steps along the DCO's own map, whose overlap is
    // plant_x. A logic X above plant_x leaves a gap at every boundary, as a
    // guard does.
    real phase;
    real gain;
    real target;
    int  error_log [0:511];
    int  coarse_log [0:511];

    function automatic real code_value(input int k, input int f, input int frac, input int x);
        return k * (512 - x) + f + frac / 256.0;
    endfunction

    task automatic run_loop(input int cycles, input int x, input int plant_x, input int k0,
                            input int f0, input real phase0, input real target_code,
                            input int step_at = 0, input real target_before = 0.0);
        int ones;
        x_code       = x;
        coarse_start = k0;
        fine_start   = f0;
        phase        = phase0;
        target       = target_code;
        rst          = 1;
        tdc_q        = thermometer(16);
        repeat (2) @(posedge ref_clk);
        #1 rst = 0;
        for (int n = 0; n < cycles; n++) begin
            target = (n < step_at) ? target_before : target_code;
            ones = 16 - $rtoi(phase >= 0 ? phase + 0.5 : phase - 0.5);
            if (ones < 0) ones = 0;
            if (ones > 32) ones = 32;
            tdc_q = thermometer(ones);
            error_log[n]  = 16 - ones;
            coarse_log[n] = coarse;
            @(posedge ref_clk);
            #1;
            phase = phase + gain * (target - code_value(coarse, fine, fraction, plant_x));
        end
    endtask

    // reset at (12, 300), then two cycles of one TDC word
    task automatic pulse_case(input string name, input int ones, input int pulsed);
        rst   = 1;
        tdc_q = thermometer(ones);
        repeat (2) @(posedge ref_clk);
        #1 rst = 0;
        @(posedge ref_clk); #1;
        check({"pulse on the first cycle, ", name}, coarse == 12 && fine == pulsed && fraction == 8'h00);
        @(posedge ref_clk); #1;
        check({"pulse taken out on the second, ", name}, coarse == 12 && fine == 300 && fraction == 8'h00);
    endtask

    function automatic int changes(input int first, input int last);
        int count = 0;
        for (int n = first + 1; n <= last; n++)
            if (coarse_log[n] != coarse_log[n - 1]) count++;
        return count;
    endfunction

    function automatic int lowest_coarse(input int first, input int last);
        int low = 31;
        for (int n = first; n <= last; n++)
            if (coarse_log[n] < low) low = coarse_log[n];
        return low;
    endfunction

    function automatic int highest_coarse(input int first, input int last);
        int high = 0;
        for (int n = first; n <= last; n++)
            if (coarse_log[n] > high) high = coarse_log[n];
        return high;
    endfunction

    function automatic int largest_error(input int first, input int last);
        int worst = 0;
        for (int n = first; n <= last; n++)
            if ((error_log[n] < 0 ? -error_log[n] : error_log[n]) > worst)
                worst = error_log[n] < 0 ? -error_log[n] : error_log[n];
        return worst;
    endfunction

    function automatic real mean_error(input int first, input int last);
        real total = 0;
        for (int n = first; n <= last; n++)
            total += error_log[n];
        return total / (last - first + 1);
    endfunction

    // DCO word of a fine code: seg[j] set while F[8:5] > j, binary F[4:0]
    function automatic logic dco_word_matches(input int f);
        return seg == 15'((1 << (f >> 5)) - 1) && fine_code == 5'(f & 31);
    endfunction

    // ======================================================================= cases
    initial begin
        int decode_misses;
        int unaided;
        int aided;

        // decode
        decode_case("decode zero error",      thermometer(16), 0);
        decode_case("decode all ones",        thermometer(32), -16);
        decode_case("decode all zeros",       '0, 16);
        decode_case("decode late by 5",       thermometer(11), 5);
        decode_case("decode bubble",          thermometer(20) & ~(32'd1 << 17) | (32'd1 << 21), -4);
        decode_case("decode double bubble",   thermometer(9) & ~(32'd1 << 3) | (32'd1 << 10), 7);

        // map                                   K    F  frac  correction    X  H  cross  K'  F'  frac'
        map_case("carry through X",              5, 510, 8'h80,     512,  200, 0, 1,     6, 200, 8'h80);
        map_case("borrow through X",             6, 200, 8'h40,    -128,  200, 0, 1,     5, 511, 8'hC0);
        map_case("fraction alone",               6, 300, 8'hF0,      32,  200, 0, 1,     6, 301, 8'h10);
        map_case("hold inside hysteresis",       6, 200, 8'h00,    -768,  200, 8, 1,     6, 197, 8'h00);
        map_case("borrow below hysteresis",      6, 197, 8'h00,   -1536,  200, 8, 1,     5, 503, 8'h00);
        map_case("no borrow at H = 0 above",     6, 201, 8'h00,    -256,  200, 0, 1,     6, 200, 8'h00);
        map_case("saturate at top",             30, 511, 8'h00,    1280,  200, 0, 1,    30, 511, 8'hFF);
        map_case("saturate at bottom",           0,   2, 8'h00,   -1280,  200, 0, 1,     0,   0, 8'h00);
        map_case("band 0 runs below X",          0, 100, 8'h00,  -12800,  200, 0, 1,     0,  50, 8'h00);

        // code range ends under the largest correction, (2 x 4095 + 4095) x 16
        map_case("no carry past K = 30",        30, 500, 8'h00,  196560,  200, 8, 1,    30, 511, 8'hFF);
        map_case("no borrow below K = 0",        0,  10, 8'h00, -196560,  200, 8, 1,     0,   0, 8'h00);
        map_case("one band up into K = 30",     29, 500, 8'h00,  196560,  200, 8, 1,    30, 511, 8'hFF);
        map_case("one band down into K = 0",     1, 100, 8'h00, -196560,  200, 8, 1,     0,   0, 8'h00);

        // crossings off
        map_case("frozen carry at X = 511",     12, 511, 8'h80,     256,  511, 8, 0,    12, 511, 8'hFF);
        map_case("frozen borrow at X = 511",    12,   2, 8'h40,   -1280,  511, 8, 0,    12,   0, 8'h00);
        map_case("frozen below X - H",          29, 173, 8'h00,    -256,  511, 8, 0,    29, 172, 8'h00);
        map_case("frozen carry at K = 30",      30, 511, 8'h00,    1280,  511, 8, 0,    30, 511, 8'hFF);
        map_case("frozen borrow at K = 0",       0,   2, 8'h00,   -1280,  511, 8, 0,     0,   0, 8'h00);
        map_case("frozen carry at X = 200",      5, 510, 8'h80,     512,  200, 0, 0,     5, 511, 8'hFF);
        map_case("frozen borrow at X = 200",     6, 200, 8'h40,    -128,  200, 0, 0,     6, 199, 8'hC0);
        map_case("frozen tracking in band",      6, 300, 8'hF0,      32,  511, 8, 0,     6, 301, 8'h10);

        // X = 511 with crossings on: a carry lands a coarse step faster at
        // F - 1, and every F below X - H borrows to F + 1
        map_case("X = 511 carries at F - 1",    12, 511, 8'h80,     256,  511, 8, 1,    13, 511, 8'h80);
        map_case("X = 511 borrows below 503",   29, 173, 8'h00,    -256,  511, 8, 1,    28, 173, 8'h00);
        map_case("X = 511 borrows at the foot", 12,   2, 8'h40,   -1280,  511, 8, 1,    11,   0, 8'h00);

        // own codes of the calibrated band's boundaries
        //                                   band above below   K    F   corr   K'   F'
        near_case("carry lands at X above",     5, 180, 190,   5, 510,   512,   6, 180);
        near_case("carry into the band at X below", 6, 180, 190, 5, 510,  512,   6, 190);
        near_case("borrow through X below",     6, 180, 190,   6, 182,  -256,   5, 503);
        near_case("hold at X below - H",        6, 180, 190,   6, 183,  -256,   6, 182);
        near_case("far carry takes X",          9, 180, 190,   5, 510,   512,   6, 200);
        near_case("far borrow takes X",         9, 180, 190,   6, 192,  -256,   5, 503);

        // filter in incremental form, alpha 0.875, beta 1/32
        alpha = 12'd224;
        beta  = 12'd8;
        x_code = 200; coarse_start = 12; fine_start = 300; hysteresis = 0;
        rst = 1;
        tdc_q = thermometer(16);
        repeat (2) @(posedge ref_clk);
        // Icarus reports a concatenation of known vectors as unknown, so each is checked alone
        check("outputs known after reset", !$isunknown(pass) && !$isunknown(seg) && !$isunknown(fine_code)
                                           && !$isunknown(div_n) && !$isunknown(coarse)
                                           && !$isunknown(fine) && !$isunknown(fraction));
        check("pass word at K = 12", pass == 30'h0003FFFF && seg == 15'h01FF && fine_code == 12
                                     && div_n == 16);
        #1 rst = 0;
        tdc_q = thermometer(12);
        repeat (2) @(posedge ref_clk);
        #1;
        check("no filter step for two cycles after reset", coarse == 12 && fine == 300 && fraction == 8'h00);
        @(posedge ref_clk); #1;
        check("first step, geared, (2 alpha + 4 beta) x 4", coarse == 12 && fine == 307 && fraction == 8'h80
                                                           && seg == 15'h01FF && fine_code == 19);
        @(posedge ref_clk); #1;
        check("second step, geared, 4 beta x 4", coarse == 12 && fine == 308 && fraction == 8'h00);
        repeat (12) @(posedge ref_clk);
        #1;
        check("last geared step, 16 cycles after reset", coarse == 12 && fine == 314 && fraction == 8'h00);
        @(posedge ref_clk); #1;
        check("gear change takes out 2 alpha e and adds alpha e", coarse == 12 && fine == 310
                                                                 && fraction == 8'hA0);
        @(posedge ref_clk); #1;
        check("code is alpha e plus the sum of beta e", coarse == 12 && fine == 310 && fraction == 8'hC0);
        tdc_q = thermometer(20);
        @(posedge ref_clk); #1;
        check("sign of a fast DCO", coarse == 12 && fine < 310 && dco_word_matches(fine));

        // handover pulse of fll_gain codes a TDC step, for one cycle
        fll_gain = 12'd512;
        pulse_case("late 3", 13, 306);
        @(posedge ref_clk); #1;
        check("filter from the third, (2 alpha + 4 beta) x 3", coarse == 12 && fine == 305 && fraction == 8'hA0);
        pulse_case("early 3", 19, 294);
        fll_gain = 0;

        // pass word ends
        coarse_start = 0; fine_start = 0; rst = 1;
        @(posedge ref_clk); #1;
        check("pass word at K = 0", pass == 30'h3FFFFFFF && seg == 15'h0000 && fine_code == 0);
        coarse_start = 30; fine_start = 511;
        @(posedge ref_clk); #1;
        check("pass word at K = 30", pass == 30'h0 && seg == 15'h7FFF && fine_code == 31);

        // fine segments
        fine_start = 101;
        @(posedge ref_clk); #1;
        check("segments at F = 101", seg == 15'h0007 && fine_code == 5);
        decode_misses = 0;
        for (int f = 0; f < 512; f++) begin
            fine_start = f;
            @(posedge ref_clk); #1;
            if (!dco_word_matches(f) || 32 * $countones(seg) + fine_code != f) decode_misses++;
        end
        check("segments at every F", decode_misses == 0);
        decode_misses = 0;
        for (int k = 0; k < 32; k++) begin
            coarse_start = k;
            @(posedge ref_clk); #1;
            if (coarse != (k > 30 ? 30 : k) || $countones(pass) != 30 - coarse
                || pass != 30'((1 << (30 - coarse)) - 1))
                decode_misses++;
        end
        check("pass word at every K", decode_misses == 0);

        // start load with crossings off
        cross_enable = 0;
        coarse_start = 17; fine_start = 222;
        @(posedge ref_clk); #1;
        check("K loads with crossings off", coarse == 17 && fine == 222
                                            && pass == 30'h00001FFF && dco_word_matches(222));
        cross_enable = 1;

        // static one-step error removed by the integral path
        gain = 0.25;
        run_loop(300, 200, 200, 12, 300, 1.0, code_value(12, 300, 0, 200) + 0.6);
        check("static error removed", largest_error(200, 299) <= 1
                                      && mean_error(200, 299) < 0.25 && mean_error(200, 299) > -0.25);

        // lock across a band, from below and from above
        run_loop(300, 200, 200, 5, 500, 3.0, code_value(6, 215, 0, 200));
        check("carry while locking", coarse == 6 && changes(0, 299) >= 1 && largest_error(250, 299) <= 1);
        run_loop(300, 200, 200, 6, 215, -3.0, code_value(5, 490, 0, 200));
        check("borrow while locking", coarse == 5 && changes(0, 299) >= 1 && largest_error(250, 299) <= 1);

        // lock point in the guard gap: chatter without hysteresis, none with it
        hysteresis = 0;
        run_loop(400, 200, 190, 6, 205, 0.0, code_value(6, 195, 0, 190));
        check("gap chatters at H = 0", changes(200, 399) > 2);
        hysteresis = 16;
        run_loop(400, 200, 190, 6, 205, 0.0, code_value(6, 195, 0, 190));
        check("boundary holds at H = 16", changes(200, 399) == 0 && largest_error(300, 399) <= 1);

        // A carry that lands 30 codes fast, as a guard does. The loop tracks
        // (5, 505) until the target steps 9 codes up at cycle 30, after the
        // gear. The aid takes the drift of the first pair after the crossing
        // out as a frequency step of fll_gain codes a step of drift, 1 / gain
        // here.
        hysteresis = 40;
        fll_gain   = 0;
        run_loop(90, 200, 170, 5, 505, 0.0, code_value(5, 511, 0, 170) + 3.0, 30, code_value(5, 505, 0, 170));
        unaided = largest_error(30, 89);
        check($sformatf("tracks before the step (largest %0d)", largest_error(20, 29)), largest_error(20, 29) == 0);
        check("unaided carry runs the TDC to full scale", unaided == 16);
        fll_gain   = 12'd1024;
        run_loop(90, 200, 170, 5, 505, 0.0, code_value(5, 511, 0, 170) + 3.0, 30, code_value(5, 505, 0, 170));
        aided = largest_error(30, 89);
        check("aided carry while tracking", coarse == 6 && changes(0, 89) == 1 && largest_error(70, 89) <= 1);
        check($sformatf("aid cuts the phase step of a carry, %0d steps against %0d", aided, unaided),
              aided < unaided);
        fll_gain   = 0;

        // X = 511 at the lock code (29, 173): with crossings on every cycle
        // borrows, with them off the loop holds its band and its lock. A
        // target just above the band top makes the loop with crossings on
        // cycle over three bands at full-scale error.
        hysteresis = 8;
        run_loop(24, 511, 200, 29, 173, 0.0, code_value(29, 173, 0, 200));
        check("X = 511 runs away one band a cycle", coarse == 5 && changes(0, 23) == 23);
        run_loop(200, 511, 200, 12, 500, 0.0, code_value(12, 511, 0, 200) + 50);
        check("X = 511 cycles over bands at the top edge", changes(100, 199) >= 20
                                                            && largest_error(100, 199) == 16);

        cross_enable = 0;
        run_loop(100, 511, 200, 29, 173, 0.0, code_value(29, 173, 0, 200));
        check("X = 511 held with crossings off", coarse == 29 && changes(0, 99) == 0
                                                 && largest_error(50, 99) <= 1);

        // both band edges with crossings off, target a band beyond each
        run_loop(100, 511, 200, 12, 500, 0.0, code_value(13, 300, 0, 200));
        check("frozen band top clamps F", coarse == 12 && changes(0, 99) == 0 && fine == 511
                                          && dco_word_matches(511));
        run_loop(100, 511, 200, 12, 10, 0.0, code_value(11, 300, 0, 200));
        check("frozen band foot clamps F", coarse == 12 && changes(0, 99) == 0 && fine == 0
                                           && dco_word_matches(0));
        run_loop(100, 200, 200, 30, 500, 0.0, code_value(31, 300, 0, 200));
        check("frozen at K = 30", coarse == 30 && changes(0, 99) == 0 && fine == 511);
        run_loop(100, 200, 200, 0, 10, 0.0, -1000.0);
        check("frozen at K = 0", coarse == 0 && changes(0, 99) == 0 && fine == 0);
        cross_enable = 1;

        // code range ends with crossings on, target past each end; beta 1/2
        // makes the saturated ramp 8 codes a cycle, so a band is crossed in time
        beta = 12'd128;
        run_loop(150, 200, 200, 29, 500, 0.0, code_value(31, 300, 0, 200));
        check("no wrap above K = 30", coarse == 30 && fine == 511 && lowest_coarse(0, 149) == 29
                                      && highest_coarse(0, 149) == 30 && changes(0, 149) == 1);
        run_loop(150, 200, 200, 1, 210, 0.0, -1000.0);
        check("no wrap below K = 0", coarse == 0 && fine == 0 && lowest_coarse(0, 149) == 0
                                     && highest_coarse(0, 149) == 1 && changes(0, 149) == 1);
        beta = 12'd8;

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
