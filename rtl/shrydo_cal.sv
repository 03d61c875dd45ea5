// ----------------------------------------------------------------------
// shrydo_cal.sv   VCO trim search and tracking against refclk
// ----------------------------------------------------------------------

module shrydo_cal (
    input  logic       clk,
    input  logic       refclk,
    input  logic       rst,
    output logic [4:0] trim,
    output logic       soft_start,
    output logic       ready
);

    localparam int WINDOW_PERIODS = 12;
    localparam int TARGET_COUNT   = 48;
    localparam int TRACK_LOW      = 47;
    localparam int TRACK_HIGH     = 49;
    localparam int COUNT_BITS     = 8;
    localparam int LEAD_EDGES     = 4;

    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset;

    always_ff @(posedge clk or posedge rst)
        if (rst) reset_pipe <= 2'b11;
        else     reset_pipe <= {reset_pipe[0], 1'b0};

    assign reset = reset_pipe[1];

    // ------------------------------------------------------------------
    // Reference synchroniser and edge detect
    // ------------------------------------------------------------------

    // These flops reset high, so a refclk already high at release gives
    // no edge and the first window waits for a true rising edge.
    logic ref_meta, ref_sync, ref_last;
    logic ref_edge;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            ref_meta <= 1'b1;
            ref_sync <= 1'b1;
            ref_last <= 1'b1;
        end else begin
            ref_meta <= refclk;
            ref_sync <= ref_meta;
            ref_last <= ref_sync;
        end

    assign ref_edge = ref_sync & ~ref_last;

    // ------------------------------------------------------------------
    // Measurement windows
    // ------------------------------------------------------------------

    logic                  running;
    logic [1:0]            lead_count;
    logic                  lead_done;
    logic [3:0]            period_count;
    logic [COUNT_BITS-1:0] vco_count;
    logic                  window_end;

    assign window_end = ref_edge && running && period_count == WINDOW_PERIODS - 1;
    assign lead_done  = lead_count == LEAD_EDGES - 1;

    // The VCO takes up to 1.6 us after EN to settle within 1 %, so the
    // first window opens on the fourth reference edge after release.
    // The count is loaded with 1 on the boundary edge, so at the next
    // boundary it holds every VCO edge of the window, that edge included.
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            running      <= 1'b0;
            lead_count   <= '0;
            period_count <= '0;
            vco_count    <= '0;
        end else if (ref_edge && ((!running && lead_done) || window_end)) begin
            running      <= 1'b1;
            period_count <= '0;
            vco_count    <= COUNT_BITS'(1);
        end else begin
            if (ref_edge && !running)
                lead_count <= lead_count + 2'd1;
            if (ref_edge && running)
                period_count <= period_count + 4'd1;
            if (running && vco_count != COUNT_MAX)
                vco_count <= vco_count + 1'b1;
        end

    // ------------------------------------------------------------------
    // Binary search and tracking
    // ------------------------------------------------------------------

    logic [4:0] trial;
    logic       too_fast;

    assign too_fast = vco_count > TARGET_COUNT;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            trim  <= 5'b10000;
            trial <= 5'b10000;
            soft_start <= 1'b1;
            ready <= 1'b0;
        end else if (window_end) begin
            soft_start <= 1'b0;

            if (!ready) begin
                trim  <= (trim & ~(too_fast ? trial : 5'b0)) | (trial >> 1);
                trial <= trial >> 1;
                ready <= trial[0];
            end else if (vco_count < TRACK_LOW && trim != 5'd31) begin
                trim <= trim + 5'd1;
            end else if (vco_count > TRACK_HIGH && trim != 5'd0) begin
                trim <= trim - 5'd1;
            end
        end

endmodule
