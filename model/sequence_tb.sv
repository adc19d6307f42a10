// =============================================================================
// sequence_tb.sv    Long seeded load sequence on the loop model
// =============================================================================

`timescale 1ns / 1ps

module sequence_tb;

    localparam int MAX_PLATEAUS = 1000;

    int   seed      = 1;         //        load sequence seed
    real  length_us = 1000.0;    // us     shortest sequence
    real  edge_us   = 1.0;       // us     load edge
    real  settle_us = 3.5;       // us     plateau before its window
    real  shortest  = 8.0;       // us     plateau length, least
    real  longest   = 20.0;      // us     plateau length, most
    real  top_ma    = 15.0;      // mA     highest load
    string csv_path = "";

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
    // Plateau plan
    // -------------------------------------------------------------------------
    // The sequence opens with the specification's 1 to 15 mA step and the
    // full-range steps both ways, then draws levels and lengths at random.

    real plan_start[MAX_PLATEAUS];
    real plan_level[MAX_PLATEAUS];
    int  plateaus;

    task automatic make_plan();
        real lead[5] = '{0.0, 1.0, 15.0, 0.0, 15.0};
        real start, length;
        start    = 0.0;
        plateaus = 0;
        while (start < length_us && plateaus < MAX_PLATEAUS) begin
            length = shortest + (longest - shortest) * ($unsigned($random(seed)) % 10001) / 10000.0;
            plan_start[plateaus] = start;
            plan_level[plateaus] = (plateaus < 5) ? lead[plateaus]
                                 : top_ma * ($unsigned($random(seed)) % 10001) / 10000.0;
            start += length;
            plateaus++;
        end
        plan_start[plateaus] = start;
    endtask

    // -------------------------------------------------------------------------
    // Load and samples
    // -------------------------------------------------------------------------

    int   current      = 0;
    bit   running      = 1'b0;
    real  next_start   = 0.0;
    real  edge_end     = 0.0;
    real  window_start = 0.0;
    real  load_from    = 0.0;
    real  load_to      = 0.0;
    event plateau_done;

    // times in ns
    task automatic arm_plateau();
        next_start   = (current + 1 < plateaus) ? 1e3 * plan_start[current + 1] : 1e30;
        edge_end     = 1e3 * (plan_start[current] + edge_us);
        window_start = 1e3 * (plan_start[current] + edge_us + settle_us);
        load_to      = 1e-3 * plan_level[current];
        load_from    = (current > 0) ? 1e-3 * plan_level[current - 1] : load_to;
    endtask

    always @(tick) if (running) begin
        real now;
        now = $realtime;
        if (now >= next_start)
            ->plateau_done;
        if (now < edge_end)
            load = load_to + (load_from - load_to) * (edge_end - now) / (1e3 * edge_us);
        else
            load = load_to;
        meter.plateau_sample(now * 1e-9, vout, now >= window_start);
    end

    // -------------------------------------------------------------------------
    // Worst figures
    // -------------------------------------------------------------------------

    real worst_error_mv, worst_ripple_mv, worst_undershoot_mv, worst_overshoot_mv;
    real previous_mean;
    int  csv;

    task automatic finish_plateau();
        real error_mv, excursion_mv;
        meter.plateau_close();
        if (meter.failed)
            $fatal(1, "sequence_tb: plateau %0d: %s", current, meter.reason);

        error_mv        = 1e3 * (meter.plateau_mean_v - model.vref);
        worst_error_mv  = meter.worst_signed(worst_error_mv, error_mv);
        worst_ripple_mv = meter.worst_max(worst_ripple_mv, meter.plateau_vpp_mv);
        excursion_mv    = 0.0;
        if (current > 0 && plan_level[current] > plan_level[current - 1]) begin
            excursion_mv        = 1e3 * (previous_mean - meter.plateau_low_v);
            worst_undershoot_mv = meter.worst_max(worst_undershoot_mv, excursion_mv);
        end else if (current > 0 && plan_level[current] < plan_level[current - 1]) begin
            excursion_mv       = 1e3 * (meter.plateau_high_v - previous_mean);
            worst_overshoot_mv = meter.worst_max(worst_overshoot_mv, excursion_mv);
        end
        previous_mean = meter.plateau_mean_v;

        if (csv != 0)
            $fdisplay(csv, "%0d,%.3f,%.4f,%.5f,%.3f,%.3f,%.3f", current, plan_start[current],
                      plan_level[current], meter.plateau_mean_v, error_mv,
                      meter.plateau_vpp_mv, excursion_mv);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        real given;
        real nan;
        int  seed_given;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("csv=%s", csv_path));
        if ($value$plusargs("length_us=%f", given))
            length_us = given;
        seed_given = seed;
        nan = 0.0;
        nan = nan / nan;
        worst_error_mv      = nan;
        worst_ripple_mv     = nan;
        worst_undershoot_mv = nan;
        worst_overshoot_mv  = nan;

        make_plan();
        csv = 0;
        if (csv_path != "") begin
            csv = $fopen(csv_path, "w");
            if (csv == 0)
                $fatal(1, "sequence_tb: cannot write %s", csv_path);
            $fdisplay(csv, "plateau,start_us,load_ma,mean_v,error_mv,vpp_mv,excursion_mv");
        end

        meter.plateau_open();
        arm_plateau();
        running = 1'b1;
        while (current + 1 < plateaus) begin
            @(plateau_done);
            finish_plateau();
            current++;
            arm_plateau();
            meter.plateau_open();
        end
        #((plan_start[plateaus] - plan_start[current]) * 1e3);
        running = 1'b0;
        finish_plateau();
        if (csv != 0)
            $fclose(csv);

        $display("seed = %0d", seed_given);
        $display("vin_v = %.3f", model.vin);
        $display("plateaus = %0d", plateaus);
        $display("length_us = %.1f", plan_start[plateaus]);
        $display("eta_pct = %.2f", 100.0 * energy_out / energy_in);
        $display("worst_error_mv = %.3f", worst_error_mv);
        $display("worst_ripple_mv = %.3f", worst_ripple_mv);
        $display("worst_undershoot_mv = %.3f", worst_undershoot_mv);
        $display("worst_overshoot_mv = %.3f", worst_overshoot_mv);
        if (worst_error_mv != worst_error_mv || worst_undershoot_mv != worst_undershoot_mv)
            $fatal(1, "sequence_tb: no plateau was measured");
        $finish;
    end

endmodule
