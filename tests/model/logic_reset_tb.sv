// ---------------------------------------------------------------------------
// logic_reset_tb.sv: whole logic from unknown and random flop contents
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module logic_reset_tb;

    logic        clk = 0;
    logic        rst = 1;
    logic        reg_write = 0;
    logic [5:0]  reg_address = 0;
    logic [15:0] reg_write_data = 0;
    logic [15:0] reg_read_data;
    logic [31:0] tdc_q = 32'h0000_FFFF;
    logic        fb = 0;
    logic [29:0] pass;
    logic [14:0] seg;
    logic [4:0]  fine_code;
    logic        dco_enable;
    logic [4:0]  delay_select;
    logic [4:0]  div_n;
    logic        div_rst;
    logic        tdc_hold;
    logic        replica_fb = 0;
    logic        comp_leads = 0;
    logic [29:0] replica_pass;
    logic [14:0] replica_seg;
    logic [4:0]  replica_fine_code;
    logic        replica_enable;
    logic        replica_div_rst;
    logic        arbiter_clear;
    logic        locked;
    logic        cal_fail;
    logic [3:0]  mode;

    localparam int PORTS   = 18;
    localparam int CYCLES  = 1500;
    localparam int SAMPLES = 1 + 20 + CYCLES;

    always #10000 clk = ~clk;

    // Both fb periods divide the REF period and every seed starts on a
    // falling REF edge, so each seed sees the same fb edges after reset.
    initial begin
        #100;
        forever #1250 fb = ~fb;
    end

    initial begin
        #300;
        forever #1000 replica_fb = ~replica_fb;
    end

    vertile_logic dut (
        .ref_clk (clk),
        .*
    );

    `include "deposit.svh"

    // ======================================================================= outputs
    string port_names [0:PORTS - 1] = '{"reg_read_data", "pass", "seg", "fine_code", "dco_enable",
                                        "delay_select", "div_n", "div_rst", "tdc_hold", "replica_pass",
                                        "replica_seg", "replica_fine_code", "replica_enable",
                                        "replica_div_rst", "arbiter_clear", "locked", "cal_fail", "mode"};

    function automatic logic [31:0] port_value(input int port);
        case (port)
            0:  return 32'(reg_read_data);
            1:  return 32'(pass);
            2:  return 32'(seg);
            3:  return 32'(fine_code);
            4:  return 32'(dco_enable);
            5:  return 32'(delay_select);
            6:  return 32'(div_n);
            7:  return 32'(div_rst);
            8:  return 32'(tdc_hold);
            9:  return 32'(replica_pass);
            10: return 32'(replica_seg);
            11: return 32'(replica_fine_code);
            12: return 32'(replica_enable);
            13: return 32'(replica_div_rst);
            14: return 32'(arbiter_clear);
            15: return 32'(locked);
            16: return 32'(cal_fail);
            default: return 32'(mode);
        endcase
    endfunction

    // ======================================================================= checks
    // A port is unknown when it holds an x or z bit, or when it differs
    // from the same sample of seed 0, because a value that depends on the
    // power-up contents is unknown in the chip.
    logic [31:0] reference [0:SAMPLES - 1][0:PORTS - 1];
    logic [15:0] reference_read [0:SAMPLES - 1][0:63];
    logic        unknown [0:PORTS - 1];
    int          seed;
    int          sample_index;

    task automatic sample();
        logic [31:0] value;
        for (int address = 0; address < 64; address++) begin
            reg_address = 6'(address);
            #1;
            if ($isunknown(reg_read_data))
                unknown[0] = 1;
            else if (seed == 0)
                reference_read[sample_index][address] = reg_read_data;
            else if (reg_read_data !== reference_read[sample_index][address])
                unknown[0] = 1;
        end
        for (int port = 1; port < PORTS; port++) begin
            value = port_value(port);
            if ($isunknown(value))
                unknown[port] = 1;
            else if (seed == 0)
                reference[sample_index][port] = value;
            else if (value !== reference[sample_index][port])
                unknown[port] = 1;
        end
        sample_index++;
    endtask

    task automatic write_register(input logic [5:0] where, input logic [15:0] value);
        @(negedge clk) begin reg_write = 1; reg_address = where; reg_write_data = value; end
        @(negedge clk) reg_write = 0;
    endtask

    initial begin
        int seed_count;

        if (!$value$plusargs("seed_count=%d", seed_count)) $fatal(1, "needs +seed_count=N");

        for (seed = 0; seed < seed_count; seed++) begin

            // power up: flop contents of the seed, reset held for two edges
            @(negedge clk) rst = 1;
            deposit(seed);
            foreach (unknown[port]) unknown[port] = 0;
            sample_index = 0;
            repeat (2) @(posedge clk);
            #100 sample();

            // out of reset, idle, then a cold start
            @(negedge clk) rst = 0;
            repeat (20) begin
                @(posedge clk);
                #100 sample();
            end
            write_register(6'h00, 16'h0001);
            repeat (CYCLES) begin
                @(posedge clk);
                #100 sample();
            end
            write_register(6'h00, 16'h0000);

            foreach (unknown[port])
                if (unknown[port]) $display("UNKNOWN seed %0d %s", seed, port_names[port]);
            $display("SEED %0d checked", seed);
        end
        $display("done");
        $finish;
    end

    // a run that stops short is a failure
    initial begin
        #1ms;
        $display("ERROR watchdog: the reset test ran past 1 ms");
        $finish;
    end

endmodule
