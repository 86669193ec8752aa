// ---------------------------------------------------------------------------
// code_register.sv: loop state and DCO code word on REF
// ---------------------------------------------------------------------------
// The DCO word is decoded from the next state and loaded on the same REF
// edge as the state, so that the code reaches the DCO one edge after the
// error was sampled and every DCO code input comes straight from a flop.

module code_register (
    input  logic        clk,
    input  logic        rst,
    input  logic [4:0]  coarse_start,
    input  logic [8:0]  fine_start,
    input  logic [4:0]  coarse_next,
    input  logic [8:0]  fine_next,
    input  logic [7:0]  fraction_next,
    output logic [4:0]  coarse,
    output logic [8:0]  fine,
    output logic [7:0]  fraction,
    output logic [29:0] pass,
    output logic [14:0] seg,
    output logic [4:0]  fine_code
);

    logic [4:0]  coarse_load;
    logic [8:0]  fine_load;
    logic [29:0] pass_load;
    logic [14:0] seg_load;

    always_comb begin
        coarse_load = rst ? (coarse_start > 5'd30 ? 5'd30 : coarse_start) : coarse_next;
        fine_load   = rst ? fine_start : fine_next;

        // coarse thermometer
        for (int i = 0; i < 30; i++)
            pass_load[i] = (i < 30 - int'(coarse_load));

        // fine segments of 32 units
        for (int j = 0; j < 15; j++)
            seg_load[j] = (32'(fine_load >> 5) > j);
    end

    always_ff @(posedge clk) begin
        coarse    <= coarse_load;
        fine      <= fine_load;
        fraction  <= rst ? 8'd0 : fraction_next;
        pass      <= pass_load;
        seg       <= seg_load;
        fine_code <= fine_load[4:0];
    end

endmodule
