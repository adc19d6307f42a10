// =============================================================================
// hybrid_loop.sv    Real-number model of the hybrid supply loop
// =============================================================================

`timescale 1ns / 1ps

module hybrid_loop (
    input  logic enable,
    input  real  iload,
    output real  vout,
    output real  lx,
    output real  i_ind,
    output real  i_lin,
    output real  i_sink,
    output real  in_n,
    output real  energy_in,
    output real  energy_out,
    output real  charge_ind,
    output real  charge_load,
    output logic ctrl,
    output logic p_on,
    output logic n_on,
    output logic idle,
    output logic tick
);

    localparam real PI    = 3.141592653589793;
    localparam real NEVER = 1.0e9;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // Each one can be replaced at run time by +name=value. iq_ua is the
    // measured quiescent current, which already holds the no-load standing
    // current that the model adds again, so light loads read a little low.

    real vin          = 1.8;     // V      input
    real vref         = 1.2;     // V      output set point
    real l_uh         = 22.0;    // uH     inductor
    real r_ind        = 6.91;    // ohm    inductor series, Q of 20 at 1 MHz
    real c_out_pf     = 500.0;   // pF     output, cap_cmim
    real c_lx_pf      = 12.0;    // pF     switch node
    real r_pmos       = 1.3;     // ohm    high-side switch
    real r_nmos       = 1.2;     // ohm    low-side switch
    real r_damp       = 400.0;   // ohm    damping switch, lx to vout
    real v_diode      = 0.7;     // V      switch body diodes
    real qg_pc        = 20.0;    // pC     gate charge of both switches per cycle
    real iq_ua        = 500.0;   // uA     bias from vin
    real gm_lo_ms     = 36.1;    // mS     output devices' gm at 0.5 mA linear
    real gm_hi_ms     = 58.3;    // mS     output devices' gm at 2 mA linear
    real k_gate       = 1.8;     // V/V    gate excursion over output excursion
    real lin_bw_mhz   = 40.0;    // MHz    coupling bandwidth
    real amp_zero_mhz = 1.0;     // MHz    amplifier integral corner
    real iq_noload_ma = 0.2;     // mA     standing current at no load
    real iq_slope     = 0.53;    // mA/mA  standing current over mean linear
    real iq_max_ma    = 1.5;     // mA     standing current ceiling
    real servo_us     = 0.75;    // us     standing-current servo
    real pass_max_ma  = 25.0;    // mA     pass current limit
    real sink_max_ma  = 4.0;     // mA     sink current limit
    real replica      = 200.0;   //        main over replica
    real cv_gain      = 1.0;     //        conveyor current gain
    real cv_ns        = 1.3;     // ns     conveyor tracking
    real cmp_rise_ua  = 9.85;    // uA     in_n trip, rising
    real cmp_fall_ua  = 2.71;    // uA     in_n trip, falling
    real cmp_rise_ns  = 4.9;     // ns     comparator delay, rising
    real cmp_fall_ns  = 5.8;     // ns     comparator delay, falling
    real sw_on_ns     = 2.5;     // ns     ctrl to P on
    real sw_off_ns    = 2.5;     // ns     ctrl to P off
    real dead_np_ns   = 0.6;     // ns     N off to P on
    real dead_pn_ns   = 1.9;     // ns     P off to N on, longest wait
    real zcd_ma       = 0.5;     // mA     inductor current that opens N
    real zcd_blank_ns = 10.0;    // ns     detector blanking after N on
    real step_ns      = 0.1;     // ns     step near switching events
    real coarse_ns    = 0.1;     // ns     step elsewhere

    task automatic take(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            value = given;
    endtask

    task automatic take_all();
        take("vin", vin);                   take("vref", vref);
        take("l_uh", l_uh);                 take("r_ind", r_ind);
        take("c_out_pf", c_out_pf);         take("c_lx_pf", c_lx_pf);
        take("r_pmos", r_pmos);             take("r_nmos", r_nmos);
        take("r_damp", r_damp);             take("v_diode", v_diode);
        take("qg_pc", qg_pc);               take("iq_ua", iq_ua);
        take("gm_lo_ms", gm_lo_ms);         take("gm_hi_ms", gm_hi_ms);
        take("k_gate", k_gate);             take("lin_bw_mhz", lin_bw_mhz);
        take("amp_zero_mhz", amp_zero_mhz); take("iq_noload_ma", iq_noload_ma);
        take("iq_slope", iq_slope);         take("iq_max_ma", iq_max_ma);
        take("servo_us", servo_us);         take("pass_max_ma", pass_max_ma);
        take("sink_max_ma", sink_max_ma);   take("replica", replica);
        take("cv_gain", cv_gain);           take("cv_ns", cv_ns);
        take("cmp_rise_ua", cmp_rise_ua);   take("cmp_fall_ua", cmp_fall_ua);
        take("cmp_rise_ns", cmp_rise_ns);   take("cmp_fall_ns", cmp_fall_ns);
        take("sw_on_ns", sw_on_ns);         take("sw_off_ns", sw_off_ns);
        take("dead_np_ns", dead_np_ns);     take("dead_pn_ns", dead_pn_ns);
        take("zcd_ma", zcd_ma);             take("zcd_blank_ns", zcd_blank_ns);
        take("step_ns", step_ns);           take("coarse_ns", coarse_ns);
    endtask

    // SI copies
    real l_h, c_out, c_lx, qg, iq_bias, tau_bw, w_amp, tau_servo, tau_cv;
    real i_pass_max, i_sink_max, i_trip_rise, i_trip_fall, i_zcd;
    real t_cmp_rise, t_cmp_fall, t_sw_on, t_sw_off, t_dead_np, t_dead_pn, t_blank;

    task automatic convert();
        l_h         = l_uh * 1e-6;
        c_out       = c_out_pf * 1e-12;
        c_lx        = c_lx_pf * 1e-12;
        qg          = qg_pc * 1e-12;
        iq_bias     = iq_ua * 1e-6;
        tau_bw      = 1.0 / (2.0 * PI * lin_bw_mhz * 1e6);
        w_amp       = 2.0 * PI * amp_zero_mhz * 1e6 * k_gate;
        tau_servo   = servo_us * 1e-6;
        tau_cv      = cv_ns * 1e-9;
        i_pass_max  = pass_max_ma * 1e-3;
        i_sink_max  = sink_max_ma * 1e-3;
        i_trip_rise = cmp_rise_ua * 1e-6;
        i_trip_fall = cmp_fall_ua * 1e-6;
        i_zcd       = zcd_ma * 1e-3;
        t_cmp_rise  = cmp_rise_ns * 1e-9;
        t_cmp_fall  = cmp_fall_ns * 1e-9;
        t_sw_on     = sw_on_ns * 1e-9;
        t_sw_off    = sw_off_ns * 1e-9;
        t_dead_np   = dead_np_ns * 1e-9;
        t_dead_pn   = dead_pn_ns * 1e-9;
        t_blank     = zcd_blank_ns * 1e-9;
    endtask

    // -------------------------------------------------------------------------
    // Linear stage
    // -------------------------------------------------------------------------
    // The devices' gm is interpolated in the linear current; the output
    // conductance above the amplifier's corner is k_gate times it.

    function real gm_at(input real current);
        real slope, gm;
        slope = (gm_hi_ms - gm_lo_ms) / 1.5e-3;
        gm    = gm_lo_ms + slope * (current - 0.5e-3);
        if (gm < 0.25 * gm_lo_ms) gm = 0.25 * gm_lo_ms;
        if (gm > 2.0 * gm_hi_ms)  gm = 2.0 * gm_hi_ms;
        return gm * 1e-3;
    endfunction

    function automatic real gout_at(input real current);
        return k_gate * gm_at(current);
    endfunction

    function real standing_at(input real mean_linear);
        real level;
        level = iq_noload_ma * 1e-3 + iq_slope * (mean_linear > 0.0 ? mean_linear : 0.0);
        return (level > iq_max_ma * 1e-3) ? iq_max_ma * 1e-3 : level;
    endfunction

    // sink current of the class-AB pair for a net current and standing level
    function real sink_of(input real net, input real standing, input real mean_linear);
        real product;
        product = standing * (standing + (mean_linear > 0.0 ? mean_linear : 0.0));
        return 0.5 * ($sqrt(net * net + 4.0 * product) - net);
    endfunction

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real t;
    real error_f, amp_state, mean_linear, standing, i_pass;
    bit  decision;
    bit  damp_on;
    bit  n_wait;
    real    t_n_on;
    longint t_ps;
    bit     running = 1'b0;

    // ctrl after the comparator delay, queued
    real queue_time [0:3];
    bit  queue_value[0:3];
    int  queue_count;

    // power stage events
    real p_on_due, p_off_due, n_off_due, n_on_due;
    bit  enable_prev;

    task queue_ctrl(input real when, input bit value);
        if (queue_count < 4) begin
            queue_time[queue_count]  = when;
            queue_value[queue_count] = value;
            queue_count++;
        end else
            $fatal(1, "hybrid_loop: comparator queue overflow at %g s", t);
    endtask

    task pop_ctrl();
        for (int index = 1; index < queue_count; index++) begin
            queue_time[index - 1]  = queue_time[index];
            queue_value[index - 1] = queue_value[index];
        end
        queue_count--;
    endtask

    // -------------------------------------------------------------------------
    // Power stage requests
    // -------------------------------------------------------------------------

    task request_on(input real when);
        p_off_due = NEVER;
        if (p_on)
            return;
        if (n_on) begin
            n_off_due = when + t_sw_on - t_dead_np;
            p_on_due  = when + t_sw_on;
        end else
            p_on_due = when + t_sw_on;
        n_on_due = NEVER;
        n_wait   = 1'b0;
    endtask

    task request_off(input real when);
        p_on_due  = NEVER;
        n_off_due = NEVER;
        if (p_on && p_off_due >= NEVER)
            p_off_due = when + t_sw_off;
    endtask

    task close_p();
        real lx_before;
        lx_before = lx;
        p_on      = 1'b1;
        n_on      = 1'b0;
        damp_on   = 1'b0;
        idle      = 1'b0;
        n_wait    = 1'b0;
        p_on_due  = NEVER;
        lx        = vin - i_ind * r_pmos;

        // switch node charge and both gates, from vin
        if (lx > lx_before)
            energy_in += vin * c_lx * (lx - lx_before);
        energy_in += vin * qg;
    endtask

    task open_p();
        p_on      = 1'b0;
        p_off_due = NEVER;
        n_wait    = 1'b1;
        n_on_due  = t + t_dead_pn;
    endtask

    task close_n();
        n_on     = 1'b1;
        n_wait   = 1'b0;
        n_on_due = NEVER;
        damp_on  = 1'b0;
        t_n_on   = t;
        lx       = -i_ind * r_nmos;
    endtask

    task open_n(input bit to_idle);
        n_on      = 1'b0;
        n_off_due = NEVER;
        if (to_idle) begin
            damp_on = 1'b1;
            idle    = 1'b1;
        end
    endtask

    // -------------------------------------------------------------------------
    // Time step
    // -------------------------------------------------------------------------

    function real next_due();
        real due;
        due = p_on_due;
        if (p_off_due < due) due = p_off_due;
        if (n_off_due < due) due = n_off_due;
        if (n_on_due < due)  due = n_on_due;
        if (queue_count > 0 && queue_time[0] < due) due = queue_time[0];
        return due;
    endfunction

    // The fine step holds while the switch node is free or N awaits its
    // turn-on, and every step is cut to land on the next event. 0.1 ns
    // resolves the 0.6 ns dead time and the lx slew; a 1 ns coarse step
    // between events moves fsw at 10 mA by about 1%.
    function real choose_step();
        real dt, due;
        bit  node_free;
        node_free = !p_on && !n_on && !damp_on;
        dt = (node_free || n_wait) ? step_ns * 1e-9 : coarse_ns * 1e-9;
        due = next_due();
        if (due - t < dt)
            dt = due - t;
        if (dt < 1e-12)
            dt = 1e-12;
        return dt;
    endfunction

    // -------------------------------------------------------------------------
    // One step of every block
    // -------------------------------------------------------------------------

    // decay factors of the first-order lags, kept while the step repeats
    real dt_cached = -1.0;
    real decay_damp, decay_bw, decay_servo, decay_cv;

    task advance(input real dt);
        real error, error_new, di_lin, lx_target, i_damp, in_n_old, in_n_target;
        real t_cross, ind_old;

        if (dt != dt_cached) begin
            decay_damp  = $exp(-dt / (r_damp * c_lx));
            decay_bw    = $exp(-dt / tau_bw);
            decay_servo = $exp(-dt / tau_servo);
            decay_cv    = $exp(-dt / tau_cv);
            dt_cached   = dt;
        end

        // inductor, with the switch node of the step's start
        ind_old = i_ind;
        if (p_on)
            i_ind += dt * (vin - vout - (r_ind + r_pmos) * i_ind) / l_h;
        else if (n_on)
            i_ind += dt * (-vout - (r_ind + r_nmos) * i_ind) / l_h;
        else
            i_ind += dt * (lx - vout - r_ind * i_ind) / l_h;

        // free switch node: slews on the inductor current, damped when idle
        i_damp = 0.0;
        if (p_on)
            lx = vin - i_ind * r_pmos;
        else if (n_on)
            lx = -i_ind * r_nmos;
        else begin
            if (damp_on) begin
                lx_target = vout - i_ind * r_damp;
                lx = lx_target + (lx - lx_target) * decay_damp;
                i_damp = (vout - lx) / r_damp;
            end else
                lx -= i_ind * dt / c_lx;
            if (lx < -v_diode)
                lx = -v_diode;
            if (lx > vin + v_diode) begin
                lx = vin + v_diode;
                energy_in += vin * i_ind * dt;
            end
        end

        // linear stage
        error       = vref - vout;
        error_new   = error + (error_f - error) * decay_bw;
        di_lin      = gm_at(i_lin) * (k_gate * (error_new - error_f) + w_amp * error * dt);
        error_f     = error_new;
        i_lin      += di_lin;
        if (i_lin > i_pass_max)  i_lin = i_pass_max;
        if (i_lin < -i_sink_max) i_lin = -i_sink_max;
        mean_linear = i_lin + (mean_linear - i_lin) * decay_servo;
        standing    = standing_at(mean_linear);
        i_sink      = sink_of(i_lin, standing, mean_linear);
        if (i_sink > i_sink_max) i_sink = i_sink_max;
        i_pass      = i_lin + i_sink;

        // output node
        vout += dt * (i_ind + i_lin - iload - i_damp) / c_out;

        // replica and conveyor
        in_n_old    = in_n;
        in_n_target = cv_gain * i_lin / replica;
        in_n        = in_n_target + (in_n - in_n_target) * decay_cv;

        // energy from vin, to the load
        if (p_on)
            energy_in += vin * i_ind * dt;
        energy_in   += vin * (iq_bias + i_pass) * dt;
        energy_out  += vout * iload * dt;
        charge_ind  += 0.5 * (ind_old + i_ind) * dt;
        charge_load += iload * dt;
        t_ps += longint'(dt * 1e12 + 0.5);
        t     = t_ps * 1e-12;

        // comparator decision, timed at the interpolated crossing
        if (!decision && in_n > i_trip_rise) begin
            t_cross  = t - dt * (in_n - i_trip_rise) / (in_n - in_n_old);
            decision = 1'b1;
            queue_ctrl(t_cross + t_cmp_rise, 1'b1);
        end else if (decision && in_n < i_trip_fall) begin
            t_cross  = t - dt * (in_n - i_trip_fall) / (in_n - in_n_old);
            decision = 1'b0;
            queue_ctrl(t_cross + t_cmp_fall, 1'b0);
        end

        // ctrl
        while (queue_count > 0 && queue_time[0] <= t + 1e-12) begin
            ctrl = queue_value[0];
            if (enable === 1'b1) begin
                if (ctrl) request_on(queue_time[0]);
                else      request_off(queue_time[0]);
            end
            pop_ctrl();
        end

        // enable: hold takes P off, release acts on a ctrl already high
        if (enable !== 1'b1 && enable_prev)
            request_off(t);
        if (enable === 1'b1 && !enable_prev && ctrl)
            request_on(t);
        enable_prev = (enable === 1'b1);

        // switch events
        if (n_off_due <= t + 1e-12) open_n(1'b0);
        if (p_on_due  <= t + 1e-12) close_p();
        if (p_off_due <= t + 1e-12) open_p();

        // N closes once lx is below ground or the dead time runs out
        if (n_wait && !p_on && (lx < 0.0 || n_on_due <= t + 1e-12))
            close_n();

        // zero-current detector
        if (n_on && t - t_n_on >= t_blank && i_ind < i_zcd)
            open_n(1'b1);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // The regulator starts at its set point carrying the load, switch idle.

    initial begin
        take_all();
        convert();

        t           = 0.0;
        t_ps        = 0;
        vout        = vref;
        lx          = vref;
        i_ind       = 0.0;
        i_lin       = iload;
        mean_linear = iload;
        standing    = standing_at(iload);
        i_sink      = sink_of(i_lin, standing, mean_linear);
        i_pass      = i_lin + i_sink;
        in_n        = cv_gain * i_lin / replica;
        error_f     = 0.0;
        decision    = 1'b0;
        ctrl        = 1'b0;
        p_on        = 1'b0;
        n_on        = 1'b0;
        idle        = 1'b1;
        damp_on     = 1'b1;
        n_wait      = 1'b0;
        t_n_on      = 0.0;
        queue_count = 0;
        p_on_due    = NEVER;
        p_off_due   = NEVER;
        n_off_due   = NEVER;
        n_on_due    = NEVER;
        enable_prev = 1'b0;
        tick        = 1'b0;
        energy_in   = 0.0;
        energy_out  = 0.0;
        charge_ind  = 0.0;
        charge_load = 0.0;

        running = 1'b1;
        forever begin
            longint dt_ps;
            dt_ps = longint'(choose_step() * 1e12 + 0.5);
            if (dt_ps < 1) dt_ps = 1;
            #(dt_ps * 1e-3);
            step_to_now();
        end
    end

    // An enable edge cuts the step short, so that hold and release act at
    // their own time and not at the next step.
    always @(enable)
        if (running)
            step_to_now();

    task step_to_now();
        longint now_ps;
        now_ps = longint'($realtime * 1e3 + 0.5);
        if (now_ps > t_ps) begin
            advance((now_ps - t_ps) * 1e-12);
            if (vout != vout || i_ind != i_ind || i_lin != i_lin)
                $fatal(1, "hybrid_loop: NaN at %g s", t);
            tick = ~tick;
        end else if (enable_prev != (enable === 1'b1))
            advance(0.0);
    endtask

endmodule
