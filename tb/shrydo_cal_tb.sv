// ----------------------------------------------------------------------
// shrydo_cal_tb.sv   self-checking bench of the trim search
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module shrydo_cal_tb;

    localparam real REF_HALF_NS    = 200.0;
    localparam real REF_PERIOD_NS  = 2.0 * REF_HALF_NS;
    localparam real WINDOW_S       = 12.0 * REF_PERIOD_NS * 1.0e-9;
    localparam int  CODE_OFFSET    = 34;
    localparam int  TARGET_COUNT   = 48;
    localparam int  SEARCH_WINDOWS = 5;
    localparam int  LEAD_TOGGLES   = 2;

    // Tracking decides on the sum of four windows, or on one window
    // outside the fast band
    localparam int  TRACK_WINDOWS  = 4;
    localparam int  TRACK_LOW      = 188;
    localparam int  TRACK_HIGH     = 196;
    localparam int  FAST_LOW       = 45;
    localparam int  FAST_HIGH      = 51;

    // Windows run after ready in a plain case, and drift and settle
    // windows in a drift case
    localparam int  AFTER_WINDOWS  = 4;
    localparam int  HUNT_WINDOWS   = 40;
    localparam int  DRIFT_STEPS    = 8;
    localparam int  SETTLE_WINDOWS = 20;
    localparam real DRIFT_STEP     = 0.01;
    localparam real DRIFT_EVERY_NS = 4100.0;

    // Loop bounds
    localparam int  CASE_EDGE_LIMIT = 20000;
    localparam int  VCO_EDGE_LIMIT  = 50_000_000;
    localparam int  REF_EDGE_LIMIT  = 1_000_000;

    // Slack on the ideal count for the fs rounding of the VCO periods
    localparam real COUNT_SLACK = 1.0e-4;

    // The first VCO periods of a window still run at the previous trim
    // (up to 3.5 periods, the third edge after the refclk edge plus the
    // half period already started), which moves the count by up to
    // 3.5 x |f_new / f_old - 1|.
    localparam real CARRY_PERIODS = 3.5;

    // ------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------

    logic       clk    = 1'b0;
    logic       refclk = 1'b0;
    logic       rst    = 1'b0;
    logic [4:0] trim;
    logic       soft_start;
    logic       ready;

    shrydo_cal dut (.*);

    int failures = 0;
    int case_id  = 0;

    // ------------------------------------------------------------------
    // Behavioural VCO and reference
    // ------------------------------------------------------------------

    real  vco_scale_hz = 1.0e7 / 50.0;
    logic vco_enable   = 1'b0;

    // An extra step of dnl_units at dnl_code stands for DAC mismatch
    int   dnl_code  = 99;
    real  dnl_units = 0.0;

    function automatic real vco_hz(input real scale_hz, input int code);
        return scale_hz * (CODE_OFFSET + code + (code >= dnl_code ? dnl_units : 0.0));
    endfunction

    initial begin : vco
        int  toggle;
        int  code;
        real half_ns;

        for (toggle = 0; toggle < VCO_EDGE_LIMIT; toggle++) begin
            if (!vco_enable) begin
                clk = 1'b0;
                @(posedge vco_enable);
            end
            code    = ^trim === 1'bx ? 16 : int'(trim);
            half_ns = 0.5e9 / vco_hz(vco_scale_hz, code);
            #(half_ns);
            if (vco_enable)
                clk = ~clk;
        end
    end

    // Odd fs offset keeps refclk edges off the VCO grid. The high time
    // changes with the duty cycle of a case; rising edges stay 400 ns apart.
    real ref_high_ns = REF_HALF_NS;

    initial begin : reference
        int period;

        #(0.0111);
        for (period = 0; period < REF_EDGE_LIMIT; period++) begin
            #(REF_PERIOD_NS - ref_high_ns);
            refclk = 1'b1;
            #(ref_high_ns);
            refclk = 1'b0;
        end
    end

    realtime refclk_change = -1.0;
    realtime release_time  = -1.0;

    always @(refclk)
        refclk_change = $realtime;

    // ------------------------------------------------------------------
    // Cycle model of the logic
    // ------------------------------------------------------------------

    // The model mirrors the synchronisers as seen from the VCO edges:
    // the reset leaves on the second edge after release, the reference
    // toggle is sampled from the third edge on, and a window boundary
    // sampled on one edge changes the outputs on the second edge after
    // it. The toggle leaves its own reset on the second refclk rising
    // edge after release and flips from the third on, and the first
    // window opens on the second sampled change.
    logic       monitor_enable = 1'b0;
    int         ref_rises;
    logic       model_toggle;
    int         track_count;
    int         track_sum;
    int         lead_edges;
    int         edge_index;
    logic       last_sample;
    logic       window_open;
    int         period_count;
    int         vco_edges;
    int         pending_count;
    int         pending_delay;
    int         windows_closed;
    logic [4:0] expected_trim;
    logic       expected_soft;
    logic       expected_ready;
    logic [4:0] ready_code;
    logic [4:0] previous_trim;
    logic [1:0] mismatch_flags [0:2];
    logic       final_checked;
    logic [31:0] allowed_codes;
    int          after_windows = AFTER_WINDOWS;
    logic        hunt_check;
    int          last_step;

    task automatic fail(input string message);
        failures++;
        $display("FAIL case %0d at %0.3f ns: %s", case_id, $realtime, message);
    endtask

    task automatic model_reset();
        edge_index     = 0;
        lead_edges     = 0;
        ref_rises      = 0;
        model_toggle   = 1'b0;
        track_count    = 0;
        track_sum      = 0;
        last_sample    = 1'b0;
        window_open    = 1'b0;
        period_count   = 0;
        vco_edges      = 0;
        pending_count  = -1;
        pending_delay  = 0;
        windows_closed = 0;
        expected_trim  = 5'b10000;
        expected_soft  = 1'b1;
        expected_ready = 1'b0;
        ready_code     = 5'b10000;
        previous_trim  = 5'b10000;
        final_checked  = 1'b0;
        last_step      = 0;
        for (int i = 0; i < 3; i++)
            mismatch_flags[i] = 2'b00;
    endtask

    // Window close as the logic must apply it
    task automatic close_window(input int count);
        int trial_bit;

        windows_closed++;
        previous_trim = expected_trim;
        expected_soft = 1'b0;

        if (!expected_ready) begin
            trial_bit = SEARCH_WINDOWS - windows_closed;
            if (count > TARGET_COUNT)
                expected_trim[trial_bit] = 1'b0;
            if (trial_bit > 0)
                expected_trim[trial_bit - 1] = 1'b1;
            else begin
                expected_ready = 1'b1;
                ready_code     = expected_trim;
            end
        end else if (count < FAST_LOW || count > FAST_HIGH) begin
            if (count < FAST_LOW && expected_trim != 5'd31)
                expected_trim = expected_trim + 5'd1;
            else if (count > FAST_HIGH && expected_trim != 5'd0)
                expected_trim = expected_trim - 5'd1;
            track_sum   = 0;
            track_count = 0;
        end else begin
            track_sum += count;
            track_count++;
            if (track_count == TRACK_WINDOWS) begin
                if (track_sum < TRACK_LOW && expected_trim != 5'd31)
                    expected_trim = expected_trim + 5'd1;
                else if (track_sum > TRACK_HIGH && expected_trim != 5'd0)
                    expected_trim = expected_trim - 5'd1;
                track_sum   = 0;
                track_count = 0;
            end
        end

        // With the VCO held still, a step back against the last one is
        // hunting
        if (windows_closed > SEARCH_WINDOWS && expected_trim != previous_trim) begin
            int step = int'(expected_trim) - int'(previous_trim);
            if (hunt_check && last_step != 0 && (step > 0) != (last_step > 0))
                fail($sformatf("tracking reversed from %0d to %0d", previous_trim, expected_trim));
            last_step = step;
        end

        for (int i = 0; i < 3; i++)
            mismatch_flags[i] = 2'b00;
    endtask

    always @(posedge refclk) if (monitor_enable) begin
        ref_rises++;
        if (ref_rises >= 3)
            model_toggle = ~model_toggle;
    end

    always @(posedge clk) if (monitor_enable) begin
        logic sample;

        edge_index++;

        if ($realtime == refclk_change)
            fail("VCO edge coincides with a refclk edge, sampling is a race");
        if ($realtime == release_time)
            fail("VCO edge coincides with the reset release, sampling is a race");

        if (pending_delay > 0) begin
            pending_delay--;
            if (pending_delay == 0 && pending_count >= 0) begin
                close_window(pending_count);
                pending_count = -1;
            end
        end

        if (window_open)
            vco_edges++;

        if (edge_index >= 3) begin
            sample = model_toggle;
            if (sample != last_sample) begin
                if (!window_open) begin
                    lead_edges++;
                    if (lead_edges == LEAD_TOGGLES) begin
                        window_open  = 1'b1;
                        period_count = 0;
                        vco_edges    = 0;
                    end
                end else begin
                    period_count++;
                    if (period_count == 12) begin
                        period_count  = 0;
                        pending_count = vco_edges;
                        pending_delay = 2;
                        vco_edges     = 0;
                    end
                end
            end
            last_sample = sample;
        end
    end

    // Outputs against the model, once per signal and window
    always @(negedge clk) if (monitor_enable) begin
        if (trim !== expected_trim && !mismatch_flags[0][0]) begin
            mismatch_flags[0][0] = 1'b1;
            fail($sformatf("trim %b, model %b after %0d windows", trim, expected_trim, windows_closed));
        end
        if (soft_start !== expected_soft && !mismatch_flags[1][0]) begin
            mismatch_flags[1][0] = 1'b1;
            fail($sformatf("soft %b, model %b after %0d windows", soft_start, expected_soft, windows_closed));
        end
        if (ready !== expected_ready && !mismatch_flags[2][0]) begin
            mismatch_flags[2][0] = 1'b1;
            fail($sformatf("ready %b, model %b after %0d windows", ready, expected_ready, windows_closed));
        end
        if (windows_closed > SEARCH_WINDOWS) begin
            if ((trim > previous_trim ? trim - previous_trim : previous_trim - trim) > 1
                    && !mismatch_flags[0][1]) begin
                mismatch_flags[0][1] = 1'b1;
                fail($sformatf("tracking step from %0d to %0d", previous_trim, trim));
            end
        end
        if (windows_closed == SEARCH_WINDOWS && !final_checked) begin
            final_checked = 1'b1;
            if (!allowed_codes[trim])
                fail($sformatf("search ended at %0d, outside the model set %b", trim, allowed_codes));
        end
    end

    // ------------------------------------------------------------------
    // Ideal search
    // ------------------------------------------------------------------

    // Codes the search may reach at one VCO scale. A trial is kept only
    // if its count can be at most 48 and cleared only if it can exceed
    // 48, with the count within one of the ideal count plus the carry
    // of the previous trim.
    function automatic logic [31:0] search_codes(input real scale_hz);
        logic [31:0] codes = '0;

        for (int path = 0; path < 32; path++) begin
            int   current  = 16;
            int   previous = 16;
            logic possible = 1'b1;

            for (int window = 0; window < SEARCH_WINDOWS; window++) begin
                int  trial_bit = SEARCH_WINDOWS - 1 - window;
                real ideal     = WINDOW_S * vco_hz(scale_hz, current);
                real carry     = CARRY_PERIODS
                                 * (vco_hz(scale_hz, current) / vco_hz(scale_hz, previous) - 1.0);
                logic keep     = path[trial_bit];

                if (carry < 0.0)
                    carry = -carry;
                if (keep && !(ideal - carry - COUNT_SLACK < TARGET_COUNT + 1))
                    possible = 1'b0;
                if (!keep && !(ideal + carry + COUNT_SLACK > TARGET_COUNT))
                    possible = 1'b0;

                previous = current;
                if (!keep)
                    current = current & ~(1 << trial_bit);
                if (trial_bit > 0)
                    current = current | (1 << (trial_bit - 1));
            end

            if (possible)
                codes[current] = 1'b1;
        end
        return codes;
    endfunction

    // ------------------------------------------------------------------
    // One calibration case
    // ------------------------------------------------------------------

    task automatic run_case(input real  scale_hz,
                            input real  ref_phase_ns,
                            input real  vco_phase,
                            input int   drift_sign,
                            input real  duty);
        real vco_period_ns;
        real lead_ns;
        real next_drift_ns;
        int  drift_done;
        int  target_windows;
        int  clock_edge;
        real settled;

        case_id++;
        hunt_check = (drift_sign == 0);

        // Reset, with the VCO stopped before or after it
        monitor_enable = 1'b0;
        if (case_id % 2) begin
            rst = 1'b1;
            #(0.01);
            vco_enable = 1'b0;
        end else begin
            vco_enable = 1'b0;
            #(0.01);
            rst = 1'b1;
        end
        #(0.01);
        if (trim !== 5'b10000 || soft_start !== 1'b1 || ready !== 1'b0)
            fail($sformatf("reset values not applied at once (%b %b %b)", trim, soft_start, ready));

        vco_scale_hz  = scale_hz;
        allowed_codes = search_codes(scale_hz);
        ref_high_ns   = duty * REF_PERIOD_NS;
        #(1000.0);
        if (trim !== 5'b10000 || soft_start !== 1'b1 || ready !== 1'b0)
            fail("reset values not held with the VCO stopped");

        // Release at the chosen refclk phase, the VCO started at the
        // chosen phase ahead of it, or after it when the phase is negative
        vco_period_ns = 1.0e9 / vco_hz(scale_hz, 16);
        lead_ns       = vco_phase >= 0.0 ? (2.0 + vco_phase) * vco_period_ns : 0.0;
        @(posedge refclk);
        #(2.0 * REF_PERIOD_NS + ref_phase_ns - lead_ns);
        vco_enable = (vco_phase >= 0.0);
        #(lead_ns);
        model_reset();
        monitor_enable = 1'b1;
        release_time   = $realtime;
        rst            = 1'b0;
        if (vco_phase < 0.0) begin
            #(-vco_phase * vco_period_ns);
            vco_enable = 1'b1;
        end

        target_windows = SEARCH_WINDOWS + (drift_sign != 0 ? DRIFT_STEPS + SETTLE_WINDOWS
                                                           : after_windows);
        drift_done     = 0;
        next_drift_ns  = -1.0;
        for (clock_edge = 0; clock_edge < CASE_EDGE_LIMIT && windows_closed < target_windows; clock_edge++) begin
            @(posedge clk);
            if (drift_sign != 0 && windows_closed >= SEARCH_WINDOWS && drift_done < DRIFT_STEPS) begin
                if (next_drift_ns < 0.0)
                    next_drift_ns = $realtime + DRIFT_EVERY_NS;
                else if ($realtime >= next_drift_ns) begin
                    vco_scale_hz  = vco_scale_hz * (1.0 + drift_sign * DRIFT_STEP);
                    next_drift_ns = next_drift_ns + DRIFT_EVERY_NS;
                    drift_done++;
                end
            end
        end
        @(negedge clk);

        if (windows_closed < target_windows)
            fail($sformatf("only %0d of %0d windows closed", windows_closed, target_windows));

        // After the drift the code must rest where the sum of four counts
        // is 189 to 195, and must have moved at least two steps to get there
        if (drift_sign != 0) begin
            settled = TRACK_WINDOWS * WINDOW_S * vco_hz(vco_scale_hz, int'(trim));
            if (!(settled > TRACK_LOW - TRACK_WINDOWS - COUNT_SLACK
                  && settled < TRACK_HIGH + TRACK_WINDOWS + COUNT_SLACK))
                fail($sformatf("after drift trim %0d gives an ideal count of %0.2f", trim, settled));
            if ((drift_sign > 0 && int'(trim) > int'(ready_code) - 2)
                    || (drift_sign < 0 && int'(trim) < int'(ready_code) + 2))
                fail($sformatf("trim %0d did not follow the drift from %0d", trim, ready_code));
        end
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    // Codes where 10 MHz falls, so k = 10 MHz / (34 + code). The two
    // outside 0 to 31 check that the search ends at a rail.
    real target_codes [0:9] = '{-3.0, 0.0, 0.4, 7.3, 15.0, 15.5, 16.0, 24.6, 31.0, 35.0};

    // Release phases after a refclk rising edge. Below the high time
    // refclk is still high at release.
    real ref_phases [0:7] = '{0.013, 47.1, 120.9, 199.7, 200.3, 260.2, 333.3, 399.8};

    // Release phases as fractions of the VCO period, and one VCO that
    // starts only after the release
    real vco_phases [0:3] = '{0.13, 0.52, 0.87, -1.3};

    real drift_codes [0:3] = '{3.0, 15.5, 15.5, 28.0};
    int  drift_signs [0:3] = '{1, 1, -1, -1};

    // Duty cycles of refclk. At 20 % the high time of 80 ns is shorter
    // than a VCO period at code 16 when 10 MHz needs code 35 (7.2 MHz).
    real duties      [0:5] = '{0.2, 0.25, 0.3, 0.5, 0.7, 0.8};
    real duty_codes  [0:2] = '{0.4, 15.5, 35.0};

    initial begin
        for (int code = 0; code < 10; code++)
            for (int phase = 0; phase < 8; phase++)
                for (int vco = 0; vco < 4; vco++)
                    run_case(1.0e7 / (CODE_OFFSET + target_codes[code]),
                             ref_phases[phase], vco_phases[vco], 0, 0.5);

        for (int drift = 0; drift < 4; drift++)
            run_case(1.0e7 / (CODE_OFFSET + drift_codes[drift]),
                     ref_phases[drift * 2 + 1], vco_phases[drift % 3], drift_signs[drift], 0.5);

        // A DAC step of 3.7 % and 4.2 % at code 8, with the sum of code 7
        // just under the band or that of code 8 just over it
        after_windows = HUNT_WINDOWS;
        for (int extra = 0; extra < 2; extra++)
            for (int side = 0; side < 2; side++) begin
                dnl_code  = 8;
                dnl_units = extra ? 0.75 : 0.5;
                run_case(side ? 196.5 / (TRACK_WINDOWS * WINDOW_S * (CODE_OFFSET + 8 + dnl_units))
                              : 187.5 / (TRACK_WINDOWS * WINDOW_S * (CODE_OFFSET + 7)),
                         ref_phases[extra * 4 + side * 2], vco_phases[extra + side], 0, 0.5);
            end
        dnl_code      = 99;
        dnl_units     = 0.0;
        after_windows = AFTER_WINDOWS;

        for (int duty = 0; duty < 6; duty++)
            for (int code = 0; code < 3; code++)
                for (int phase = 0; phase < 3; phase++)
                    run_case(1.0e7 / (CODE_OFFSET + duty_codes[code]),
                             ref_phases[phase * 3 + 1] * duties[duty] / 0.5,
                             vco_phases[(duty + code + phase) % 4], 0, duties[duty]);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
