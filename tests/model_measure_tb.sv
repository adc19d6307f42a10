// =============================================================================
// model_measure_tb.sv    Known-answer tests of the model's measurements
// =============================================================================

`timescale 1ns / 1ps

module model_measure_tb;

    loop_measure meter ();

    int  checks   = 0;
    int  failures = 0;
    real nan;

    task automatic expect_near(input string name, input real value, input real wanted,
                               input real tolerance);
        checks++;
        if (!(value >= wanted - tolerance && value <= wanted + tolerance)) begin
            failures++;
            $display("%s = %g, expected %g +- %g", name, value, wanted, tolerance);
        end
    endtask

    task automatic expect_bit(input string name, input bit value, input bit wanted);
        checks++;
        if (value !== wanted) begin
            failures++;
            $display("%s = %b, expected %b (%s)", name, value, wanted, meter.reason);
        end
    endtask

    // -------------------------------------------------------------------------
    // Synthetic loop
    // -------------------------------------------------------------------------
    // The linear current is a 5 MHz triangle from 0.2 to 2.8 mA. lx starts
    // rising 9 ns after it crosses 2 mA upward and starts falling 12 ns
    // after it crosses 0.5 mA downward, with 2 ns ramps between 0 and 1.8 V.
    // Input power is 20 mW while lx is high and 10 mW while it is low, and
    // output power is 12 mW, so only whole periods give the known ratio.

    localparam real PERIOD  = 200e-9;
    localparam real RAMP    = 2e-9;
    localparam real HIGH    = 1.8;
    localparam real LEVEL   = 1.5;
    localparam real UP_AT   = 69.230769230769e-9 + 9e-9;
    localparam real DOWN_AT = 188.461538461538e-9 + 12e-9 - PERIOD;

    function automatic real phase_of(input real t);
        return t - PERIOD * $floor(t / PERIOD);
    endfunction

    function automatic real linear_at(input real t);
        real phase;
        phase = phase_of(t);
        return (phase < 100e-9) ? 0.2e-3 + 2.6e-3 * phase / 100e-9
                                : 2.8e-3 - 2.6e-3 * (phase - 100e-9) / 100e-9;
    endfunction

    function automatic real lx_at(input real t);
        real phase;
        phase = phase_of(t);
        if (phase >= UP_AT)
            return (phase - UP_AT < RAMP) ? HIGH * (phase - UP_AT) / RAMP : HIGH;
        if (phase < DOWN_AT)
            return HIGH;
        return (phase - DOWN_AT < RAMP) ? HIGH * (1.0 - (phase - DOWN_AT) / RAMP) : 0.0;
    endfunction

    function automatic bit high_at(input real t);
        real phase;
        phase = phase_of(t);
        return phase >= UP_AT || phase < DOWN_AT;
    endfunction

    // samples from t_start for span at step, lx held at lx_hold when it is not NaN
    task automatic drive(input real t_start, input real span, input real step,
                         input real lx_hold, input bit spoil);
        real t, energy_in, energy_out, charge_ind, charge_load, vout, lx;
        energy_in   = 0.0;
        energy_out  = 0.0;
        charge_ind  = 0.0;
        charge_load = 0.0;
        for (t = t_start; t <= t_start + span; t += step) begin
            vout = 1.2 + 0.010 * $sin(2.0 * 3.141592653589793 * t / PERIOD);
            lx   = (lx_hold == lx_hold) ? lx_hold : lx_at(t);
            if (spoil && t > t_start + 0.5 * span && t < t_start + 0.5 * span + 2.0 * step)
                vout = nan;
            meter.sample(t, vout, lx, linear_at(t), energy_in, energy_out, charge_ind, charge_load);
            energy_in   += (high_at(t) ? 20e-3 : 10e-3) * step;
            energy_out  += 12e-3 * step;
            charge_ind  += 9e-3 * step;
            charge_load += 10e-3 * step;
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        real duty, eta, rise_delay, fall_delay, worst;

        nan = 0.0;
        nan = nan / nan;

        duty       = (PERIOD - UP_AT + DOWN_AT) / PERIOD;
        eta        = 100.0 * 12.0 / (10.0 + 10.0 * duty);
        rise_delay = 9.0 + 1e9 * RAMP * LEVEL / HIGH;
        fall_delay = 12.0 + 1e9 * RAMP * (1.0 - LEVEL / HIGH);

        // whole periods, window not aligned to them
        meter.open(LEVEL, 2e-3, 0.5e-3);
        drive(13.37e-9, 2.05e-6, 0.1e-9, nan, 1'b0);
        meter.close(1'b0);
        expect_bit("switching.failed", meter.failed, 1'b0);
        expect_near("switching.edges", meter.edges, 10, 0);
        expect_near("switching.fsw_mhz", meter.fsw_mhz, 5.0, 1e-4);
        expect_near("switching.eta_pct", meter.eta_pct, eta, 0.01);
        expect_near("switching.share_pct", meter.share_pct, 90.0, 0.01);
        expect_near("switching.vpp_mv", meter.vpp_mv, 20.0, 0.01);
        expect_near("switching.vmean_v", meter.vmean_v, 1.2, 1e-5);
        expect_near("switching.ilin_min_ma", meter.ilin_min_ma, 0.2, 0.01);
        expect_near("switching.ilin_max_ma", meter.ilin_max_ma, 2.8, 0.01);
        expect_near("switching.delay_rise_ns", meter.delay_rise_ns, rise_delay, 0.02);
        expect_near("switching.delay_fall_ns", meter.delay_fall_ns, fall_delay, 0.02);

        // no edges: fails unless an idle window is accepted
        meter.open(LEVEL, 2e-3, 0.5e-3);
        drive(0.0, 1e-6, 0.5e-9, 1.2, 1'b0);
        meter.close(1'b0);
        expect_bit("no_edges.failed", meter.failed, 1'b1);

        meter.open(LEVEL, 2e-3, 0.5e-3);
        drive(0.0, 1e-6, 0.5e-9, 1.2, 1'b0);
        meter.close(1'b1);
        expect_bit("idle.failed", meter.failed, 1'b0);
        expect_near("idle.fsw_mhz", meter.fsw_mhz, 0.0, 0.0);
        expect_near("idle.eta_pct", meter.eta_pct, 100.0 * 12.0 / (10.0 + 10.0 * duty), 0.5);

        // one edge is no whole period
        meter.open(LEVEL, 2e-3, 0.5e-3);
        drive(0.0, 150e-9, 0.1e-9, nan, 1'b0);
        meter.close(1'b1);
        expect_bit("one_edge.failed", meter.failed, 1'b1);

        // a NaN sample
        meter.open(LEVEL, 2e-3, 0.5e-3);
        drive(0.0, 2e-6, 0.1e-9, nan, 1'b1);
        meter.close(1'b0);
        expect_bit("nan.failed", meter.failed, 1'b1);

        // plateau: a dip before the window, a ripple inside it
        meter.plateau_open();
        for (real t = 0.0; t < 10e-6; t += 1e-9)
            meter.plateau_sample(t, (t < 5e-6) ? 1.2 - 0.03 * $sin(3.141592653589793 * t / 5e-6)
                                               : 1.21 + 0.005 * $sin(2.0 * 3.141592653589793 * t / PERIOD),
                                 t >= 5e-6);
        meter.plateau_close();
        expect_bit("plateau.failed", meter.failed, 1'b0);
        expect_near("plateau.mean_v", meter.plateau_mean_v, 1.21, 5e-5);
        expect_near("plateau.vpp_mv", meter.plateau_vpp_mv, 10.0, 0.01);
        expect_near("plateau.low_v", meter.plateau_low_v, 1.17, 1e-5);
        expect_near("plateau.high_v", meter.plateau_high_v, 1.215, 1e-5);

        meter.plateau_open();
        for (real t = 0.0; t < 3e-6; t += 1e-9)
            meter.plateau_sample(t, 1.2, 1'b0);
        meter.plateau_close();
        expect_bit("plateau_no_window.failed", meter.failed, 1'b1);

        // worst of unequal values, both orders
        worst = meter.worst_signed(meter.worst_signed(nan, 10.0), -20.0);
        expect_near("worst_signed.later", worst, -20.0, 0.0);
        worst = meter.worst_signed(meter.worst_signed(nan, -20.0), 10.0);
        expect_near("worst_signed.earlier", worst, -20.0, 0.0);
        worst = meter.worst_signed(meter.worst_signed(nan, 30.0), -20.0);
        expect_near("worst_signed.positive", worst, 30.0, 0.0);
        worst = meter.worst_max(meter.worst_max(nan, 3.0), 5.0);
        expect_near("worst_max.later", worst, 5.0, 0.0);
        worst = meter.worst_max(meter.worst_max(nan, 5.0), 3.0);
        expect_near("worst_max.earlier", worst, 5.0, 0.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "model_measure_tb failed");
        $finish;
    end

endmodule
