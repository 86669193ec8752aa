// ---------------------------------------------------------------------------
// model_blocks_tb.sv: known answers for the real-number block models
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module model_blocks_tb;

    int failures = 0;

    task automatic check(input string name, input logic ok);
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    function automatic logic near(input real value, input real expected, input real tolerance);
        return value - expected <= tolerance && expected - value <= tolerance;
    endfunction

    // ======================================================================= blocks
    logic        enable = 0;
    logic [29:0] pass = '0;
    logic [14:0] seg = '0;
    logic [4:0]  fine_code = '0;
    logic        dco_clk;

    logic        ref_clk = 0;
    logic        fb = 0;
    logic        hold = 0;
    logic [31:0] q;

    logic [4:0]  n = 5'd8;
    logic        divider_rst = 1;
    logic        count_out;

    logic        base_clk = 0;
    logic        comp_clk = 0;
    logic        clear = 1;
    logic        comp_leads;

    dco_model     dco     (.enable (enable), .pass (pass), .seg (seg), .fine_code (fine_code), .clk (dco_clk));
    tdc_model     tdc     (.ref_clk (ref_clk), .fb (fb), .hold (hold), .q (q));
    divider_model divider (.clk (dco_clk), .n (n), .rst (divider_rst), .count_out (count_out));
    arbiter_model arbiter (.base_clk (base_clk), .comp_clk (comp_clk), .clear (clear), .comp_leads (comp_leads));

    // ======================================================================= helpers
    task automatic set_code(input int coarse, input int fine);
        pass      = 30'((64'd1 << (30 - coarse)) - 1);
        seg       = 15'((32'd1 << (fine / 32)) - 1);
        fine_code = 5'(fine % 32);
        #(dco.code_take + 1.0);
    endtask

    task automatic measure_period(output real period, output real first);
        real start, rise_1, rise_2;
        start  = $realtime;
        enable = 1;
        @(posedge dco_clk) rise_1 = $realtime;
        @(posedge dco_clk) rise_2 = $realtime;
        period = rise_2 - rise_1;
        first  = rise_1 - start;
        enable = 0;
        #5000;
    endtask

    // fb rises lead ps before a REF edge and the word is read after the strobe
    task automatic tdc_word(input real lead, output int ones);
        #(20000.0 - lead) fb = 1;
        #(lead) ref_clk = 1;
        #2000 ones = $countones(q);
        fb      = 0;
        ref_clk = 0;
        #2000;
    endtask

    // ======================================================================= cases
    initial begin
        string path;
        real   period, first, rise;
        int    ones, edges, fall_edge;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "needs +params=FILE");
        dco.load(path);
        tdc.load(path);

        // DCO: band 27 at both ends of F, and the first edge after enable
        set_code(27, 0);
        measure_period(period, first);
        check($sformatf("period (27, 0) %.3f ps", period), near(period, dco.period_f0[27], 0.01));
        check($sformatf("first edge %.3f ps", first), near(first, dco.enable_gate + period / 2.0, 0.01));
        set_code(27, 511);
        measure_period(period, first);
        check($sformatf("period (27, 511) %.3f ps", period), near(period, dco.period_f511[27], 0.01));
        set_code(30, 511);
        measure_period(period, first);
        check($sformatf("period (30, 511) %.3f ps", period), near(period, dco.period_f511[30], 0.01));
        set_code(27, 256);
        measure_period(period, first);
        check("period falls with F", period < dco.period_f0[27] && period > dco.period_f511[27]);
        pass = 30'h0000_0005;
        #(dco.code_take + 1.0);
        measure_period(period, first);
        check("word not a thermometer code counted", dco.bad_words > 0);

        // a word is taken code_take after it changes
        check($sformatf("code take %.0f ps", dco.code_take), dco.code_take > 1000.0);
        set_code(27, 0);
        enable = 1;
        @(posedge dco_clk);
        pass      = 30'((64'd1 << 3) - 1);
        seg       = '1;
        fine_code = 5'd31;
        @(posedge dco_clk) rise = $realtime;
        @(posedge dco_clk) period = $realtime - rise;
        check($sformatf("old word before the take (%.1f ps)", period), near(period, dco.period_f0[27], 0.01));
        #(dco.code_take);
        @(posedge dco_clk) rise = $realtime;
        @(posedge dco_clk) period = $realtime - rise;
        check($sformatf("new word after the take (%.1f ps)", period), near(period, dco.period_f511[27], 0.01));
        enable = 0;
        #5000;

        // TDC: fb early reads more ones, fb late fewer
        tdc_word(0.0, ones);
        check($sformatf("lead 0 reads %0d ones", ones), ones == 16);
        tdc_word(tdc.offset + 40.0, ones);
        check($sformatf("fb 40 ps early reads %0d ones", ones), ones == 18);
        tdc_word(tdc.offset - 40.0, ones);
        check($sformatf("fb 40 ps late reads %0d ones", ones), ones == 14);
        tdc_word(2000.0, ones);
        check($sformatf("fb far early reads %0d ones", ones), ones == 32);
        hold = 1;
        tdc_word(0.0, ones);
        check("held line reads 0", ones == 0);
        hold = 0;

        // divider: N edges a count, output low from N / 2
        set_code(27, 0);
        enable = 1;
        @(negedge dco_clk) divider_rst = 0;
        @(posedge count_out);
        edges     = 0;
        fall_edge = 0;
        fork
            begin
                @(posedge count_out);
            end
            forever begin
                @(posedge dco_clk) edges++;
                #1 if (!count_out && fall_edge == 0) fall_edge = edges;
            end
        join_any
        disable fork;
        check($sformatf("%0d DCO edges a count at N 8", edges), edges == 8);
        check($sformatf("output falls at edge %0d", fall_edge), fall_edge == 4);
        enable      = 0;
        divider_rst = 1;

        // arbiter: the decision of the edge pair
        #1000 clear = 0;
        #1000 comp_clk = 1;
        #50 base_clk = 1;
        #10 check("comp first leads", comp_leads === 1'b1);
        comp_clk = 0;
        base_clk = 0;
        clear    = 1;
        #1000 clear = 0;
        #1000 base_clk = 1;
        #50 comp_clk = 1;
        #10 check("base first does not lead", comp_leads === 1'b0);

        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
