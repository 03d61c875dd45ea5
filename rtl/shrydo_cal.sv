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
    localparam int COUNT_BITS     = 8;
    localparam int LEAD_EDGES     = 2;

    // Tracking sums four windows (192 counts at 10 MHz). The band of 188
    // to 196 holds a step of up to 3.7 % even where the sum reads one
    // count off at each end, so a step from outside the band lands inside
    // it and the code does not hunt. A single window outside 45 to 51
    // steps at once, so a large supply move is followed window by window.
    localparam int TRACK_WINDOWS  = 4;
    localparam int TRACK_LOW      = 188;
    localparam int TRACK_HIGH     = 196;
    localparam int FAST_LOW       = 45;
    localparam int FAST_HIGH      = 51;
    localparam int SUM_BITS       = 10;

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
    // Reference toggle and its synchroniser
    // ------------------------------------------------------------------

    // Every refclk rising edge flips ref_toggle, whose level then lasts a
    // whole reference period, so no edge is lost to a short refclk high
    // or low time. The toggle leaves reset through two refclk flops.
    logic [1:0] ref_reset_pipe;
    logic       ref_reset;
    logic       ref_toggle;

    always_ff @(posedge refclk or posedge rst)
        if (rst) ref_reset_pipe <= 2'b11;
        else     ref_reset_pipe <= {ref_reset_pipe[0], 1'b0};

    assign ref_reset = ref_reset_pipe[1];

    always_ff @(posedge refclk or posedge ref_reset)
        if (ref_reset) ref_toggle <= 1'b0;
        else           ref_toggle <= ~ref_toggle;

    logic ref_meta, ref_sync, ref_last;
    logic ref_edge;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            ref_meta <= 1'b0;
            ref_sync <= 1'b0;
            ref_last <= 1'b0;
        end else begin
            ref_meta <= ref_toggle;
            ref_sync <= ref_meta;
            ref_last <= ref_sync;
        end

    assign ref_edge = ref_sync ^ ref_last;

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
    // first window opens on the second toggle, which is the fourth
    // reference edge after release.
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

    logic [4:0]          trial;
    logic                too_fast;
    logic [1:0]          track_windows;
    logic [SUM_BITS-1:0] track_sum;
    logic [SUM_BITS-1:0] track_total;
    logic                fast_slow, fast_fast, sum_due;
    logic                step_up, step_down;

    assign too_fast    = vco_count > TARGET_COUNT;
    assign track_total = track_sum + SUM_BITS'(vco_count);

    // tracking decisions after ready
    assign fast_slow = vco_count < FAST_LOW;
    assign fast_fast = vco_count > FAST_HIGH;
    assign sum_due   = track_windows == TRACK_WINDOWS - 1;
    assign step_up   = fast_slow || (!fast_fast && sum_due && track_total < TRACK_LOW);
    assign step_down = fast_fast || (!fast_slow && sum_due && track_total > TRACK_HIGH);

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            trim          <= 5'b10000;
            trial         <= 5'b10000;
            soft_start    <= 1'b1;
            ready         <= 1'b0;
            track_windows <= '0;
            track_sum     <= '0;
        end else if (window_end) begin
            soft_start <= 1'b0;

            if (!ready) begin
                trim  <= (trim & ~(too_fast ? trial : 5'b0)) | (trial >> 1);
                trial <= trial >> 1;
                ready <= trial[0];
            end else begin
                if (fast_slow || fast_fast || sum_due) begin
                    track_windows <= '0;
                    track_sum     <= '0;
                end else begin
                    track_windows <= track_windows + 2'd1;
                    track_sum     <= track_total;
                end

                if (step_up && trim != 5'd31)
                    trim <= trim + 5'd1;
                else if (step_down && trim != 5'd0)
                    trim <= trim - 5'd1;
            end
        end

endmodule
