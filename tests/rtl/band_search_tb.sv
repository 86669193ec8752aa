// ---------------------------------------------------------------------------
// band_search_tb.sv: band search around a behavioural DCO and counter
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module band_search_tb;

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
    logic [4:0]  ratio = 16;
    logic [9:0]  count;
    logic        busy;
    logic        done;
    logic [4:0]  coarse;
    logic [8:0]  fine;
    logic [4:0]  div_n;
    logic [29:0] pass;
    logic [14:0] seg;
    logic [4:0]  fine_code;
    logic        dco;
    logic        fb;

    always #10000 clk = ~clk;

    initial begin
        #100us;
        $display("FAIL watchdog: the bench ran past 100 us");
        $finish;
    end

    band_search dut (
        .clk    (clk),
        .rst    (rst),
        .start  (start),
        .ratio  (ratio),
        .count  (count),
        .busy   (busy),
        .done   (done),
        .coarse (coarse),
        .fine   (fine),
        .div_n  (div_n)
    );

    freq_count counter (
        .fb      (fb),
        .ref_clk (clk),
        .rst     (rst),
        .count   (count)
    );

    code_register word (
        .clk           (clk),
        .rst           (1'b1),
        .coarse_start  (coarse),
        .fine_start    (fine),
        .coarse_next   (5'd0),
        .fine_next     (9'd0),
        .fraction_next (8'd0),
        .coarse        (),
        .fine          (),
        .fraction      (),
        .pass          (pass),
        .seg           (seg),
        .fine_code     (fine_code)
    );

    dco_path_standin ring (
        .enable    (1'b1),
        .pass      (pass),
        .seg       (seg),
        .fine_code (fine_code),
        .n         (div_n),
        .div_rst   (rst),
        .dco       (dco),
        .fb        (fb)
    );

    // Expected codes come from the ideal counts of the stand-in's periods,
    // with every point of the search at least one count from its target.
    task automatic search_case(input string name, input real slowest, input real coarse_step,
                               input real fine_step, input int n, input int coarse_expected,
                               input int fine_expected, input int cycles_expected);
        int cycles;
        ring.linear(slowest, coarse_step);
        ring.fine_step = fine_step;
        ratio = n;
        @(negedge clk) start = 1;
        @(posedge clk);
        #1 start = 0;
        cycles = 0;
        while (!done && cycles < 1000) begin
            @(posedge clk);
            #1 cycles++;
        end
        check(name, done && coarse == coarse_expected && fine == fine_expected
                    && cycles == cycles_expected && div_n == n && !busy);
        if (!(coarse == coarse_expected && fine == fine_expected && cycles == cycles_expected))
            $display("     got (%0d, %0d) after %0d cycles", coarse, fine, cycles);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #1 rst = 0;
        repeat (2) @(posedge clk);
        check("idle after reset", !busy && !done && !$isunknown(coarse) && !$isunknown(fine)
                                  && !$isunknown(count) && div_n == 16);

        //           name                           slowest  coarse  fine  N   K    F  cycles
        search_case("N = 16 in band 26",            5300.0,  150.0, 0.45, 16, 26, 320, 350);
        search_case("N = 8 in band 12",             5040.0,  150.0, 1.50,  8, 12, 480, 350);
        search_case("N = 12 in band 18",            5040.0,  150.0, 1.50, 12, 18, 448, 350);

        // the last fine point of band 26 is still slow, so band 27 is searched
        search_case("band above after a slow band", 6156.0,  150.0, 2.00, 16, 27, 416, 385);

        // a ring twice as fast counts at N = 16 as the N = 8 case does
        ring.speed = 2.0;
        search_case("twice-fast ring at N = 16",     5040.0,  150.0, 1.50, 16, 12, 480, 350);
        ring.speed = 1.0;

        // target outside the DCO range at either end
        search_case("above band 30",                6030.0,  150.0, 0.45, 16, 30, 511, 210);
        search_case("below band 0",                 2500.0,   50.0, 2.00,  8,  0,   0, 350);

        // the fine search counts at N = 4 and the coarse search at N
        ring.linear(5300.0, 150.0);
        ring.fine_step = 0.45;
        ratio = 16;
        @(negedge clk) start = 1;
        @(posedge clk);
        #1 start = 0;
        repeat (2) @(posedge clk);
        #1 check("coarse search counts at N", div_n == 16 && busy && coarse == 15 && fine == 511);
        repeat (5 * 35) @(posedge clk);
        #1 check("fine search counts at N = 4", div_n == 4 && busy && coarse == 26);
        wait (done);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
