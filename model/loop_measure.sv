// =============================================================================
// loop_measure.sv    Window and plateau measurements of the loop
// =============================================================================

`timescale 1ns / 1ps

module loop_measure;

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------

    real   fsw_mhz;
    real   eta_pct;
    real   vpp_mv;
    real   vmean_v;
    real   share_pct;
    real   pin_mw;
    real   pout_mw;
    real   ilin_min_ma;
    real   ilin_max_ma;
    real   delay_rise_ns;
    real   delay_fall_ns;
    int    edges;
    real   span_us;
    bit    failed;
    string reason;

    // -------------------------------------------------------------------------
    // Window state
    // -------------------------------------------------------------------------

    real level, linear_rise, linear_fall;
    bit  started, have_previous, bad_sample;
    real t_open;
    real t_prev, v_prev, lx_prev, lin_prev, ein_prev, eout_prev, qind_prev, qload_prev;
    real vint;
    real v_min, v_max, lin_min, lin_max;

    // cumulative values at the first and last rising edge
    real t_first, ein_first, eout_first, qind_first, qload_first, vint_first;
    real t_last,  ein_last,  eout_last,  qind_last,  qload_last,  vint_last;

    // values at the window's ends, for a window without edges
    real ein_open, eout_open, qind_open, qload_open;

    // threshold crossings of the linear current awaiting their lx edge
    real rise_pending, fall_pending;
    real rise_sum, fall_sum;
    int  rise_count, fall_count;

    localparam real NONE = -1.0;

    function automatic real between(input real a, input real b, input real fraction);
        return a + (b - a) * fraction;
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    task automatic open(input real edge_level, input real trip_rise, input real trip_fall);
        level         = edge_level;
        linear_rise   = trip_rise;
        linear_fall   = trip_fall;
        started       = 1'b0;
        have_previous = 1'b0;
        bad_sample    = 1'b0;
        edges         = 0;
        vint          = 0.0;
        rise_pending  = NONE;
        fall_pending  = NONE;
        rise_sum      = 0.0;
        fall_sum      = 0.0;
        rise_count    = 0;
        fall_count    = 0;
        failed        = 1'b0;
        reason        = "";
    endtask

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    // Times in seconds, energies in joules, charges in coulombs. Edges and
    // crossings are interpolated between samples.

    task automatic sample(input real t, input real vout, input real lx, input real linear,
                          input real energy_in, input real energy_out,
                          input real charge_ind, input real charge_load);
        real fraction, t_edge;

        if (is_nan(t) || is_nan(vout) || is_nan(lx) || is_nan(linear) || is_nan(energy_in)
                || is_nan(energy_out) || is_nan(charge_ind) || is_nan(charge_load))
            bad_sample = 1'b1;

        if (!have_previous) begin
            t_open     = t;
            ein_open   = energy_in;
            eout_open  = energy_out;
            qind_open  = charge_ind;
            qload_open = charge_load;
            v_min      = vout;
            v_max      = vout;
            lin_min    = linear;
            lin_max    = linear;
        end else begin
            vint += 0.5 * (v_prev + vout) * (t - t_prev);

            // linear current crossing its trip levels
            if (lin_prev <= linear_rise && linear > linear_rise) begin
                fraction     = (linear_rise - lin_prev) / (linear - lin_prev);
                rise_pending = between(t_prev, t, fraction);
            end
            if (lin_prev >= linear_fall && linear < linear_fall) begin
                fraction     = (lin_prev - linear_fall) / (lin_prev - linear);
                fall_pending = between(t_prev, t, fraction);
            end

            // lx rising edge
            if (lx_prev <= level && lx > level) begin
                fraction = (level - lx_prev) / (lx - lx_prev);
                t_edge   = between(t_prev, t, fraction);
                t_last      = t_edge;
                ein_last    = between(ein_prev, energy_in, fraction);
                eout_last   = between(eout_prev, energy_out, fraction);
                qind_last   = between(qind_prev, charge_ind, fraction);
                qload_last  = between(qload_prev, charge_load, fraction);
                vint_last   = vint - 0.5 * (1.0 - fraction) * (t - t_prev) * (between(v_prev, vout, fraction) + vout);
                if (edges == 0) begin
                    t_first     = t_last;
                    ein_first   = ein_last;
                    eout_first  = eout_last;
                    qind_first  = qind_last;
                    qload_first = qload_last;
                    vint_first  = vint_last;
                end
                edges++;
                if (rise_pending != NONE) begin
                    rise_sum += t_edge - rise_pending;
                    rise_count++;
                    rise_pending = NONE;
                end
            end

            // lx falling edge
            if (lx_prev >= level && lx < level) begin
                fraction = (lx_prev - level) / (lx_prev - lx);
                t_edge   = between(t_prev, t, fraction);
                if (fall_pending != NONE) begin
                    fall_sum += t_edge - fall_pending;
                    fall_count++;
                    fall_pending = NONE;
                end
            end

            if (vout < v_min)     v_min   = vout;
            if (vout > v_max)     v_max   = vout;
            if (linear < lin_min) lin_min = linear;
            if (linear > lin_max) lin_max = linear;
        end

        have_previous = 1'b1;
        t_prev     = t;
        v_prev     = vout;
        lx_prev    = lx;
        lin_prev   = linear;
        ein_prev   = energy_in;
        eout_prev  = energy_out;
        qind_prev  = charge_ind;
        qload_prev = charge_load;
    endtask

    // -------------------------------------------------------------------------
    // Window figures
    // -------------------------------------------------------------------------
    // Frequency, efficiency, share and mean come from whole periods between
    // the first and last rising edge. A window without edges is accepted
    // only with idle_ok, and then spans the whole window.

    task automatic close(input bit idle_ok);
        real span, energy_in, energy_out, charge_ind, charge_load;

        span_us       = 0.0;
        fsw_mhz       = 0.0;
        delay_rise_ns = (rise_count > 0) ? 1e9 * rise_sum / rise_count : 0.0;
        delay_fall_ns = (fall_count > 0) ? 1e9 * fall_sum / fall_count : 0.0;

        if (bad_sample) begin
            failed = 1'b1;
            reason = "NaN in a sample";
            return;
        end
        if (!have_previous || t_prev <= t_open) begin
            failed = 1'b1;
            reason = "empty window";
            return;
        end

        if (edges >= 2) begin
            span        = t_last - t_first;
            fsw_mhz     = 1e-6 * (edges - 1) / span;
            energy_in   = ein_last - ein_first;
            energy_out  = eout_last - eout_first;
            charge_ind  = qind_last - qind_first;
            charge_load = qload_last - qload_first;
            vmean_v     = (vint_last - vint_first) / span;
        end else if (edges == 0 && idle_ok) begin
            span        = t_prev - t_open;
            energy_in   = ein_prev - ein_open;
            energy_out  = eout_prev - eout_open;
            charge_ind  = qind_prev - qind_open;
            charge_load = qload_prev - qload_open;
            vmean_v     = vint / span;
        end else begin
            failed = 1'b1;
            reason = (edges == 0) ? "no lx rising edge" : "one lx rising edge, no whole period";
            return;
        end

        span_us     = 1e6 * span;
        eta_pct     = 100.0 * energy_out / energy_in;
        share_pct   = 100.0 * charge_ind / charge_load;
        pin_mw      = 1e3 * energy_in / span;
        pout_mw     = 1e3 * energy_out / span;
        vpp_mv      = 1e3 * (v_max - v_min);
        ilin_min_ma = 1e3 * lin_min;
        ilin_max_ma = 1e3 * lin_max;

        if (energy_in <= 0.0 || is_nan(eta_pct) || is_nan(vmean_v)) begin
            failed = 1'b1;
            reason = "no input energy in the window";
        end
    endtask

    // -------------------------------------------------------------------------
    // Plateaus
    // -------------------------------------------------------------------------
    // A plateau runs from its load edge to its end. Its low and high points
    // cover all of it; its mean and ripple cover the window at its end.

    real plateau_mean_v;
    real plateau_vpp_mv;
    real plateau_low_v;
    real plateau_high_v;

    bit  plateau_started, plateau_in_window, plateau_bad;
    real plateau_t_prev, plateau_v_prev, plateau_vint, plateau_span;
    real plateau_window_low, plateau_window_high;

    task automatic plateau_open();
        plateau_started   = 1'b0;
        plateau_in_window = 1'b0;
        plateau_bad       = 1'b0;
        plateau_vint      = 0.0;
        plateau_span      = 0.0;
        failed            = 1'b0;
        reason            = "";
    endtask

    task automatic plateau_sample(input real t, input real vout, input bit in_window);
        if (is_nan(t) || is_nan(vout))
            plateau_bad = 1'b1;

        if (!plateau_started) begin
            plateau_low_v  = vout;
            plateau_high_v = vout;
        end
        if (vout < plateau_low_v)  plateau_low_v  = vout;
        if (vout > plateau_high_v) plateau_high_v = vout;

        if (in_window) begin
            if (!plateau_in_window) begin
                plateau_window_low  = vout;
                plateau_window_high = vout;
            end else begin
                plateau_vint += 0.5 * (plateau_v_prev + vout) * (t - plateau_t_prev);
                plateau_span += t - plateau_t_prev;
            end
            if (vout < plateau_window_low)  plateau_window_low  = vout;
            if (vout > plateau_window_high) plateau_window_high = vout;
            plateau_in_window = 1'b1;
        end

        plateau_started = 1'b1;
        plateau_t_prev  = t;
        plateau_v_prev  = vout;
    endtask

    task automatic plateau_close();
        if (plateau_bad) begin
            failed = 1'b1;
            reason = "NaN in a plateau sample";
        end else if (plateau_span <= 0.0) begin
            failed = 1'b1;
            reason = "plateau without a window";
        end else begin
            plateau_mean_v = plateau_vint / plateau_span;
            plateau_vpp_mv = 1e3 * (plateau_window_high - plateau_window_low);
        end
    endtask

    // -------------------------------------------------------------------------
    // Worst of a set
    // -------------------------------------------------------------------------
    // worst_signed keeps the sign of the larger magnitude; a first value
    // replaces the NaN that a worst starts from.

    function automatic real worst_signed(input real worst, input real candidate);
        if (is_nan(worst))
            return candidate;
        return ((candidate < 0.0 ? -candidate : candidate) > (worst < 0.0 ? -worst : worst))
               ? candidate : worst;
    endfunction

    function automatic real worst_max(input real worst, input real candidate);
        if (is_nan(worst))
            return candidate;
        return (candidate > worst) ? candidate : worst;
    endfunction

endmodule
