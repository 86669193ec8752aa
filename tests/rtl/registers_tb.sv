// ---------------------------------------------------------------------------
// registers_tb.sv: reset values, writes and reads of the register block
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module registers_tb;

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
    logic        write = 0;
    logic [5:0]  address = 0;
    logic [15:0] write_data = 0;
    logic [15:0] read_data;
    logic        run, standby, warm, ratio_written;
    logic [4:0]  ratio, enable_delay;
    logic [8:0]  x_start, hysteresis;
    logic [5:0]  guard, near_guard;
    logic [1:0]  first_trim;
    logic [4:0]  gain_ratio = 16;
    logic [11:0] alpha, beta, fll_gain;
    logic [8:0]  restore_x_code, restore_x_above, restore_x_below, restore_fine;
    logic [4:0]  restore_band, restore_coarse;

    always #10 clk = ~clk;

    registers dut (
        .clk           (clk),
        .rst           (rst),
        .write         (write),
        .address       (address),
        .write_data    (write_data),
        .read_data     (read_data),
        .run           (run),
        .standby       (standby),
        .warm          (warm),
        .ratio         (ratio),
        .ratio_written (ratio_written),
        .x_start       (x_start),
        .guard         (guard),
        .near_guard    (near_guard),
        .hysteresis    (hysteresis),
        .enable_delay  (enable_delay),
        .first_trim    (first_trim),
        .gain_ratio    (gain_ratio),
        .alpha         (alpha),
        .beta          (beta),
        .fll_gain      (fll_gain),
        .restore_x_code  (restore_x_code),
        .restore_x_above (restore_x_above),
        .restore_x_below (restore_x_below),
        .restore_band    (restore_band),
        .restore_coarse  (restore_coarse),
        .restore_fine    (restore_fine),
        .locked        (1'b1),
        .cal_fail      (1'b0),
        .cross_enable  (1'b1),
        .mode          (4'd7),
        .x_code        (9'd202),
        .x_above       (9'd183),
        .x_below       (9'd177),
        .cal_band      (5'd25),
        .coarse        (5'd26),
        .fine          (9'd320)
    );

    task automatic write_word(input logic [5:0] where, input logic [15:0] value);
        @(negedge clk) begin write = 1; address = where; write_data = value; end
        @(negedge clk) write = 0;
    endtask

    logic [15:0] words [0:63];

    // every address read once, after each step
    task automatic read_all();
        for (int i = 0; i < 64; i++) begin
            address = i;
            #0.1 words[i] = read_data;
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #1 rst = 0;

        // reset values
        read_all();
        check("control after reset", words[6'h00] == 16'h0000 && !run && !standby && !warm);
        read_all();
        check("ratio after reset", words[6'h01] == 16 && ratio == 16);
        read_all();
        check("X_start after reset", words[6'h02] == 192 && x_start == 192);
        read_all();
        check("guards after reset", words[6'h03] == 16'h1428 && guard == 40 && near_guard == 20);
        read_all();
        check("hysteresis after reset", words[6'h04] == 80 && hysteresis == 80);
        read_all();
        check("relock after reset", words[6'h05] == 0 && enable_delay == 0 && first_trim == 0);
        read_all();
        check("alpha N = 8 and 16", words[6'h10] == 302 && words[6'h18] == 151);
        read_all();
        check("beta N = 8 and 16", words[6'h20] == 11 && words[6'h28] == 5);
        read_all();
        check("FLL gain N = 8 and 16", words[6'h30] == 1440 && words[6'h38] == 720);
        read_all();
        check("alpha, beta and FLL gain N = 12", words[6'h14] == 202 && words[6'h24] == 7
                                                 && words[6'h34] == 960);
        check("restore values after reset", restore_x_code == 511 && restore_x_above == 511
                                            && restore_x_below == 511 && restore_band == 0
                                            && restore_coarse == 0 && restore_fine == 0);

        // status
        read_all();
        check("status word", words[6'h06] == 16'h0075);
        read_all();
        check("X", words[6'h07] == 202);
        read_all();
        check("X above and below", words[6'h09] == 183 && words[6'h0A] == 177);
        read_all();
        check("code", words[6'h08] == {2'd0, 5'd26, 9'd320});
        read_all();
        check("calibrated band", words[6'h0B] == 25);
        read_all();
        check("unmapped reads 0", words[6'h0C] == 0 && words[6'h0F] == 0 && words[6'h19] == 0
                                  && words[6'h3F] == 0);

        // restore values: written through the result addresses, which
        // still read the live results
        write_word(6'h07, 16'hFEC8);
        write_word(6'h09, 16'h00B4);
        write_word(6'h0A, 16'h00BE);
        write_word(6'h0B, 16'hFFEC);
        write_word(6'h08, {2'b11, 5'd12, 9'd500});
        read_all();
        check("restore X, X above and X below", restore_x_code == 9'h0C8 && restore_x_above == 180
                                                && restore_x_below == 190);
        check("restore band and code", restore_band == 12 && restore_coarse == 12
                                       && restore_fine == 500);
        check("result addresses still read the live results",
              words[6'h07] == 202 && words[6'h08] == {2'd0, 5'd26, 9'd320} && words[6'h09] == 183
              && words[6'h0A] == 177 && words[6'h0B] == 25);
        check("restore writes leave the settings", ratio == 16 && x_start == 192 && !run);

        // settings
        write_word(6'h00, 16'h0003);
        read_all();
        check("run and standby", run && standby && !warm && words[6'h00] == 3);
        write_word(6'h00, 16'hFFF5);
        read_all();
        check("run and warm", run && !standby && warm && words[6'h00] == 5);
        write_word(6'h00, 16'h0003);
        write_word(6'h02, 16'h00F0);
        write_word(6'h03, 16'h3F3F);
        write_word(6'h04, 16'h0010);
        write_word(6'h05, 16'h0213);
        check("X_start, guard, hysteresis", x_start == 240 && guard == 63 && near_guard == 63 && hysteresis == 16);
        read_all();
        check("enable delay and trim", enable_delay == 19 && first_trim == 2
                                       && words[6'h05] == 16'h0213);

        // ratio: a pulse on a change, none on the same value, none out of range
        @(negedge clk) begin write = 1; address = 6'h01; write_data = 12; end
        @(posedge clk) #1;
        check("ratio 12 written", ratio == 12 && ratio_written);
        @(negedge clk) write = 0;
        @(posedge clk) #1;
        check("ratio_written lasts one cycle", !ratio_written);
        write_word(6'h01, 12);
        check("same ratio, no pulse", ratio == 12 && !ratio_written);
        write_word(6'h01, 7);
        check("ratio 7 ignored", ratio == 12);
        write_word(6'h01, 17);
        check("ratio 17 ignored", ratio == 12);
        write_word(6'h01, 16'h0028);
        check("ratio with high bits ignored", ratio == 12);

        // gain table and the gains of the selected ratio
        write_word(6'h14, 12'd300);
        write_word(6'h24, 12'd9);
        write_word(6'h34, 12'd1400);
        gain_ratio = 12;
        #1 check("gains of N = 12", alpha == 300 && beta == 9 && fll_gain == 1400);
        gain_ratio = 16;
        #1 check("gains of N = 16", alpha == 151 && beta == 5 && fll_gain == 720);
        write_word(6'h19, 12'd55);
        read_all();
        check("write past the table ignored", words[6'h19] == 0 && words[6'h18] == 151);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
