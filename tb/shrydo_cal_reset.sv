// ----------------------------------------------------------------------
// shrydo_cal_reset.sv   outputs known from reset onwards
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module shrydo_cal_reset;

    localparam real REF_HALF_NS   = 200.0;
    localparam real VCO_HALF_NS   = 48.7;
    localparam real SAMPLE_NS     = 1.0;
    localparam int  SAMPLE_LIMIT  = 200_000;
    localparam int  VCO_LIMIT     = 10_000_000;
    localparam int  REF_LIMIT     = 1_000_000;

    logic       clk    = 1'b0;
    logic       refclk = 1'b0;
    logic       rst    = 1'b0;
    logic       vco_enable = 1'b0;
    logic       sampling   = 1'b0;
    logic       done       = 1'b0;
    logic [4:0] trim;
    logic       soft_start;
    logic       ready;
    int         unknown_outputs = 0;

    shrydo_cal dut (.*);

    // ------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------

    initial begin : vco
        int toggle;

        for (toggle = 0; toggle < VCO_LIMIT; toggle++) begin
            if (!vco_enable) begin
                clk = 1'b0;
                @(posedge vco_enable);
            end
            #(VCO_HALF_NS);
            if (vco_enable)
                clk = ~clk;
        end
    end

    initial begin : reference
        int toggle;

        for (toggle = 0; toggle < REF_LIMIT; toggle++) begin
            #(REF_HALF_NS);
            refclk = ~refclk;
        end
    end

    // ------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------

    initial begin : monitor
        int sample;

        @(posedge sampling);
        #(0.001);
        for (sample = 0; sample < SAMPLE_LIMIT && !done; sample++) begin
            if (^{trim, soft_start, ready} === 1'bx) begin
                unknown_outputs++;
                $display("unknown output at %0.3f ns: trim %b soft %b ready %b",
                         $realtime, trim, soft_start, ready);
            end
            #(SAMPLE_NS);
        end
    end

    // Edges of the asynchronous signals are sampled too
    always @(posedge rst or negedge rst or posedge clk)
        if (sampling) #(0.001)
            if (^{trim, soft_start, ready} === 1'bx) begin
                unknown_outputs++;
                $display("unknown output at %0.3f ns after an edge", $realtime);
            end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        // Reset with no clock at all, refclk running
        #(123.4);
        rst      = 1'b1;
        sampling = 1'b1;
        #(1500.0);

        // A few VCO clocks inside the reset
        vco_enable = 1'b1;
        #(6.0 * 2.0 * VCO_HALF_NS + 11.1);
        rst = 1'b0;

        // Search and some tracking, then reset with the VCO running
        #(40_000.0 + 17.3);
        rst = 1'b1;
        #(333.3);
        vco_enable = 1'b0;
        #(2000.0);

        // Release with the VCO stopped, which starts later
        rst = 1'b0;
        #(777.7);
        vco_enable = 1'b1;
        #(35_000.0);

        done = 1'b1;
        #(SAMPLE_NS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
