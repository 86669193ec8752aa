// ---------------------------------------------------------------------------
// ratio_change_tb.sv: ratio table, interpolation and N launch
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ratio_change_tb;

    int cases    = 0;
    int failures = 0;

    task automatic check(input string name, input logic ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    logic       clk = 0;
    logic       rst = 1;
    logic       clear = 0;
    logic       store = 0;
    logic [4:0] store_ratio = 8;
    logic [4:0] store_coarse = 0;
    logic [8:0] store_fine = 0;
    logic       interpolate = 0;
    logic [8:0] x_code = 178;
    logic [4:0] lookup_ratio = 8;
    logic [4:0] div_n_request = 16;
    logic       busy;
    logic       table_valid;
    logic [4:0] table_coarse;
    logic [8:0] table_fine;
    logic [4:0] div_n;

    always #10 clk = ~clk;

    ratio_change dut (
        .clk           (clk),
        .rst           (rst),
        .clear         (clear),
        .store         (store),
        .store_ratio   (store_ratio),
        .store_coarse  (store_coarse),
        .store_fine    (store_fine),
        .interpolate   (interpolate),
        .x_code        (x_code),
        .lookup_ratio  (lookup_ratio),
        .div_n_request (div_n_request),
        .busy          (busy),
        .table_valid   (table_valid),
        .table_coarse  (table_coarse),
        .table_fine    (table_fine),
        .div_n         (div_n)
    );

    task automatic put(input int n, input int k, input int f);
        @(negedge clk) begin
            store = 1; store_ratio = n; store_coarse = k; store_fine = f;
        end
        @(negedge clk) store = 0;
    endtask

    task automatic entry(input string name, input int n, input logic valid, input int k, input int f);
        lookup_ratio = n;
        #1;
        check(name, table_valid == valid && (!valid || (table_coarse == k && table_fine == f)));
        if (valid && !(table_coarse == k && table_fine == f))
            $display("     got (%0d, %0d)", table_coarse, table_fine);
    endtask

    task automatic run_interpolation(output int cycles);
        @(negedge clk) interpolate = 1;
        @(negedge clk) interpolate = 0;
        cycles = 0;
        while (busy && cycles < 200) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    initial begin
        int cycles;

        repeat (2) @(posedge clk);
        #1 rst = 0;
        entry("empty after reset", 12, 0, 0, 0);
        check("N = 16 after reset", div_n == 16 && !busy);

        // codes of N = 8 and N = 16 from band search, X = 178. Each other
        // ratio takes c = K (512 - X) + F at weight (2N - 16) / N in 1/256,
        // divided back with F at or above X.
        put(8, 18, 224);
        put(16, 26, 320);
        entry("stored N = 8", 8, 1, 18, 224);
        entry("stored N = 16", 16, 1, 26, 320);
        entry("N = 12 before interpolation", 12, 0, 0, 0);
        run_interpolation(cycles);
        check("seven entries in 50 cycles", cycles == 50);
        entry("interpolated N = 9",  9,  1, 19, 506);
        entry("interpolated N = 10", 10, 1, 21, 325);
        entry("interpolated N = 11", 11, 1, 22, 402);
        entry("interpolated N = 12", 12, 1, 23, 403);
        entry("interpolated N = 13", 13, 1, 24, 350);
        entry("interpolated N = 14", 14, 1, 25, 254);
        entry("interpolated N = 15", 15, 1, 25, 470);
        entry("no entry below N = 8", 7, 0, 0, 0);
        entry("no entry above N = 16", 17, 0, 0, 0);

        // a visited ratio keeps its code
        clear = 1;
        @(negedge clk) clear = 0;
        entry("cleared", 8, 0, 0, 0);
        put(8, 18, 224);
        put(16, 26, 320);
        put(12, 23, 390);
        run_interpolation(cycles);
        check("six entries in 44 cycles", cycles == 44);
        entry("visited N = 12 kept", 12, 1, 23, 390);
        entry("N = 11 still interpolated", 11, 1, 22, 402);

        // an interpolated code below X lies in band 0
        clear = 1;
        @(negedge clk) clear = 0;
        x_code = 200;
        put(8, 0, 50);
        put(16, 1, 88);
        run_interpolation(cycles);
        entry("below X in band 0", 9, 1, 0, 128);
        entry("above X in band 0", 15, 1, 0, 377);

        // without both end codes nothing is interpolated
        clear = 1;
        @(negedge clk) clear = 0;
        put(8, 18, 224);
        @(negedge clk) interpolate = 1;
        @(negedge clk) interpolate = 0;
        entry("no interpolation without N = 16", 12, 0, 0, 0);
        check("not busy without N = 16", !busy);

        // N launch on the falling edge
        @(posedge clk) #1 div_n_request = 11;
        check("N held until the falling edge", div_n == 16);
        @(negedge clk) #1;
        check("N launched on the falling edge", div_n == 11);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
