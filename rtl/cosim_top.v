// ---------------------------------------------------------------------------
// cosim_top.v: loop logic packed for ngspice d_cosim
// ---------------------------------------------------------------------------
// The d_cosim shim builds its bit masks in 32-bit integers, so no port may be
// wider than 32 bits. vlnggen also orders the ports by its own rule: decks
// take the order from the generated inputs.h and outputs.h.
//
// Settings are read at start from loop_settings.hex in the working folder of
// ngspice, one hexadecimal word a line: 5EED, X, alpha, beta, N, K0, F0, H,
// cross_enable, FLL gain, X above, X below, calibrated band. A file of an
// earlier, shorter layout stops the run, so that none runs with guessed
// settings.

`timescale 1ns / 1ps

module cosim_top (
    input  wire [31:0] tdc_q,
    input  wire [1:0]  control,
    output wire [29:0] pass,
    output wire [24:0] code
);

    reg  [15:0] settings [0:12];
    wire [14:0] seg;
    wire [4:0]  fine_code;
    wire [4:0]  div_n;
    integer     i;

    // ngspice's Verilator shim frees the simulation context after setup, so
    // $fatal or $finish there leaves ngspice waiting for ever. A bad settings
    // file prints its reason and ends the process instead.
    task refuse(input [8*64-1:0] reason);
        begin
            $display("cosim_top: %0s", reason);
`ifdef VERILATOR
            $c("std::exit(1);");
`else
            $fatal(1);
`endif
        end
    endtask

    initial begin
        for (i = 0; i < 13; i = i + 1)
            settings[i] = 16'hFFFF;
        $readmemh("loop_settings.hex", settings);
        if (settings[0] != 16'h5EED)
            refuse("loop_settings.hex is missing or has no 5EED header");
        if (settings[8] > 16'd1)
            refuse("loop_settings.hex has no cross_enable word (9th line, 0 or 1)");
        if (settings[9] > 16'd4095)
            refuse("loop_settings.hex has no FLL gain word (10th line, 0 to FFF)");
        if (settings[10] > 16'd511 || settings[11] > 16'd511)
            refuse("loop_settings.hex has no X above or X below (lines 11 and 12)");
        if (settings[12] > 16'd31)
            refuse("loop_settings.hex has no calibrated band (13th line, 0 to 31)");
    end

    loop_logic logic_core (
        .ref_clk      (control[1]),
        .rst          (control[0]),
        .tdc_q        (tdc_q),
        .x_code       (settings[1][8:0]),
        .x_above      (settings[10][8:0]),
        .x_below      (settings[11][8:0]),
        .cal_band     (settings[12][4:0]),
        .alpha        (settings[2][11:0]),
        .beta         (settings[3][11:0]),
        .fll_gain     (settings[9][11:0]),
        .ratio        (settings[4][4:0]),
        .coarse_start (settings[5][4:0]),
        .fine_start   (settings[6][8:0]),
        .hysteresis   (settings[7][8:0]),
        .cross_enable (settings[8][0]),
        .pass         (pass),
        .seg          (seg),
        .fine_code    (fine_code),
        .div_n        (div_n),
        .coarse       (),
        .fine         (),
        .fraction     ()
    );

    assign code = {div_n, seg, fine_code};

endmodule
