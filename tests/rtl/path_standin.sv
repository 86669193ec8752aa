// ---------------------------------------------------------------------------
// path_standin.sv: behavioural DCO, counter and TDC for logic testbenches
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

// Ring period P(K, F) = slow[K] - F * fine_step, in ps, read from the code
// word at every rising edge. After enable rises the k-th rising edge comes
// at start_delay + k P. The counter sets fb at its n-th edge from reset and
// clears it at count n / 2; a new n is taken at terminal count and at the
// release of reset.
module dco_path_standin (
    input  logic        enable,
    input  logic [29:0] pass,
    input  logic [14:0] seg,
    input  logic [4:0]  fine_code,
    input  logic [4:0]  n,
    input  logic        div_rst,
    output logic        dco,
    output logic        fb
);

    real slow [0:30];
    real fine_step   = 0.45;
    real start_delay = 200.0;
    real speed       = 1.0;
    real fb_rise_time = -1.0e9;
    int  fb_edges     = 0;
    int  dco_edges    = 0;

    int  count  = 0;
    int  n_used = 16;

    function automatic int band_of(input logic [29:0] word);
        return 30 - $countones(word);
    endfunction

    function automatic int fine_of(input logic [14:0] segments, input logic [4:0] bits);
        return 32 * $countones(segments) + bits;
    endfunction

    function automatic real period_of(input int k, input int f);
        return (slow[k] - f * fine_step) / speed;
    endfunction

    // an unknown word or a table not yet set runs at 1 ns
    function automatic real period_now();
        real period;
        if ($isunknown(pass) || $isunknown(seg) || $isunknown(fine_code))
            return 1000.0;
        period = period_of(band_of(pass), fine_of(seg, fine_code));
        return (period < 100.0) ? 1000.0 : period;
    endfunction

    // slow[K] from a constant coarse step
    task automatic linear(input real slowest, input real coarse_step);
        for (int k = 0; k <= 30; k++)
            slow[k] = slowest - k * coarse_step;
    endtask

    // ring
    initial begin
        dco = 0;
        forever begin
            wait (enable === 1'b1);
            #(start_delay);
            while (enable === 1'b1) begin
                #(period_now() / 2.0) dco = 0;
                #(period_now() / 2.0) if (enable === 1'b1) dco = 1;
            end
            dco = 0;
        end
    end

    // counter
    always @(posedge dco or posedge div_rst)
        if (div_rst) begin
            count  = 0;
            n_used = n;
            fb     = 0;
        end else begin
            dco_edges++;
            count++;
            if (count == n_used) begin
                count  = 0;
                n_used = n;
                fb     = 1;
                fb_rise_time = $realtime;
                fb_edges++;
            end else if (count == n_used / 2) begin
                fb = 0;
            end
        end

    // the first count after reset uses the n present at release
    always @(negedge div_rst)
        n_used = n;

    initial fb = 0;

endmodule

// Strobe 500 ps after REF rises. Slice i reads fb high when fb rose at
// least (i + 1) steps before the strobe, so zero error is fb rising 16 steps
// early, and fb low at the strobe reads as late at full scale.
module tdc_standin (
    input  logic        ref_clk,
    input  logic        fb,
    output logic [31:0] q
);

    real step         = 30.0;
    real fb_rise_time = -1.0e9;

    initial q = '0;

    always @(posedge fb)
        fb_rise_time = $realtime;

    always @(posedge ref_clk) begin
        real lead;
        int  ones;
        #500;
        lead = $realtime - fb_rise_time;
        ones = fb ? $rtoi(lead / step) : 0;
        if (ones > 32) ones = 32;
        if (ones < 0)  ones = 0;
        for (int i = 0; i < 32; i++)
            q[i] = (i < ones);
    end

endmodule

// Two cross-sampling flops with a common clear, as cal_arbiter.
module arbiter_standin (
    input  logic base_clk,
    input  logic comp_clk,
    input  logic clear,
    output logic comp_leads
);

    logic base_leads;

    always @(posedge base_clk or posedge clear)
        if (clear) comp_leads <= 1'b0;
        else       comp_leads <= comp_clk;

    always @(posedge comp_clk or posedge clear)
        if (clear) base_leads <= 1'b0;
        else       base_leads <= base_clk;

    initial begin
        comp_leads = 0;
        base_leads = 0;
    end

endmodule
