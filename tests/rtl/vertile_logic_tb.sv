// ---------------------------------------------------------------------------
// vertile_logic_tb.sv: whole logic around behavioural rings, TDC and arbiter
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module vertile_logic_tb;

    int cases    = 0;
    int failures = 0;

    task automatic check(input string name, input logic ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // ======================================================================= bench
    logic        clk = 0;
    logic        rst = 1;
    logic        reg_write = 0;
    logic [5:0]  reg_address = 0;
    logic [15:0] reg_write_data = 0;
    logic [15:0] reg_read_data;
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
    logic        locked;
    logic        cal_fail;
    logic [3:0]  mode;
    logic        line_out = 0;
    logic        main_dco, replica_dco;

    always #10000 clk = ~clk;

    // every wait below is bounded by this
    initial begin
        #400us;
        $display("FAIL watchdog: the bench ran past 400 us");
        $display("cases = %0d", cases);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    vertile_logic dut (
        .ref_clk           (clk),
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

    // enable delay line, 80 ps a step on the rising edge
    always @(dco_enable)
        if (dco_enable !== 1'b1)
            line_out = 0;
        else begin
            #(80.0 * delay_select);
            if (dco_enable === 1'b1) line_out = 1;
        end

    dco_path_standin ring (
        .enable (line_out), .pass (pass), .seg (seg), .fine_code (fine_code),
        .n (div_n), .div_rst (div_rst), .dco (main_dco), .fb (fb)
    );

    dco_path_standin replica_ring (
        .enable (replica_enable), .pass (replica_pass), .seg (replica_seg),
        .fine_code (replica_fine_code), .n (5'd4), .div_rst (replica_div_rst),
        .dco (replica_dco), .fb (replica_fb)
    );

    arbiter_standin arbiter (
        .base_clk (fb), .comp_clk (replica_fb), .clear (arbiter_clear), .comp_leads (comp_leads)
    );

    tdc_standin tdc (.ref_clk (clk), .fb (fb), .q (tdc_q));

    // ======================================================================= helpers
    localparam int OFF = 0, WAKE = 1, SEARCH = 2, CALIBRATE = 3, INTERPOLATE = 4, RESTART = 5,
                   ACQUIRE = 6, TRACK = 7, STANDBY = 8, CHANGE = 9;

    int   cycle = 0;
    int   error_log [0:99999];
    int   mode_log  [0:99999];
    int   lock_log  [0:99999];

    always @(posedge clk) begin
        #1;
        error_log[cycle] = dut.error;
        mode_log[cycle]  = mode;
        lock_log[cycle]  = locked;
        cycle++;
    end

    task automatic write_register(input logic [5:0] where, input logic [15:0] value);
        @(negedge clk) begin reg_write = 1; reg_address = where; reg_write_data = value; end
        @(negedge clk) reg_write = 0;
    endtask

    // REF cycles until locked rises, up to a limit
    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!locked && cycles < limit) begin
            @(posedge clk);
            #1 cycles++;
        end
    endtask

    function automatic int largest_error(input int first, input int last);
        int worst = 0;
        for (int n = first; n <= last; n++)
            if ((error_log[n] < 0 ? -error_log[n] : error_log[n]) > worst)
                worst = error_log[n] < 0 ? -error_log[n] : error_log[n];
        return worst;
    endfunction

    function automatic int visits(input int which, input int first, input int last);
        int count = 0;
        for (int n = first; n <= last; n++)
            if (mode_log[n] == which && (n == first || mode_log[n - 1] != which)) count++;
        return count;
    endfunction

    function automatic logic outputs_known();
        return !$isunknown(reg_read_data) && !$isunknown(pass) && !$isunknown(seg)
               && !$isunknown(fine_code) && !$isunknown(dco_enable) && !$isunknown(delay_select)
               && !$isunknown(div_n) && !$isunknown(div_rst) && !$isunknown(tdc_hold)
               && !$isunknown(replica_pass) && !$isunknown(replica_seg)
               && !$isunknown(replica_fine_code) && !$isunknown(replica_enable)
               && !$isunknown(replica_div_rst) && !$isunknown(arbiter_clear)
               && !$isunknown(locked) && !$isunknown(cal_fail) && !$isunknown(mode);
    endfunction

    function automatic int word_coarse();
        return 30 - $countones(pass);
    endfunction

    function automatic int word_fine();
        return 32 * $countones(seg) + fine_code;
    endfunction

    // ratio change timing: the code word must change on the first rising
    // edge after the falling edge that launched the new N
    real n_launch_time    = 0.0;
    real word_change_time = 0.0;

    always @(div_n) n_launch_time = $realtime;
    always @(pass or seg or fine_code) word_change_time = $realtime;

    real relock_speed [0:1];

    logic [15:0] saved_x;
    logic [15:0] saved_above;
    logic [15:0] saved_below;
    logic [15:0] saved_band;
    logic [15:0] saved_code;
    logic [15:0] status;
    int          warm_mode    [1:5];
    logic        warm_enable  [1:5];
    logic        warm_div_rst [1:5];

    // ======================================================================= stand-in settings
    // P(K, F) = 5300 - 150 K - 0.45 F ps in both rings; the replica starts
    // 20 ps ahead, so both boundaries calibrate to 178 and X = 178 + G.
    // TDC zero is fb 20 ps after REF. A relock starts the ring at REF plus
    // 13 x 80 ps of delay line plus 200 ps and counts N - 1 periods first,
    // which lands the first fb within a few steps of zero for N P = 20 ns.
    task automatic nominal_rings();
        ring.linear(5300.0, 150.0);
        replica_ring.linear(5300.0, 150.0);
        ring.fine_step           = 0.45;
        replica_ring.fine_step   = 0.45;
        ring.start_delay         = 220.0;
        replica_ring.start_delay = 200.0;
        ring.speed               = 1.0;
        replica_ring.speed       = 1.0;
    endtask

    task automatic reset_logic();
        @(negedge clk) rst = 1;
        repeat (3) @(posedge clk);
        #1 check("outputs known in reset", outputs_known());
        @(negedge clk) rst = 0;
        @(posedge clk) #1;
        check("outputs known after reset", outputs_known() && mode == OFF && !dco_enable
                                           && div_rst && tdc_hold && !replica_enable
                                           && replica_div_rst && arbiter_clear && !locked);
    endtask

    // ======================================================================= cases
    initial begin
        int cycles;
        int start_cycle;
        int mark;
        int first_error;

        nominal_rings();
        repeat (2) @(posedge clk);
        reset_logic();
        write_register(6'h05, 16'h010D);

        // the codes worked out below are for both guards at 4 and H = 8
        write_register(6'h03, 16'h0404);
        write_register(6'h04, 16'd8);

        // ------------------------------------------------------------- cold start
        start_cycle = cycle;
        write_register(6'h00, 16'h0001);
        wait (mode == CALIBRATE);
        check("searched codes at N = 8 and 16",
              dut.ratio_table.stored == 9'b1_0000_0001
              && dut.ratio_table.coarse_table[0] == 17 && dut.ratio_table.fine_table[0] == 480
              && dut.ratio_table.coarse_table[8] == 26 && dut.ratio_table.fine_table[8] == 320);
        wait_lock(2000, cycles);
        mark = cycle;
        check("cold start locks at N = 16", locked && mode == TRACK);
        check("cold start under 30 us", cycle - start_cycle < 1500);
        check("X = 178 + 4, crossings on", dut.x_code == 182 && dut.cross_enable && !cal_fail);
        check("cold start order", visits(SEARCH, start_cycle, mark) == 1
                                  && visits(CALIBRATE, start_cycle, mark) == 1
                                  && visits(INTERPOLATE, start_cycle, mark) == 1
                                  && visits(ACQUIRE, start_cycle, mark) == 1);
        check("band 26 holds 800 MHz", word_coarse() == 26);
        repeat (40) @(posedge clk);
        #1 check("in lock: within one step", largest_error(cycle - 20, cycle - 1) <= 1);
        $display("     cold start: lock after %0d cycles, code (%0d, %0d)",
                 mark - start_cycle, word_coarse(), word_fine());

        // results and code kept for the warm start, as software reads them
        read_register(6'h07, saved_x);
        read_register(6'h09, saved_above);
        read_register(6'h0A, saved_below);
        read_register(6'h0B, saved_band);
        read_register(6'h08, saved_code);
        check("cold start results read back", saved_x == 182 && saved_above == dut.x_above
                                              && saved_below == dut.x_below && saved_band == 26
                                              && saved_code == {2'd0, 5'(word_coarse()), 9'(word_fine())});

        // ------------------------------------------------------------- ratio change
        // N = 15 from the table entry interpolated between the searched
        // codes (17, 480) and (26, 320) with X = 182: c = 6090 + 2623 = 8713,
        // so (25, 463)
        mark = cycle;
        write_register(6'h01, 16'd15);
        wait (mode == CHANGE);
        repeat (2) @(posedge clk);
        check("N launched on the falling edge before the code",
                 word_change_time - n_launch_time == 10000.0 && div_n == 15
                 && word_coarse() == 25 && word_fine() == 463);
        repeat (75) @(posedge clk);
        #1 check("N = 15 within 0.5 % in 1.5 us",
                 (ring.period_now() * 15.0 - 20000.0) < 100.0
                 && (ring.period_now() * 15.0 - 20000.0) > -100.0);
        wait_lock(200, cycles);
        check("lock returns at N = 15", locked && mode == TRACK && cycle - mark < 200);
        check("no loss during the change", visits(SEARCH, mark, cycle - 1) == 0);
        $display("     ratio change to 15: lock after %0d cycles", cycle - mark);

        // and down to N = 9, two bands away
        mark = cycle;
        write_register(6'h01, 16'd9);
        wait (!locked);
        wait_lock(300, cycles);
        check("lock at N = 9", locked && mode == TRACK && visits(SEARCH, mark, cycle - 1) == 0);
        $display("     ratio change to 9: lock after %0d cycles", cycle - mark);
        write_register(6'h01, 16'd16);
        wait (!locked);
        wait_lock(300, cycles);
        check("lock back at N = 16", locked && word_coarse() == 26);

        // ------------------------------------------------------------- standby
        repeat (40) @(posedge clk);
        write_register(6'h00, 16'h0003);
        repeat (2) @(posedge clk);
        #1 check("standby: ring stopped, counter reset, TDC held",
              mode == STANDBY && !dco_enable && div_rst && tdc_hold && !locked);
        begin
            logic [29:0] held_pass;
            logic [14:0] held_seg;
            logic [4:0]  held_fine;
            held_pass = pass;
            held_seg  = seg;
            held_fine = fine_code;
            repeat (50) @(posedge clk);
            #1 check("codes held in standby", pass == held_pass && seg == held_seg
                                              && fine_code == held_fine && !ring.dco);
        end

        // relock from a code held at lock, with the ring 1 % slow and then
        // 1 % fast against it
        relock_speed[0] = 1.0 / 1.01;
        relock_speed[1] = 1.0 / 0.99;
        for (int i = 0; i < 2; i++) begin
            ring.speed = relock_speed[i];
            mark = cycle;
            write_register(6'h00, 16'h0001);
            wait_lock(200, cycles);
            first_error = first_sample_after(mark);
            check($sformatf("relock %0d: first fb inside the TDC range", i),
                  first_error > -16 && first_error < 16);
            check($sformatf("relock %0d: lock within 2 us", i), locked && cycle - mark <= 100
                                                                && visits(SEARCH, mark, cycle - 1) == 0);
            $display("     relock at speed %.4f: first sample %0d, lock after %0d cycles",
                     relock_speed[i], first_error, cycle - mark);

            // back to the code locked at the nominal speed
            write_register(6'h00, 16'h0003);
            ring.speed = 1.0;
            write_register(6'h00, 16'h0001);
            wait_lock(200, cycles);
            repeat (40) @(posedge clk);
            write_register(6'h00, 16'h0003);
            repeat (20) @(posedge clk);
        end
        write_register(6'h00, 16'h0001);
        wait_lock(200, cycles);
        check("lock after the relock cases", locked && mode == TRACK);

        // a restart latency 1 ns longer, met by 12 steps less of delay line
        repeat (40) @(posedge clk);
        write_register(6'h00, 16'h0003);
        ring.start_delay = 1220.0;
        write_register(6'h05, 16'h0101);
        mark = cycle;
        write_register(6'h00, 16'h0001);
        wait_lock(200, cycles);
        first_error = first_sample_after(mark);
        check("1 ns restart offset met by the delay select", first_error > -4 && first_error < 4
                                                              && locked && cycle - mark <= 100);
        $display("     relock with 1 ns more latency: first sample %0d, lock after %0d cycles",
                 first_error, cycle - mark);
        ring.start_delay = 220.0;
        write_register(6'h05, 16'h010D);

        // ------------------------------------------------------------- loss of lock
        // the ring turns twice as fast: loss, a frequency-locked step that
        // cannot settle, then band search at N = 16 and lock again
        mark = cycle;
        ring.speed = 2.0;
        wait_loss(50, cycles);
        check("twice-fast ring: lock lost", !locked && cycles <= 40);
        wait_lock(2000, cycles);
        check("twice-fast ring relocks through band search", locked && mode == TRACK
                                                            && visits(SEARCH, mark, cycle - 1) == 1);
        check("twice-fast ring lands in a lower band", word_coarse() < 26 && word_coarse() > 10);
        $display("     twice-fast ring: lock after %0d cycles in band %0d", cycle - mark, word_coarse());

        // ------------------------------------------------------------- reset while running
        @(negedge clk) rst = 1;
        @(posedge clk) #1;
        check("reset while tracking: known and off", outputs_known() && mode == OFF && !locked);
        @(negedge clk) rst = 0;

        // ------------------------------------------------------------- warm start
        // from the results and code of the cold start, with the cold
        // start's own settings
        nominal_rings();
        write_register(6'h05, 16'h010D);
        write_register(6'h03, 16'h0404);
        write_register(6'h04, 16'd8);
        write_register(6'h07, saved_x);
        write_register(6'h09, saved_above);
        write_register(6'h0A, saved_below);
        write_register(6'h0B, saved_band);
        write_register(6'h08, saved_code);
        #1 check("warm start: restore values stored, live results untouched",
                 dut.restore_x_code == saved_x && dut.restore_x_above == saved_above
                 && dut.restore_x_below == saved_below && dut.restore_band == saved_band
                 && {dut.restore_coarse, dut.restore_fine} == saved_code[13:0]
                 && dut.x_code == 511 && dut.x_above == 511 && dut.x_below == 511
                 && dut.cal_band == 0 && !dut.cross_enable && mode == OFF);

        // edge 0 samples the write of run and warm
        mark = cycle;
        @(negedge clk) begin reg_write = 1; reg_address = 6'h00; reg_write_data = 16'h0005; end
        @(posedge clk) #1;
        @(negedge clk) reg_write = 0;
        for (int n = 1; n <= 5; n++) begin
            @(posedge clk) #1;
            warm_mode[n]    = mode;
            warm_enable[n]  = dco_enable;
            warm_div_rst[n] = div_rst;
            if (n == 1)
                check("warm start: results restored on edge 1",
                      dut.x_code == saved_x && dut.x_above == saved_above && dut.x_below == saved_below
                      && dut.cal_band == saved_band && dut.cross_enable && !cal_fail
                      && dut.current_n == 16 && dut.hold_coarse == saved_code[13:9]
                      && dut.hold_fine == saved_code[8:0]);
        end
        check("warm start: restart from edge 1", warm_mode[1] == RESTART && warm_mode[2] == RESTART
                                                 && warm_mode[3] == RESTART);
        check("warm start: DCO enable and counter release on edge 4",
              !warm_enable[1] && !warm_enable[2] && !warm_enable[3] && warm_enable[4]
              && warm_div_rst[3] && !warm_div_rst[4] && warm_enable[5]);
        check("warm start: acquire from edge 4", warm_mode[4] == ACQUIRE && warm_mode[5] == ACQUIRE);
        check("warm start: restored code in the DCO word",
              word_coarse() == saved_code[13:9] && word_fine() == saved_code[8:0]);
        wait_lock(200, cycles);
        first_error = first_sample_after(mark);
        check("warm start: first fb inside the TDC range", first_error > -16 && first_error < 16);
        check("warm start: lock within 2 us without search or calibration",
              locked && mode == TRACK && cycle - mark <= 100
              && visits(ACQUIRE, mark, cycle - 1) == 1 && visits(TRACK, mark, cycle - 1) == 1
              && visits(SEARCH, mark, cycle - 1) == 0 && visits(CALIBRATE, mark, cycle - 1) == 0
              && visits(WAKE, mark, cycle - 1) == 0);
        check("warm start: band 26", word_coarse() == 26);
        read_register(6'h06, status);
        check("warm start: status reads crossings on and lock", status[2:0] == 3'b101);
        $display("     warm start: first sample %0d, lock after %0d cycles", first_error, cycle - mark);

        // run alone starts cold, whatever the restore registers hold
        write_register(6'h00, 16'h0000);
        write_register(6'h07, 16'd300);
        write_register(6'h0B, 16'd12);
        write_register(6'h08, {2'd0, 5'd12, 9'd100});
        start_cycle = cycle;
        write_register(6'h00, 16'h0001);
        wait_lock(2000, cycles);
        mark = cycle;
        check("run without warm: cold start order", locked && mode == TRACK
                                                     && visits(SEARCH, start_cycle, mark) == 1
                                                     && visits(CALIBRATE, start_cycle, mark) == 1
                                                     && visits(INTERPOLATE, start_cycle, mark) == 1);
        check("run without warm: calibrated results", dut.x_code == 182 && dut.cal_band == 26
                                                      && word_coarse() == 26);

        @(negedge clk) rst = 1;
        @(posedge clk) #1;
        @(negedge clk) rst = 0;

        // ------------------------------------------------------------- no X
        // band 27 is 20 ps slower than band 26 at every F: calibration at
        // band 26 finds nothing above, so every ratio is searched
        nominal_rings();
        for (int k = 27; k <= 30; k++) begin
            ring.slow[k]         = 5300.0 - 150.0 * 26 + 20.0 - 150.0 * (k - 27);
            replica_ring.slow[k] = ring.slow[k];
        end
        write_register(6'h05, 16'h010D);
        start_cycle = cycle;
        write_register(6'h00, 16'h0001);
        wait_lock(6000, cycles);
        mark = cycle;
        check("no X: cal_fail, X = 511, crossings off", cal_fail && dut.x_code == 511
                                                        && !dut.cross_enable);
        check("no X: all nine ratios searched", dut.ratio_table.stored == 9'h1FF
                                                && dut.ratio_table.filled == 9'h000);
        check("no X: lock in band 26", locked && mode == TRACK && word_coarse() == 26);
        $display("     no X: lock after %0d cycles", mark - start_cycle);
        read_status();
        check("status reads cal_fail and lock", reg_read_data[1:0] == 2'b11 && reg_read_data[2] == 0);

        // loss of lock reruns band search when there is no X
        mark = cycle;
        ring.speed = 1.05;
        wait_loss(50, cycles);
        @(posedge clk) #1;
        check("no X: loss goes straight to band search", mode == SEARCH);
        wait_lock(2000, cycles);
        check("no X: relock after band search", locked && visits(ACQUIRE, mark, cycle - 1) == 1
                                                && visits(SEARCH, mark, cycle - 1) == 1);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

    task automatic wait_loss(input int limit, output int cycles);
        cycles = 0;
        while (locked && cycles < limit) begin
            @(posedge clk);
            #1 cycles++;
        end
    endtask

    task automatic read_register(input logic [5:0] where, output logic [15:0] value);
        reg_address = where;
        #1 value = reg_read_data;
    endtask

    task automatic read_status();
        reg_address = 6'h06;
        #1;
    endtask

    // first error sampled after the restart edge of a relock
    function automatic int first_sample_after(input int from);
        for (int n = from; n < cycle; n++)
            if (mode_log[n] == ACQUIRE)
                return error_log[n + 2];
        return 99;
    endfunction

endmodule
