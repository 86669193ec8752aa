// ---------------------------------------------------------------------------
// freq_count.sv: fb edge counter read on REF
// ---------------------------------------------------------------------------

module freq_count (
    input  logic       fb,
    input  logic       ref_clk,
    input  logic       rst,
    output logic [9:0] count
);

    logic [9:0] fb_binary;
    logic [9:0] fb_gray;
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic       clear;

    // reset reaches the fb domain from a REF flop
    always_ff @(posedge ref_clk)
        clear <= rst;

    // ======================================================================= fb domain
    // The count is passed over in Gray code, so that a REF edge that meets
    // an fb edge reads the old or the new count and nothing between.
    always_ff @(posedge fb or posedge clear)
        if (clear) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 10'd1;
            fb_gray   <= (fb_binary + 10'd1) ^ ((fb_binary + 10'd1) >> 1);
        end

    // ======================================================================= REF domain
    always_ff @(posedge ref_clk)
        if (rst) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    always_comb begin
        count = gray_sync;
        for (int i = 1; i < 10; i++)
            count = count ^ (gray_sync >> i);
    end

endmodule
