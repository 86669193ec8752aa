// ---------------------------------------------------------------------------
// standby_tb.sv: park and REF-aligned restart, cycle by cycle
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module standby_tb;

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
    logic       park = 0;
    logic       start = 0;
    logic [4:0] ratio = 16;
    logic [4:0] enable_delay = 5'd19;
    logic [1:0] first_trim = 2'd3;
    logic       dco_enable;
    logic [4:0] delay_select;
    logic       div_rst;
    logic       tdc_hold;
    logic       arming;
    logic [4:0] first_n;
    logic       started;
    logic [4:0] div_n;

    always #10 clk = ~clk;

    standby dut (
        .clk          (clk),
        .rst          (rst),
        .park         (park),
        .start        (start),
        .ratio        (ratio),
        .enable_delay (enable_delay),
        .first_trim   (first_trim),
        .dco_enable   (dco_enable),
        .delay_select (delay_select),
        .div_rst      (div_rst),
        .tdc_hold     (tdc_hold),
        .arming       (arming),
        .first_n      (first_n),
        .started      (started)
    );

    // N launch on the falling edge, as the logic top wires it
    ratio_change launch (
        .clk           (clk),
        .rst           (rst),
        .clear         (1'b0),
        .store         (1'b0),
        .store_ratio   (5'd0),
        .store_coarse  (5'd0),
        .store_fine    (9'd0),
        .interpolate   (1'b0),
        .x_code        (9'd200),
        .lookup_ratio  (5'd16),
        .div_n_request (arming ? first_n : ratio),
        .busy          (),
        .table_valid   (),
        .table_coarse  (),
        .table_fine    (),
        .div_n         (div_n)
    );

    function automatic logic is_parked();
        return !dco_enable && div_rst && tdc_hold && !started;
    endfunction

    function automatic logic is_running();
        return dco_enable && !div_rst && !tdc_hold && !arming;
    endfunction

    initial begin
        repeat (2) @(posedge clk);
        #1 rst = 0;
        check("parked after reset", is_parked() && !arming && delay_select == 0);
        @(posedge clk) #1;
        check("delay select follows while parked", delay_select == 19);

        // restart: one arming cycle, then enable and counter release together
        @(negedge clk) start = 1;
        @(posedge clk) #1 start = 0;
        check("arming cycle: still parked", is_parked() && arming && first_n == 13);
        @(negedge clk) #1;
        check("N - trim launched on the falling edge before the restart", div_n == 13);
        @(posedge clk) #1;
        check("restart edge: enable and counter together", is_running() && started);
        @(negedge clk) #1;
        check("N launched on the falling edge after the restart", div_n == 16);
        @(posedge clk) #1;
        check("started lasts one cycle", is_running() && !started);

        // the delay line holds while the ring runs
        enable_delay = 5'd7;
        repeat (3) @(posedge clk);
        #1 check("delay select held while running", delay_select == 19);

        // park, then a start while park is still high is refused
        @(negedge clk) park = 1;
        @(posedge clk) #1;
        check("park: enable low, counter reset, TDC held", is_parked());
        @(posedge clk) #1;
        check("new delay taken while parked", delay_select == 7);
        @(negedge clk) start = 1;
        @(posedge clk) #1;
        check("no restart while park is high", is_parked() && !arming);
        @(negedge clk) begin start = 0; park = 0; end

        // no trim
        first_trim = 0;
        ratio      = 9;
        @(negedge clk) start = 1;
        @(posedge clk) #1 start = 0;
        check("arming without trim", arming && first_n == 9);
        @(posedge clk) #1;
        check("restart without trim", is_running() && started && div_n == 9);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
