// ---------------------------------------------------------------------------
// logic_bench_tb.sv: self-checking cases of the logic around the model
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module logic_bench_tb;

    // ======================================================================= bench
    logic        clk = 0;
    logic        rst = 1;
    logic        reg_write = 0;
    logic [5:0]  reg_address = 0;
    logic [15:0] reg_write_data = 0;
    logic [15:0] reg_read_data;
    logic        locked;
    logic        cal_fail;
    logic [3:0]  mode;

    always #10000 clk = ~clk;

    vertile_model model (
        .ref_clk        (clk),
        .rst            (rst),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .locked         (locked),
        .cal_fail       (cal_fail),
        .mode           (mode)
    );

    localparam int SEARCH = 2, ACQUIRE = 6, TRACK = 7, STANDBY = 8;
    localparam int GUARD      = 40;
    localparam int NEAR_GUARD = 20;

    // every wait below is bounded in cycles, and this bounds the whole run
    initial begin
        #4ms;
        $display("ERROR watchdog: the bench ran past 4 ms");
        $finish;
    end

    // ======================================================================= case bookkeeping
    string case_name;
    int    case_misses;
    int    case_assertions;
    int    attributed = 0;

    task automatic begin_case(input string name);
        case_name       = name;
        case_misses     = 0;
        case_assertions = model.assertion_failures;
    endtask

    task automatic check(input string what, input logic ok);
        if (ok !== 1'b1) begin
            case_misses++;
            $display("MISS %s: %s", case_name, what);
        end
    endtask

    task automatic end_case();
        attributed += model.assertion_failures - case_assertions;
        if (model.assertion_failures != case_assertions)
            check($sformatf("%0d assertions fired", model.assertion_failures - case_assertions), 0);
        if (case_misses == 0) $display("CASE %s PASS", case_name);
        else                  $display("CASE %s FAIL", case_name);
    endtask

    // ======================================================================= logs
    int cycle = 0;
    int error_log  [0:199999];
    int coarse_log [0:199999];
    int fine_log   [0:199999];
    int mode_log   [0:199999];
    int lock_log   [0:199999];

    always @(posedge clk) begin
        #3;
        error_log[cycle]  = model.logic_core.error;
        coarse_log[cycle] = model.word_coarse();
        fine_log[cycle]   = model.word_fine();
        mode_log[cycle]   = mode;
        lock_log[cycle]   = locked;
        cycle++;
    end

    function automatic int magnitude(input int value);
        return value < 0 ? -value : value;
    endfunction

    function automatic int largest_error(input int first, input int last);
        int worst = 0;
        for (int n = first; n <= last; n++)
            if (magnitude(error_log[n]) > worst) worst = magnitude(error_log[n]);
        return worst;
    endfunction

    function automatic int lock_held(input int first, input int last);
        for (int n = first; n <= last; n++)
            if (!lock_log[n]) return 0;
        return 1;
    endfunction

    // cycles from first to the next rise of the lock flag
    function automatic int lock_rise(input int first);
        for (int n = first + 1; n < cycle; n++)
            if (lock_log[n] && !lock_log[n - 1]) return n - first;
        return -1;
    endfunction

    function automatic int visits(input int which, input int first, input int last);
        int count = 0;
        for (int n = first; n <= last; n++)
            if (mode_log[n] == which && (n == first || mode_log[n - 1] != which)) count++;
        return count;
    endfunction

    function automatic int coarse_changes(input int first, input int last);
        int count = 0;
        for (int n = first + 1; n <= last; n++)
            if (coarse_log[n] != coarse_log[n - 1]) count++;
        return count;
    endfunction

    function automatic int band_changes(input int first, input int last, input int step);
        int count = 0;
        for (int n = first + 1; n <= last; n++)
            if (coarse_log[n] - coarse_log[n - 1] == step && mode_log[n] == TRACK
                && mode_log[n - 1] == TRACK) count++;
        return count;
    endfunction

    // band steps while acquiring or tracking, as the model counts crossings
    function automatic int crossings(input int first, input int last, input int step);
        int count = 0;
        for (int n = first + 1; n <= last; n++)
            if (coarse_log[n] - coarse_log[n - 1] == step
                && (mode_log[n] == TRACK || mode_log[n] == ACQUIRE)
                && (mode_log[n - 1] == TRACK || mode_log[n - 1] == ACQUIRE)) count++;
        return count;
    endfunction

    // ======================================================================= settings
    int          cold_ratios [0:2] = '{8, 12, 16};
    int          ratio_from  [0:3] = '{8, 9, 16, 15};
    int          ratio_to    [0:3] = '{9, 8, 15, 16};
    string       parameter_file;
    string       settings_file;
    string       relock_file;
    string       ss_hot_parameter_file;
    string       ss_hot_settings_file;
    string       ss_hot_relock_file;
    logic [21:0] settings [0:26];
    logic [15:0] relock_words [8:16];
    int          relock_ratio = 16;
    real         lsb;
    int          window_200ps;

    // register writes applied after every reset, address in bits 21:16
    initial begin
        if (!$value$plusargs("params=%s", parameter_file)
            || !$value$plusargs("settings=%s", settings_file)
            || !$value$plusargs("relock=%s", relock_file)
            || !$value$plusargs("relock_ratio=%d", relock_ratio)
            || !$value$plusargs("params_ss_hot=%s", ss_hot_parameter_file)
            || !$value$plusargs("settings_ss_hot=%s", ss_hot_settings_file)
            || !$value$plusargs("relock_ss_hot=%s", ss_hot_relock_file))
            $fatal(1, "needs +params=FILE, +settings=FILE, +relock=FILE, +relock_ratio=N and the same files at ss_hot");
        $readmemh(settings_file, settings);
        $readmemh(relock_file, relock_words);
        foreach (settings[i])
            if ($isunknown(settings[i])) $fatal(1, "register settings missing in %s", settings_file);
        foreach (relock_words[i])
            if ($isunknown(relock_words[i])) $fatal(1, "relock words missing in %s", relock_file);
    end

    // ======================================================================= helpers
    task automatic write_register(input logic [5:0] where, input logic [15:0] value);
        @(negedge clk) begin reg_write = 1; reg_address = where; reg_write_data = value; end
        @(negedge clk) reg_write = 0;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #4;
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!locked && cycles < limit) begin
            @(posedge clk);
            #4 cycles++;
        end
    endtask

    task automatic wait_loss(input int limit, output int cycles);
        cycles = 0;
        while (locked && cycles < limit) begin
            @(posedge clk);
            #4 cycles++;
        end
    endtask

    // model, gain words and relock words of one corner
    task automatic use_corner(input string parameters, input string gains, input string relock);
        model.load(parameters);
        $readmemh(gains, settings);
        $readmemh(relock, relock_words);
        foreach (settings[i])
            if ($isunknown(settings[i])) $fatal(1, "register settings missing in %s", gains);
        foreach (relock_words[i])
            if ($isunknown(relock_words[i])) $fatal(1, "relock words missing in %s", relock);
    endtask

    task automatic set_speed(input real speed);
        model.main_dco.speed    = speed;
        model.replica_dco.speed = speed;
    endtask

    // ring drift at a fixed number of cycles, as a slow change of temperature
    task automatic ramp_speed(input real target, input int cycles);
        real start;
        start = model.main_dco.speed;
        for (int n = 1; n <= cycles; n++) begin
            @(posedge clk);
            model.main_dco.speed = start + (target - start) * n / cycles;
        end
        #4;
    endtask

    function automatic real period_now();
        return model.main_dco.period_of(model.word_coarse(), model.word_fine());
    endfunction

    function automatic real frequency_error(input int ratio);
        return (period_now() * ratio - 20000.0) / 20000.0;
    endfunction

    // mean fine step of the band that holds a period, at a ring speed
    function automatic real fine_gain(input real period, input real speed);
        for (int k = 30; k >= 0; k--)
            if (model.main_dco.period_f0[k] / speed >= period)
                return (model.main_dco.period_f0[k] - model.main_dco.period_f511[k]) / 511.0 / speed;
        return (model.main_dco.period_f0[0] - model.main_dco.period_f511[0]) / 511.0 / speed;
    endfunction

    // compensation code of the model at the boundary from K to K + 1
    function automatic int model_x(input int coarse);
        real limit;
        limit = model.main_dco.period_of(coarse, 511);
        for (int code = 0; code <= 511; code++)
            if (model.main_dco.period_of(coarse + 1, code) <= limit) return code;
        return 512;
    endfunction

    function automatic int expected_x(input int band);
        int x = 0;
        if (band > 0  && model_x(band - 1) > x) x = model_x(band - 1);
        if (band < 30 && model_x(band) > x)     x = model_x(band);
        return x + GUARD > 511 ? 511 : x + GUARD;
    endfunction

    // own code of the boundary from K to K + 1, next to the calibrated band
    function automatic int expected_near_x(input int coarse);
        return model_x(coarse) + NEAR_GUARD > 511 ? 511 : model_x(coarse) + NEAR_GUARD;
    endfunction

    // gain_scale corrects the gain words for a ring whose speed was scaled
    task automatic cold_start(input int ratio, input int limit, output int cycles,
                              input real gain_scale = 1.0);
        @(negedge clk) rst = 1;
        repeat (3) @(posedge clk);
        @(negedge clk) rst = 0;
        for (int i = 0; i < 27; i++)
            write_register(settings[i][21:16], 16'($rtoi(settings[i][15:0] * gain_scale + 0.5)));
        write_register(6'h05, relock_words[ratio]);
        write_register(6'h01, 16'(ratio));
        write_register(6'h00, 16'h0001);
        wait_lock(limit, cycles);
    endtask

    // first error after the restart edge, as the logic decodes it
    function automatic int first_sample_after(input int from);
        for (int n = from; n < cycle; n++)
            if (mode_log[n] == ACQUIRE) return error_log[n + 2];
        return 99;
    endfunction

    // ======================================================================= cases
    initial begin
        int cycles;
        int mark;
        int band;

        #1;
        model.load(parameter_file);
        lsb          = model.tdc.lsb;
        window_200ps = $rtoi(200.0 / lsb);
        repeat (2) @(posedge clk);

        // ------------------------------------------------------------- cold starts
        foreach (cold_ratios[i]) begin
            begin_case($sformatf("cold_start_n%0d", cold_ratios[i]));
            set_speed(1.0);
            mark = cycle;
            cold_start(cold_ratios[i], 3000, cycles);
            band = model.calibrated_band;
            check("locked within 60 us", locked && mode == TRACK);
            check($sformatf("X %0d against %0d of the model at band %0d", model.logic_core.x_code,
                            expected_x(band), band),
                  magnitude(model.logic_core.x_code - expected_x(band)) <= 1
                  && model.logic_core.cross_enable && !cal_fail);
            check($sformatf("X above %0d and below %0d against %0d and %0d of the model",
                            model.logic_core.x_above, model.logic_core.x_below,
                            band < 30 ? expected_near_x(band) : 511, band > 0 ? expected_near_x(band - 1) : 511),
                  (band == 30 ? model.logic_core.x_above == 511
                              : magnitude(model.logic_core.x_above - expected_near_x(band)) <= 1)
                  && (band == 0 ? model.logic_core.x_below == 511
                                : magnitude(model.logic_core.x_below - expected_near_x(band - 1)) <= 1)
                  && model.logic_core.cal_band == band);
            wait_cycles(40);
            check($sformatf("frequency off by %.3f %%", 100.0 * frequency_error(cold_ratios[i])),
                  magnitude($rtoi(1.0e5 * frequency_error(cold_ratios[i]))) < 200);
            check("in lock within 2 TDC steps", largest_error(cycle - 30, cycle - 1) <= 2);
            $display("     %s: lock after %0d cycles at (%0d, %0d), X %0d", case_name, cycles,
                     model.word_coarse(), model.word_fine(), model.logic_core.x_code);
            end_case();

        end

        // ------------------------------------------------------------- ratio changes
        // by one at both ends of the range, each from its own cold start
        foreach (ratio_from[i])
            ratio_case(ratio_from[i], ratio_to[i]);

        // ------------------------------------------------------------- relock
        relock_case();

        // ------------------------------------------------------------- warm start
        warm_start_case();

        // ------------------------------------------------------------- loss of lock
        // at N = 16: the ring turns 5 % fast at once
        begin_case("loss_and_recovery");
        set_speed(1.0);
        cold_start(16, 3000, cycles);
        wait_cycles(40);
        mark = cycle;
        model.main_dco.speed = model.main_dco.speed * 1.05;
        wait_loss(100, cycles);
        check("loss reported", !locked && cycles < 100);
        wait_lock(3000, cycles);
        check("lock again", locked && mode == TRACK);
        wait_cycles(40);
        check($sformatf("frequency off by %.3f %%", 100.0 * frequency_error(16)),
              magnitude($rtoi(1.0e5 * frequency_error(16))) < 200);
        $display("     %s: lock again after %0d cycles, %0d band searches", case_name, cycle - mark,
                 visits(SEARCH, mark, cycle - 1));
        end_case();

        // ------------------------------------------------------------- no X
        no_x_case();

        // ------------------------------------------------------------- band ends
        band_end_case(30, 16);
        band_end_case(0, 8);

        // ------------------------------------------------------------- former hole at ss_hot
        ss_hot_hole_case();

        // an assertion between cases would belong to no case
        if (model.assertion_failures != attributed)
            $display("ERROR %0d assertions fired outside the cases", model.assertion_failures - attributed);
        $display("done");
        $finish;
    end

    // ----------------------------------------------------------------- ratio change
    task automatic ratio_case(input int from, input int to);
        int  cycles;
        int  mark;
        real settle_error;
        begin_case($sformatf("ratio_%0d_to_%0d", from, to));
        set_speed(1.0);
        cold_start(from, 3000, cycles);
        wait_cycles(40);
        check($sformatf("locked at N %0d first", from), locked && mode == TRACK);
        mark = cycle;
        write_register(6'h01, 16'(to));
        wait_cycles(75);
        settle_error = 100.0 * frequency_error(to);
        check($sformatf("within 0.5 %% after 1.5 us (%.3f %%)", settle_error),
              magnitude($rtoi(1.0e5 * frequency_error(to))) < 500);
        wait_lock(200, cycles);
        check("lock again at the new ratio", locked && mode == TRACK && model.div_n == to);
        check("no band search", visits(SEARCH, mark, cycle - 1) == 0);
        $display("     %s: %.3f %% off at 1.5 us, lock flag after %0d cycles", case_name, settle_error,
                 lock_rise(mark));
        end_case();
    endtask

    // ----------------------------------------------------------------- relock
    // At the ratio of the worst residue of the delay select, the held code
    // is made 1 % slow and then 1 % fast by the ring's speed.
    task automatic relock_case();
        int   cycles;
        int   mark;
        int   first;
        real  factor [0:1];
        string which [0:1];
        factor[0] = 1.0 / 1.01;
        factor[1] = 1.01;
        which[0]  = "slow";
        which[1]  = "fast";

        // the first case holds the cold start that both relocks come from
        begin_case($sformatf("relock_n%0d_%s", relock_ratio, which[0]));
        set_speed(1.0);
        cold_start(relock_ratio, 3000, cycles);
        wait_cycles(40);
        check($sformatf("locked at N %0d first", relock_ratio), locked && mode == TRACK);

        for (int i = 0; i < 2; i++) begin
            if (i > 0) begin_case($sformatf("relock_n%0d_%s", relock_ratio, which[i]));
            write_register(6'h00, 16'h0003);
            wait_cycles(20);
            check("standby: ring stopped", mode == STANDBY && !model.dco_enable && !model.main_clk);
            model.main_dco.speed = model.main_dco.speed * factor[i];
            mark = cycle;
            write_register(6'h00, 16'h0001);
            wait_cycles(101);
            first = first_sample_after(mark);
            check($sformatf("first sample %0d inside the TDC range", first), first > -16 && first < 16);
            check($sformatf("within 200 ps at 2 us (largest %0d steps)", largest_error(cycle - 10, cycle - 1)),
                  largest_error(cycle - 10, cycle - 1) <= window_200ps);
            check("no band search", visits(SEARCH, mark, cycle - 1) == 0);
            check("lock flag within 2 us", lock_rise(mark) >= 0 && lock_rise(mark) <= 100);
            $display("     %s: first sample %0d, %.0f ps at 2 us, lock flag after %0d cycles", case_name,
                     first, lsb * largest_error(cycle - 10, cycle - 1), lock_rise(mark));
            end_case();
        end
    endtask

    // ----------------------------------------------------------------- warm start
    // The calibration of a cold start at N = 16 is restored by the register
    // port, with the code a few codes above the borrow threshold of the
    // band over the lock band, as the transistor loop bench starts. That
    // code runs fast, so the enable delay is lengthened to put the first fb
    // about 200 ps late, against the drift, as the bench plans it. The
    // frequency-locked step must cross the boundary once and hand over to
    // tracking, and the phase must be within 3 TDC steps (under 100 ps)
    // over cycles 20 to 24 after the run write.
    localparam int HYSTERESIS = 36;

    task automatic warm_start_case();
        int cycles;
        int mark;
        int band;
        int lock_band;
        int start_fine;
        int trim;
        int select;
        real early;
        logic [8:0] x_code;
        logic [8:0] x_above;
        logic [8:0] x_below;
        begin_case("warm_start_crossing");
        set_speed(1.0);
        cold_start(16, 3000, cycles);
        wait_cycles(40);
        band      = model.calibrated_band;
        lock_band = model.word_coarse();
        x_code    = model.logic_core.x_code;
        x_above   = model.logic_core.x_above;
        x_below   = model.logic_core.x_below;
        start_fine = (lock_band == band ? x_above : x_code) - HYSTERESIS + 3;
        check($sformatf("cold start locked in band %0d", lock_band), locked && mode == TRACK && lock_band < 30);

        @(negedge clk) rst = 1;
        repeat (3) @(posedge clk);
        @(negedge clk) rst = 0;
        for (int i = 0; i < 27; i++)
            write_register(settings[i][21:16], settings[i][15:0]);
        trim   = relock_words[16][9:8];
        early  = (16 - trim + 0.5) * (1250.0 - model.main_dco.period_of(lock_band + 1, start_fine));
        select = relock_words[16][4:0] + $rtoi((early + 200.0) / model.delay_step + 0.5);
        check($sformatf("delay select %0d in range", select), select < 31);
        write_register(6'h05, 16'(trim << 8 | select));
        write_register(6'h01, 16'd16);
        write_register(6'h07, 16'(x_code));
        write_register(6'h09, 16'(x_above));
        write_register(6'h0A, 16'(x_below));
        write_register(6'h0B, 16'(band));
        write_register(6'h08, 16'((lock_band + 1) << 9 | start_fine));
        write_register(6'h00, 16'h0005);
        mark = cycle;
        wait_cycles(24);
        check("tracking", mode == TRACK);
        check("crossed into the lock band", model.word_coarse() == lock_band
                                            && band_changes(mark, cycle - 1, -1) == 0);
        check($sformatf("within 3 TDC steps over cycles 20 to 24 (largest %0d)", largest_error(cycle - 5, cycle - 1)),
              largest_error(cycle - 5, cycle - 1) <= 3);
        check("no band search", visits(SEARCH, mark, cycle - 1) == 0);
        $display("     %s: start (%0d, %0d), errors %s", case_name, lock_band + 1, start_fine,
                 error_list(mark, cycle - 1));
        $display("     %s: codes %s", case_name, code_list(mark, cycle - 1));
        end_case();
    endtask

    function automatic string code_list(input int first, input int last);
        string text = "";
        for (int n = first; n <= last; n++)
            text = {text, $sformatf("%0d/%0d%s", coarse_log[n], fine_log[n], n < last ? " " : "")};
        return text;
    endfunction

    function automatic string error_list(input int first, input int last);
        string text = "";
        for (int n = first; n <= last; n++)
            text = {text, $sformatf("%0d%s", error_log[n], n < last ? " " : "")};
        return text;
    endfunction

    // ----------------------------------------------------------------- no X
    // Bands above the operating band of N = 16 are slower than it at F =
    // 511, so calibration finds no X.
    task automatic no_x_case();
        int cycles;
        int mark;
        int band;
        begin_case("no_x");
        model.load(parameter_file);
        set_speed(1.0);
        band = 27;
        for (int k = band + 1; k <= 30; k++) begin
            model.main_dco.period_f0[k]      = model.main_dco.period_f0[band] + 40.0;
            model.main_dco.period_f511[k]    = model.main_dco.period_f511[band] + 40.0;
            model.replica_dco.period_f0[k]   = model.main_dco.period_f0[k];
            model.replica_dco.period_f511[k] = model.main_dco.period_f511[k];
        end
        cold_start(16, 8000, cycles);
        mark = cycle;
        check("cal_fail, X = 511, crossings off", cal_fail && model.logic_core.x_code == 511
                                                 && !model.logic_core.cross_enable);
        check("lock inside band 27", locked && mode == TRACK && model.word_coarse() == band);
        wait_cycles(100);
        check("no crossing while tracking", band_changes(mark, cycle - 1, 1) == 0
                                           && band_changes(mark, cycle - 1, -1) == 0);
        check("in lock within 2 TDC steps", largest_error(cycle - 30, cycle - 1) <= 2);
        $display("     %s: lock after %0d cycles at (%0d, %0d)", case_name, cycles, model.word_coarse(),
                 model.word_fine());
        end_case();
        model.load(parameter_file);
    endtask

    // ----------------------------------------------------------------- band ends
    // The ring is scaled so that the ratio's target lies 40 codes above the
    // X of the boundary below band 30 (or 100 above that below band 1), then
    // drifts by 8 % (or 5 %), which takes the code below X - H, so that the loop
    // borrows and carries across the boundary, and at last past the end of
    // the range, where the code must saturate and never wrap.
    task automatic band_end_case(input int end_band, input int ratio);
        int  cycles;
        int  mark;
        int  inner;
        int  depth;
        real drift;
        int  first;
        int  wrapped;
        real target;
        real speed;
        inner  = (end_band == 30) ? 30 : 1;
        depth = (end_band == 30) ? 40 : 100;
        drift  = (end_band == 30) ? 1.08 : 1.05;
        begin_case($sformatf("crossings_k%0d", end_band));
        model.load(parameter_file);
        set_speed(1.0);
        target = 20000.0 / ratio;
        speed  = model.main_dco.period_of(inner, expected_near_x(inner - 1) + depth) / target;
        set_speed(speed);
        cold_start(ratio, 8000, cycles, fine_gain(target, 1.0) / fine_gain(target, speed));
        check($sformatf("locked in band %0d", inner), locked && model.word_coarse() == inner);
        $display("     %s: lock after %0d cycles at (%0d, %0d)", case_name, cycles, model.word_coarse(),
                 model.word_fine());

        // a faster ring crosses the boundary below band 30 (or above band
        // 0), and the way back crosses it again
        mark = cycle;
        ramp_speed(speed * drift, 1200);
        wait_cycles(40);
        ramp_speed(speed, 1200);
        wait_cycles(40);
        check("borrowed and carried while tracking", band_changes(mark, cycle - 1, -1) > 0
                                                      && band_changes(mark, cycle - 1, 1) > 0);
        check("locked through the drift", lock_held(mark, cycle - 1)
                                          && largest_error(mark, cycle - 1) < 16);
        $display("     %s: %0d borrows and %0d carries, largest error %0d steps", case_name,
                 band_changes(mark, cycle - 1, -1), band_changes(mark, cycle - 1, 1),
                 largest_error(mark, cycle - 1));

        // past the end of the range, up to the loss of lock and the
        // frequency-locked step that follows it
        mark = cycle;
        ramp_speed((end_band == 30) ? speed * 0.84 : speed * 1.08, 3000);
        wait_cycles(20);
        first = 0;
        wrapped = 0;
        for (int n = mark; n < cycle; n++)
            if (mode_log[n] == TRACK || mode_log[n] == ACQUIRE) begin
                if (coarse_log[n] == end_band && fine_log[n] == (end_band == 30 ? 511 : 0)) first++;
                if (magnitude(coarse_log[n] - end_band) > 1) wrapped++;
            end
        check($sformatf("code held at the end of the range for %0d cycles", first), first > 0);
        check($sformatf("%0d cycles away from the end band", wrapped), wrapped == 0);
        end_case();
        model.load(parameter_file);
        set_speed(1.0);
    endtask

    // ----------------------------------------------------------------- former hole at ss_hot
    // With X = 294 on every boundary and H = 36, the ss_hot staircase left
    // no code between P(27, 258) and P(26, 511). The ring is scaled so that
    // the target of N = 11 lies mid-way in that gap. The cold start runs at
    // N = 16, whose target then lies in band 29, so that boundary 26 is not
    // calibrated and takes x_code. The ratio is then changed to N = 11, and
    // the loop must lock there and hold its band over the last cycles.
    localparam int FORMER_X          = 294;
    localparam int FORMER_HYSTERESIS = 36;
    localparam int HOLE_RATIO        = 11;
    localparam int START_RATIO       = 16;
    localparam int START_BAND        = 29;
    localparam int HOLD_CYCLES       = 400;
    localparam int LAST_CYCLES       = 64;

    // slowest band that reaches a period at F = 511, as band search takes it
    function automatic int band_of(input real period);
        for (int k = 0; k <= 30; k++)
            if (model.main_dco.period_of(k, 511) <= period) return k;
        return 30;
    endfunction

    task automatic ss_hot_hole_case();
        int  cycles;
        int  mark;
        int  start_band;
        int  lock_coarse;
        int  lock_fine;
        int  table_coarse;
        int  table_fine;
        int  x_26;
        int  hysteresis;
        int  held_code;
        real slow_end;
        real fast_end;
        real middle;
        real target;
        real start_target;
        real speed;
        real gap;
        real former_gap;
        begin_case("ss_hot_hole_k26");
        use_corner(ss_hot_parameter_file, ss_hot_settings_file, ss_hot_relock_file);
        set_speed(1.0);

        // ring speed for the target of N = 11 in the former gap
        slow_end     = model.main_dco.period_of(26, 511);
        fast_end     = model.main_dco.period_of(27, FORMER_X - FORMER_HYSTERESIS);
        former_gap   = slow_end - fast_end;
        middle       = (slow_end + fast_end) / 2.0;
        target       = 20000.0 / HOLE_RATIO;
        start_target = 20000.0 / START_RATIO;
        speed        = middle / target;
        $display("     %s: N %0d, ring speed %.4f, target at %.1f ps of the model, between %.1f and %.1f ps",
                 case_name, HOLE_RATIO, speed, middle, fast_end, slow_end);

        set_speed(speed);
        start_band = band_of(start_target);
        $display("     %s: N %0d, target %.1f ps in band %0d of the scaled model (%.1f to %.1f ps)",
                 case_name, START_RATIO, start_target, start_band,
                 model.main_dco.period_of(start_band, 0), model.main_dco.period_of(start_band, 511));
        check($sformatf("target of N %0d in band %0d", START_RATIO, START_BAND), start_band == START_BAND);

        // cold start and calibration at N = 16
        cold_start(START_RATIO, 8000, cycles, fine_gain(target, 1.0) / fine_gain(target, speed));
        wait_cycles(40);
        table_coarse = model.logic_core.ratio_table.coarse_table[HOLE_RATIO - 8];
        table_fine   = model.logic_core.ratio_table.fine_table[HOLE_RATIO - 8];
        $display("     %s: N %0d lock after %0d cycles at (%0d, %0d), table code of N %0d (%0d, %0d)",
                 case_name, START_RATIO, cycles, model.word_coarse(), model.word_fine(), HOLE_RATIO,
                 table_coarse, table_fine);
        $display("     %s: calibrated band %0d, x_code %0d, x_above %0d, x_below %0d, cal_fail %0d",
                 case_name, model.logic_core.cal_band, model.logic_core.x_code, model.logic_core.x_above,
                 model.logic_core.x_below, cal_fail);
        check($sformatf("locked at N %0d first", START_RATIO), locked && mode == TRACK);
        check($sformatf("calibrated at band %0d", START_BAND),
              model.logic_core.cal_band == START_BAND && model.calibrated_band == START_BAND
              && model.logic_core.cross_enable && !cal_fail);

        // ratio change to N = 11
        mark = cycle;
        write_register(6'h01, 16'(HOLE_RATIO));
        wait_loss(20, cycles);
        wait_lock(4000, cycles);
        lock_coarse = model.word_coarse();
        lock_fine   = model.word_fine();
        check($sformatf("lock again at N %0d", HOLE_RATIO),
              locked && mode == TRACK && model.div_n == HOLE_RATIO && lock_rise(mark) >= 0);
        check("no band search", visits(SEARCH, mark, cycle - 1) == 0);
        $display("     %s: N %0d lock flag after %0d cycles at (%0d, %0d), %0d carries, %0d borrows, %0d searches",
                 case_name, HOLE_RATIO, lock_rise(mark), lock_coarse, lock_fine, crossings(mark, cycle - 1, 1),
                 crossings(mark, cycle - 1, -1), visits(SEARCH, mark, cycle - 1));

        // hold
        wait_cycles(HOLD_CYCLES);
        check($sformatf("lock held over the last %0d cycles", LAST_CYCLES),
              lock_held(cycle - LAST_CYCLES, cycle - 1) && mode == TRACK);
        check($sformatf("no band crossing in the last %0d cycles", LAST_CYCLES),
              coarse_changes(cycle - LAST_CYCLES, cycle - 1) == 0);
        $display("     %s: at (%0d, %0d) %0d cycles later, %0d carries and %0d borrows in tracking, %0d band changes in the last %0d",
                 case_name, model.word_coarse(), model.word_fine(), HOLD_CYCLES,
                 band_changes(mark, cycle - 1, 1), band_changes(mark, cycle - 1, -1),
                 coarse_changes(cycle - LAST_CYCLES, cycle - 1), LAST_CYCLES);

        // gap at boundary 26 with the codes the logic holds, at ring speed 1
        x_26       = model.boundary_x(26);
        hysteresis = model.logic_core.hysteresis;
        held_code  = x_26 > hysteresis ? x_26 - hysteresis : 0;
        gap        = speed * (model.main_dco.period_of(26, 511) - model.main_dco.period_of(27, held_code));
        $display("     %s: P(26, 511) - P(27, X - H) = %.1f ps with X %0d and H %0d, %.1f ps with X %0d and H %0d",
                 case_name, gap, x_26, hysteresis, former_gap, FORMER_X, FORMER_HYSTERESIS);
        end_case();

        use_corner(parameter_file, settings_file, relock_file);
        set_speed(1.0);
    endtask

endmodule
