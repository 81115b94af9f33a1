// dobrix analog top, real-number model

`timescale 1ns / 1ps

module dobrix_analog (
    input  logic       REF_IN,
    output logic       CLK_OUT,
    output logic       REF_CLK,
    output logic       FB_CLK,
    output logic       CNT_CLK,
    output logic       MON_LO,
    output logic       MON_HI,
    output logic       SLIP_UP,
    output logic       SLIP_DN,
    input  logic [2:0] BAND,
    input  logic [1:0] NSEL,
    input  logic [1:0] ICP,
    input  logic       PRESET,
    input  logic       EN
);

`include "dobrix_params.svh"

    // Blocks outside the loop fit, at their nominal figures
    localparam real SLIP_THRESHOLD_S       = 950e-12;
    localparam real SLIP_CLOCK_TO_OUTPUT_S = 150e-12;
    localparam real OUTPUT_DUTY            = 0.5;
    localparam real MONITOR_TAU_S          = 248e-9;
    localparam real MONITOR_DECISION_S     = 4.7e-9;
    localparam real MONITOR_LOW            = 0.45;
    localparam real MONITOR_HIGH           = 0.55;

    localparam real NS = 1e-9;

    // Take $realtime into a variable first: a product of $realtime and a constant comes out in whole time units in
    // Verilator
    function automatic real now_s();
        real ns;
        ns = $realtime;
        return ns * NS;
    endfunction

    function automatic int ratio_of(input logic [1:0] code);
        case (code)
            2'b00:   return 8;
            2'b01:   return 10;
            default: return 12;
        endcase
    endfunction

    // Ring frequency: the band's monotone cubic, flat beyond its ends
    function automatic real ring_hz(input int band, input real vctrl);
        int  first, last, low, high, middle;
        real width, s, y0, y1, d0, d1;
        first = band_first[band];
        last  = first + band_points[band] - 1;
        if (band_points[band] == 0)
            return 0.0;
        if (vctrl <= tuning_vctrl[first])
            return tuning_hz[first];
        if (vctrl >= tuning_vctrl[last])
            return tuning_hz[last];
        low  = first;
        high = last;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (tuning_vctrl[middle] <= vctrl)
                low = middle;
            else
                high = middle;
        end
        width = tuning_vctrl[high] - tuning_vctrl[low];
        s  = (vctrl - tuning_vctrl[low]) / width;
        y0 = tuning_hz[low];
        y1 = tuning_hz[high];
        d0 = tuning_slope[low] * width;
        d1 = tuning_slope[high] * width;
        return (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s) * y0 + s * (1.0 - s) * (1.0 - s) * d0
               + s * s * (3.0 - 2.0 * s) * y1 + s * s * (s - 1.0) * d1;
    endfunction

    // Pump current of one side, linear between the swept control voltages
    function automatic real pump_a(input int code, input real vctrl, input bit up_side);
        int  low;
        real fraction, a, b;
        low = 0;
        if (vctrl <= pump_vctrl[0])
            return up_side ? pump_up_a[code * PUMP_POINTS] : pump_down_a[code * PUMP_POINTS];
        if (vctrl >= pump_vctrl[PUMP_POINTS - 1])
            return up_side ? pump_up_a[code * PUMP_POINTS + PUMP_POINTS - 1]
                           : pump_down_a[code * PUMP_POINTS + PUMP_POINTS - 1];
        while (pump_vctrl[low + 1] < vctrl)
            low = low + 1;
        fraction = (vctrl - pump_vctrl[low]) / (pump_vctrl[low + 1] - pump_vctrl[low]);
        a = up_side ? pump_up_a[code * PUMP_POINTS + low] : pump_down_a[code * PUMP_POINTS + low];
        b = up_side ? pump_up_a[code * PUMP_POINTS + low + 1] : pump_down_a[code * PUMP_POINTS + low + 1];
        return a + fraction * (b - a);
    endfunction

    initial
        load_tables();

    // Model state
    real v1, v2, last_s, phase;
    real piece_charge, piece_difference, piece_final, piece_current, piece_tau;
    bit  running, enabled, held, in_high, bias_waiting, reset_pending, up, down;
    bit  ref_seen, fb_seen, outside_table;
    int  band_now, code_now, ratio_now, divider_count;
    int  token, bias_token, reset_token;
    int  wake, bias_wake, reset_wake;
    logic [1:0] quarter;
    real wake_delay_ns, feedback_delay_ns;
    logic feedback_level;
    logic ref_det, fb_det;
    event wake_request, bias_request, reset_request, feedback_request;

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        last_s = 0.0;
        phase = 0.0;
        token = 0;
        CLK_OUT = 1'b0;
        CNT_CLK = 1'b0;
        FB_CLK = 1'b0;
        fb_det = 1'b0;
        quarter = '0;
        ratio_now = 10;
        in_high = 1'b1;
    end

    // Filter over one piece of constant pump current, as in the Python loop model
    function automatic void start_piece(input real current);
        piece_current    = current;
        piece_tau        = RESISTANCE_OHM * C1_F * C2_F / (C1_F + C2_F);
        piece_charge     = C1_F * v1 + C2_F * v2;
        piece_difference = v2 - v1;
        piece_final      = current * piece_tau / C2_F;
    endfunction

    function automatic real piece_u(input real t);
        return piece_final + (piece_difference - piece_final) * $exp(-t / piece_tau);
    endfunction

    function automatic real v2_at(input real t);
        return (piece_charge + piece_current * t + C1_F * piece_u(t)) / (C1_F + C2_F);
    endfunction

    function automatic real v1_at(input real t);
        return (piece_charge + piece_current * t - C2_F * piece_u(t)) / (C1_F + C2_F);
    endfunction

    // Ring cycles over [0, t] of the piece, by Simpson's rule
    function automatic real cycles_in(input real t);
        return t / 6.0 * (ring_hz(band_now, v2_at(0.0)) + 4.0 * ring_hz(band_now, v2_at(t / 2.0))
                          + ring_hz(band_now, v2_at(t)));
    endfunction

    // Time at which the ring has run the given cycles more, by Newton's method
    function automatic real time_to(input real cycles);
        real t, step, rate;
        rate = ring_hz(band_now, v2_at(0.0));
        t = cycles / rate;
        for (int i = 0; i < 40; i++) begin
            rate = ring_hz(band_now, v2_at(t));
            step = (cycles_in(t) - cycles) / rate;
            t = t - step;
            if (t < 0.0)
                t = 0.0;
            if (step < 1e-16 && step > -1e-16)
                break;
        end
        return t;
    endfunction

    function automatic real pump_now();
        real current;
        current = 0.0;
        if (running && !held) begin
            if (up)
                current = current + pump_a(code_now, v2, 1'b1);
            if (down)
                current = current - pump_a(code_now, v2, 1'b0);
        end
        return current;
    endfunction

    // Bring the filter and the ring's phase to the present time
    function automatic void advance();
        real t;
        t = now_s() - last_s;
        if (t > 0.0) begin
            if (running)
                phase = phase + cycles_in(t);
            v1 = v1_at(t);
            v2 = v2_at(t);
            if (held) begin
                v1 = PRESET_V;
                v2 = PRESET_V;
            end
            last_s = now_s();
        end
    endfunction

    // Start the next piece and schedule the ring's next edge from it
    function automatic void settle();
        real remaining;
        start_piece(pump_now());
        token = token + 1;
        if (running && band_points[band_now] > 0) begin
            remaining = (in_high ? OUTPUT_DUTY : 1.0) - phase;
            wake_delay_ns = remaining > 0.0 ? time_to(remaining) / NS : 0.0;
            -> wake_request;
            check_table();
        end
    endfunction

    function automatic void check_table();
        int  first, last;
        bit  outside;
        first = band_first[band_now];
        last  = first + band_points[band_now] - 1;
        outside = !held && (v2 < tuning_vctrl[first] - 1e-6 || v2 > tuning_vctrl[last] + 1e-6);
        if (outside && !outside_table)
            $display("dobrix_analog: warning at %0.3f ns: control node %0.4f V is outside band %0d's table (%0.4f to %0.4f V), the ring holds %0.2f MHz",
                     $realtime, v2, band_now, tuning_vctrl[first], tuning_vctrl[last], ring_hz(band_now, v2) / 1e6);
        outside_table = outside;
    endfunction

    // Detector
    function automatic void both_high();
        if (up && down && !reset_pending) begin
            reset_pending = 1'b1;
            reset_token = reset_token + 1;
            -> reset_request;
        end
    endfunction

    function automatic void ring_edge();
        if (in_high) begin
            in_high = 1'b0;
            CLK_OUT = 1'b0;
        end else begin
            phase = phase - 1.0;
            in_high = 1'b1;
            CLK_OUT = 1'b1;

            // Count VCO/4 and divide by N
            quarter = quarter + 2'd1;
            if (quarter == 2'd0)
                CNT_CLK = 1'b1;
            else if (quarter == 2'd2)
                CNT_CLK = 1'b0;
            divider_count = divider_count + 1;
            if (divider_count >= ratio_now) begin
                divider_count = 0;
                send_feedback(1'b1);
            end else if (divider_count == ratio_now / 2) begin
                send_feedback(1'b0);
            end
        end
    endfunction

    function automatic void send_feedback(input logic level);
        case (ratio_now)
            8:       feedback_delay_ns = DIVIDER_DELAY_N8_S / NS;
            10:      feedback_delay_ns = DIVIDER_DELAY_N10_S / NS;
            default: feedback_delay_ns = DIVIDER_DELAY_N12_S / NS;
        endcase
        feedback_level = level;
        -> feedback_request;
    endfunction

    function automatic void start_ring();
        running = 1'b1;
        phase = 0.0;
        in_high = 1'b1;
        CLK_OUT = 1'b1;
        quarter = '0;
        divider_count = 0;
    endfunction

    // EN low stops the ring low and holds the divider at zero
    function automatic void stop_ring();
        running = 1'b0;
        CLK_OUT = 1'b0;
        CNT_CLK = 1'b0;
        outside_table = 1'b0;
        send_feedback(1'b0);
    endfunction

    // Every change of the loop passes through this one process
    always @(wake or reset_wake or bias_wake or ref_det or fb_det or EN or BAND or NSEL or ICP or PRESET) begin
        advance();

        if (running && wake == token)
            ring_edge();
        if (reset_pending && reset_wake == reset_token) begin
            up = 1'b0;
            down = 1'b0;
            reset_pending = 1'b0;
        end
        if (fb_det === 1'b1 && !fb_seen && !reset_pending && !down) begin
            down = 1'b1;
            both_high();
        end
        fb_seen = fb_det === 1'b1;
        if (ref_det === 1'b1 && !ref_seen && !reset_pending && !up) begin
            up = 1'b1;
            both_high();
        end
        ref_seen = ref_det === 1'b1;

        // Bias start after EN, ring off at once without it
        if (EN === 1'b1 && !enabled) begin
            enabled = 1'b1;
            bias_waiting = 1'b1;
            bias_token = bias_token + 1;
            -> bias_request;
        end else if (EN !== 1'b1 && enabled) begin
            enabled = 1'b0;
            bias_waiting = 1'b0;
            bias_token = bias_token + 1;
            stop_ring();
        end
        if (bias_waiting && bias_wake == bias_token) begin
            bias_waiting = 1'b0;
            start_ring();
        end

        // Controls, and the preset divider, which runs only with EN
        band_now  = int'(BAND);
        code_now  = int'(ICP);
        ratio_now = ratio_of(NSEL);
        held = PRESET === 1'b1 && enabled;
        if (held) begin
            v1 = PRESET_V;
            v2 = PRESET_V;
        end

        settle();
    end

    // Timers. Each wait runs in a process of its own, because an intra-assignment delay that is scheduled again
    // while pending keeps only one of the two in one of the simulators.
    /* verilator lint_off ZERODLY */
    task automatic wake_after(input int mine, input real delay_ns);
        #(delay_ns) wake = mine;
    endtask

    task automatic bias_after(input int mine);
        #(BIAS_START_S / NS) bias_wake = mine;
    endtask

    task automatic reset_after(input int mine);
        #(OVERLAP_S / NS) reset_wake = mine;
    endtask

    task automatic feedback_after(input logic level, input real delay_ns);
        #(delay_ns);
        fb_det = level;
        FB_CLK = level;
    endtask

    /* verilator lint_on ZERODLY */

    always @(wake_request)
        fork
            wake_after(token, wake_delay_ns);
        join_none

    always @(bias_request)
        fork
            bias_after(bias_token);
        join_none

    always @(reset_request)
        fork
            reset_after(reset_token);
        join_none

    always @(feedback_request)
        fork
            feedback_after(feedback_level, feedback_delay_ns);
        join_none

    // Reference buffer: REF at the detector is gated by EN, REF_CLK is not
    assign #(REFERENCE_DELAY_S / NS) REF_CLK = REF_IN;
    assign #(REFERENCE_DELAY_S / NS) ref_det = REF_IN === 1'b1 && EN === 1'b1;

    // Slip detector: UP at the delayed reference edge, DN at the delayed feedback edge
    localparam real PROBE_NS = (SLIP_THRESHOLD_S + OVERLAP_S) / NS;

    initial begin
        SLIP_UP = 1'b0;
        SLIP_DN = 1'b0;
    end

    /* verilator lint_off ZERODLY */
    task automatic probe_up();
        logic level;
        #(PROBE_NS);
        level = up;
        #(SLIP_CLOCK_TO_OUTPUT_S / NS) SLIP_UP = level;
    endtask

    task automatic probe_down();
        logic level;
        #(PROBE_NS);
        level = down;
        #(SLIP_CLOCK_TO_OUTPUT_S / NS) SLIP_DN = level;
    endtask
    /* verilator lint_on ZERODLY */

    always @(posedge ref_det)
        fork
            probe_up();
        join_none

    always @(posedge fb_det)
        fork
            probe_down();
        join_none

    // Duty-cycle monitor: the output's average against 45 % and 55 % of vdd, decided at REF_CLK
    real monitor_average, monitor_high_s, monitor_from_s, monitor_last_s;
    bit  monitor_clock, monitor_ref;
    logic monitor_lo, monitor_hi;
    event decision;

    initial begin
        monitor_average = 0.0;
        monitor_high_s = 0.0;
        monitor_last_s = 0.0;
        MON_LO = 1'b0;
        MON_HI = 1'b0;
    end

    always @(CLK_OUT or REF_CLK) begin
        real t, span, level;
        t = now_s();
        if ((CLK_OUT === 1'b1) != monitor_clock) begin
            if (monitor_clock)
                monitor_high_s = monitor_high_s + t - monitor_from_s;
            monitor_from_s = t;
            monitor_clock = CLK_OUT === 1'b1;
        end
        if (REF_CLK === 1'b1 && !monitor_ref) begin
            if (monitor_clock) begin
                monitor_high_s = monitor_high_s + t - monitor_from_s;
                monitor_from_s = t;
            end
            span = t - monitor_last_s;
            if (span > 0.0) begin
                level = VDD_V * monitor_high_s / span;
                monitor_average = level + (monitor_average - level) * $exp(-span / MONITOR_TAU_S);
            end
            monitor_high_s = 0.0;
            monitor_last_s = t;
            if (EN === 1'b1) begin
                monitor_lo = monitor_average > MONITOR_LOW * VDD_V;
                monitor_hi = monitor_average > MONITOR_HIGH * VDD_V;
                -> decision;
            end
        end
        monitor_ref = REF_CLK === 1'b1;
    end

    task automatic decide(input logic low, input logic high);
        #(MONITOR_DECISION_S / NS);
        MON_LO = low;
        MON_HI = high;
    endtask

    always @(decision)
        fork
            decide(monitor_lo, monitor_hi);
        join_none

    // Reference period against the reach of the band table at N
    real reference_last_s;
    bit  reference_reached;

    initial begin
        reference_last_s = -1.0;
        reference_reached = 1'b1;
    end

    function automatic bit reachable(input real hz);
        for (int band = 0; band < 8; band++)
            if (band_points[band] > 0 && hz >= tuning_hz[band_first[band]]
                && hz <= tuning_hz[band_first[band] + band_points[band] - 1])
                return 1'b1;
        return 1'b0;
    endfunction

    always @(posedge REF_IN) begin
        real t, target;
        bit  reached;
        t = now_s();
        if (reference_last_s >= 0.0) begin
            target = ratio_of(NSEL) / (t - reference_last_s);
            reached = reachable(target);
            if (!reached && reference_reached)
                $display("dobrix_analog: warning at %0.3f ns: reference period %0.3f ns asks for %0.2f MHz at N = %0d, which no band's table holds",
                         $realtime, (t - reference_last_s) / NS, target / 1e6, ratio_of(NSEL));
            reference_reached = reached;
        end
        reference_last_s = t;
    end

    always @(NSEL)
        if (NSEL === 2'b11)
            $display("dobrix_analog: warning at %0.3f ns: NSEL 11 selects no ratio, the divider is taken as /12", $realtime);

endmodule
