// ---------------------------------------------------------------------------
// cosim_top.v: vertile logic packed for ngspice d_cosim
// ---------------------------------------------------------------------------
// The d_cosim shim builds its bit masks in 32-bit integers, so no port may be
// wider than 32 bits. vlnggen also orders the ports by its own rule: decks
// take the order from the generated inputs.h and outputs.h.

`timescale 1ns / 1ps

module cosim_top (
    input  wire [31:0] tdc_q,
    input  wire [27:0] control,
    output wire [29:0] pass,
    output wire [24:0] code,
    output wire [16:0] path,
    output wire [29:0] replica_pass,
    output wire [19:0] replica_code,
    output wire [15:0] read_data
);

    wire [14:0] seg;
    wire [4:0]  fine_code;
    wire [4:0]  div_n;
    wire        dco_enable;
    wire [4:0]  delay_select;
    wire        div_rst;
    wire        tdc_hold;
    wire [14:0] replica_seg;
    wire [4:0]  replica_fine_code;
    wire        replica_enable;
    wire        replica_div_rst;
    wire        arbiter_clear;
    wire        locked;
    wire        cal_fail;
    wire [3:0]  mode;

    vertile_logic logic_top (
        .ref_clk           (control[27]),
        .rst               (control[26]),
        .reg_write         (control[22]),
        .reg_address       (control[21:16]),
        .reg_write_data    (control[15:0]),
        .reg_read_data     (read_data),
        .tdc_q             (tdc_q),
        .fb                (control[25]),
        .pass              (pass),
        .seg               (seg),
        .fine_code         (fine_code),
        .dco_enable        (dco_enable),
        .delay_select      (delay_select),
        .div_n             (div_n),
        .div_rst           (div_rst),
        .tdc_hold          (tdc_hold),
        .replica_fb        (control[24]),
        .comp_leads        (control[23]),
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

    assign code         = {div_n, seg, fine_code};
    assign path         = {dco_enable, div_rst, tdc_hold, replica_enable, replica_div_rst,
                           arbiter_clear, locked, cal_fail, mode, delay_select};
    assign replica_code = {replica_seg, replica_fine_code};

endmodule
