// ---------------------------------------------------------------------------
// tdc_model.sv: flash TDC as code edges in lead of fb over REF
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

// Code c holds the leads from edge[c] up to edge[c + 1]. Code 16 is centred
// on the offset, and the code widths alternate between the narrow and the
// wide width of the bench, even codes wide. fb low at the strobe reads 0,
// and a held line reads 0.
module tdc_model (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        hold,
    output logic [31:0] q
);

    real lsb        = 27.0948;
    real offset     = 0.0;
    real width_min  = 27.0948;
    real width_max  = 27.0948;
    real strobe     = 500.0;   // past the latest lead the line can see
    real edge_lead [1:32];

    real fb_rise    = -1.0e12;
    real last_lead  = 0.0;
    int  last_code  = 0;

    function automatic real width(input int code);
        return (code % 2 == 0) ? width_max : width_min;
    endfunction

    function automatic void place_edges();
        edge_lead[17] = offset + width(16) / 2.0;
        edge_lead[16] = offset - width(16) / 2.0;
        for (int code = 18; code <= 32; code++)
            edge_lead[code] = edge_lead[code - 1] + width(code - 1);
        for (int code = 15; code >= 1; code--)
            edge_lead[code] = edge_lead[code + 1] - width(code);
        strobe = lsb - edge_lead[1];
    endfunction

    function automatic int code_of(input real lead);
        int code = 0;
        for (int c = 1; c <= 32; c++)
            if (lead >= edge_lead[c]) code = c;
        return code;
    endfunction

    task automatic load(input string path);
        int    file;
        int    got;
        int    version;
        int    found;
        real   value;
        string key;
        string line;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tdc_model: cannot open %s", path);
        found = 0;
        while (!$feof(file)) begin
            got = $fscanf(file, "%s", key);
            if (got != 1) break;
            if (key == "tdc_lsb_ps" || key == "tdc_offset_ps" || key == "tdc_code_min_ps"
                || key == "tdc_code_max_ps") begin
                got = $fscanf(file, "%f\n", value);
                if (got != 1) $fatal(1, "tdc_model: no value for %s", key);
                found++;
                if (key == "tdc_lsb_ps")      lsb       = value;
                if (key == "tdc_offset_ps")   offset    = value;
                if (key == "tdc_code_min_ps") width_min = value;
                if (key == "tdc_code_max_ps") width_max = value;
            end else
                got = $fgets(line, file);
        end
        $fclose(file);
        if (found != 4) $fatal(1, "tdc_model: %0d of 4 TDC figures in %s", found, path);
        place_edges();
    endtask

    initial begin
        q = '0;
        place_edges();
    end

    always @(posedge fb) fb_rise = $realtime;

    // the word is valid from the strobe to the next strobe
    always @(posedge ref_clk) begin
        real ref_time;
        real lead;
        int  code;
        ref_time = $realtime;
        #(strobe);
        lead = ref_time - fb_rise;
        code = (fb === 1'b1 && hold !== 1'b1) ? code_of(lead) : 0;
        last_lead = lead;
        last_code = code;
        for (int i = 0; i < 32; i++)
            q[i] = (i < code);
    end

endmodule
