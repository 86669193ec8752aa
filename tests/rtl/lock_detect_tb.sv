// ---------------------------------------------------------------------------
// lock_detect_tb.sv: lock, loss and blanking cycle by cycle
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detect_tb;

    int cases    = 0;
    int failures = 0;

    task automatic check(input string name, input logic ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    logic              clk = 0;
    logic              rst = 1;
    logic              enable = 0;
    logic              blank = 0;
    logic signed [5:0] error = 0;
    logic              locked;
    logic              lost;
    logic              blanking;
    int                lost_count = 0;

    always #10 clk = ~clk;

    lock_detect dut (
        .clk      (clk),
        .rst      (rst),
        .enable   (enable),
        .blank    (blank),
        .error    (error),
        .locked   (locked),
        .lost     (lost),
        .blanking (blanking)
    );

    always @(posedge clk) #1 if (lost) lost_count++;

    // drive one error value for a number of REF edges
    task automatic feed(input int value, input int cycles);
        for (int n = 0; n < cycles; n++) begin
            @(negedge clk) error = value;
            @(posedge clk);
        end
        #1;
    endtask

    task automatic restart();
        @(negedge clk) begin enable = 0; error = 5; end
        @(negedge clk) enable = 1;
        lost_count = 0;
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #1 rst = 0;
        check("known after reset", locked === 1'b0 && lost === 1'b0 && blanking === 1'b0);

        // lock: 32 consecutive edges within 2 steps
        restart();
        feed(2, 31);
        check("31 cycles at +2: no lock", !locked);
        feed(-2, 1);
        check("32nd cycle at -2: lock", locked);

        restart();
        feed(1, 20);
        feed(3, 1);
        feed(0, 31);
        check("+3 restarts the count", !locked);
        feed(0, 1);
        check("lock 32 cycles after +3", locked);

        restart();
        feed(-1, 20);
        feed(-3, 1);
        feed(0, 31);
        check("-3 restarts the count", !locked);
        feed(0, 1);
        check("lock 32 cycles after -3", locked);

        // loss: 8 consecutive saturated edges, either sign
        feed(16, 7);
        check("7 late saturated cycles: still locked", locked && lost_count == 0);
        feed(16, 1);
        check("8th late saturated cycle: loss", !locked && lost_count == 1);

        restart();
        feed(0, 32);
        feed(-16, 7);
        feed(-15, 1);
        feed(-16, 7);
        check("-15 breaks the run of saturated cycles", locked && lost_count == 0);
        feed(-16, 1);
        check("8th early saturated cycle: loss", !locked && lost_count == 1);

        // blanking: 32 edges after the pulse, then counting starts again
        restart();
        feed(0, 32);
        @(negedge clk) begin blank = 1; error = 16; end
        @(posedge clk) #1 blank = 0;
        feed(16, 31);
        check("no loss while blanked", locked && lost_count == 0 && blanking);
        feed(16, 1);
        check("blanking ends after 32 cycles", locked && lost_count == 0 && !blanking);
        feed(16, 7);
        check("7 saturated cycles after blanking", locked && lost_count == 0);
        feed(16, 1);
        check("loss on the 8th after blanking", !locked && lost_count == 1);

        // a loss before lock is also reported
        restart();
        feed(16, 8);
        check("loss while acquiring", !locked && lost_count == 1);

        // disable clears lock
        restart();
        feed(0, 32);
        @(negedge clk) enable = 0;
        @(posedge clk) #1;
        check("disable clears lock", !locked);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
