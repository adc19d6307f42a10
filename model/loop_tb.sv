// =============================================================================
// loop_tb.sv    Steady load run of the loop model
// =============================================================================

`timescale 1ns / 1ps

module loop_tb;

    real  iload_target = 0.010;   // A      plateau load
    real  start_us     = 2.0;     // us     no-load start
    real  edge_us      = 1.0;     // us     load edge
    real  settle_us    = 3.5;     // us     plateau before the window
    real  window_us    = 2.0;     // us     shortest window
    real  window_max   = 20.0;    // us     longest window
    real  periods      = 8.0;     //        whole periods in the window
    real  idle_ok      = 0.0;     //        1 accepts a window without edges

    logic enable = 1'b1;
    real  load   = 0.0;
    real  vout, lx, i_ind, i_lin, i_sink, in_n;
    real  energy_in, energy_out, charge_ind, charge_load;
    logic ctrl, p_on, n_on, idle, tick;

    hybrid_loop model (
        .enable      (enable),
        .iload       (load),
        .*
    );

    loop_measure meter ();

    // -------------------------------------------------------------------------
    // Load and samples
    // -------------------------------------------------------------------------

    bit window_open = 1'b0;

    always @(tick) begin
        real now_us;
        now_us = $realtime * 1e-3;
        if (now_us <= start_us)
            load = 0.0;
        else if (now_us < start_us + edge_us)
            load = iload_target * (now_us - start_us) / edge_us;
        else
            load = iload_target;

        if (window_open) begin
            meter.sample($realtime * 1e-9, vout, lx, i_lin, energy_in, energy_out,
                         charge_ind, charge_load);
        end
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        real given, t_window;

        if ($value$plusargs("iload=%f", given))     iload_target = given;
        if ($value$plusargs("start_us=%f", given))  start_us     = given;
        if ($value$plusargs("settle_us=%f", given)) settle_us    = given;
        if ($value$plusargs("window_us=%f", given)) window_us    = given;
        if ($value$plusargs("periods=%f", given))   periods      = given;
        if ($value$plusargs("idle_ok=%f", given))   idle_ok      = given;

        // Edges are counted midway between vout and vin, because the damping
        // switch takes an idle lx up to vout.
        #((start_us + edge_us + settle_us) * 1e3);
        meter.open(0.5 * (model.vin + model.vref),
                   model.replica * model.i_trip_rise / model.cv_gain,
                   model.replica * model.i_trip_fall / model.cv_gain);
        window_open = 1'b1;
        t_window    = $realtime;

        // the window closes on whole periods or at its longest; an idle one
        // closes at its shortest
        #(window_us * 1e3);
        while (meter.edges < periods + 1 && $realtime - t_window < window_max * 1e3
               && !(idle_ok != 0.0 && meter.edges == 0))
            #10;
        window_open = 1'b0;
        meter.close(idle_ok != 0.0);

        $display("vin_v = %.3f", model.vin);
        $display("iload_ma = %.3f", 1e3 * iload_target);
        $display("gout_lo_ms = %.1f", 1e3 * model.gout_at(0.5e-3));
        $display("gout_hi_ms = %.1f", 1e3 * model.gout_at(2.0e-3));
        $display("edges = %0d", meter.edges);
        $display("window_us = %.3f", meter.span_us);
        if (meter.failed)
            $fatal(1, "loop_tb: %s", meter.reason);

        $display("fsw_mhz = %.3f", meter.fsw_mhz);
        $display("eta_pct = %.2f", meter.eta_pct);
        $display("share_pct = %.2f", meter.share_pct);
        $display("vpp_mv = %.2f", meter.vpp_mv);
        $display("vmean_v = %.5f", meter.vmean_v);
        $display("pin_mw = %.4f", meter.pin_mw);
        $display("pout_mw = %.4f", meter.pout_mw);
        $display("ilin_min_ma = %.3f", meter.ilin_min_ma);
        $display("ilin_max_ma = %.3f", meter.ilin_max_ma);
        $display("delay_rise_ns = %.2f", meter.delay_rise_ns);
        $display("delay_fall_ns = %.2f", meter.delay_fall_ns);
        $finish;
    end

endmodule
