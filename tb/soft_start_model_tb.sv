// =============================================================================
// soft_start_model_tb.sv    Soft-start sequencer driving the loop model
// =============================================================================

`timescale 1ns / 1ps

module soft_start_model_tb;

    localparam int  PERIOD    = 100;
    localparam real LOAD      = 0.010;   // A, above the comparator's trip
    localparam real RUN_LIMIT = 3000.0;  // ns from release to the first lx edge
    localparam real BAND      = 0.048;   // V, output error allowed

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic       en          = 1'b0;
    logic [7:0] hold_cycles = 8'd0;
    wire        release_out;

    real  load = 0.0;
    real  vout, lx, i_ind, i_lin, i_sink, in_n;
    real  energy_in, energy_out, charge_ind, charge_load;
    logic ctrl, p_on, n_on, idle, tick;

    int checks          = 0;
    int failures        = 0;
    int unknown_outputs = 0;
    bit reset_seen      = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    soft_start dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .en          (en),
        .hold_cycles (hold_cycles),
        .\release    (release_out)
    );

    hybrid_loop model (
        .enable      (release_out),
        .iload       (load),
        .*
    );

    task automatic fail(input string message);
        failures++;
        if (failures <= 10)
            $display("%0t ns %s", $time, message);
    endtask

    // -------------------------------------------------------------------------
    // Reference model and stimulus helpers
    // -------------------------------------------------------------------------

    `include "tb/soft_start_reference.svh"

    // -------------------------------------------------------------------------
    // Switch node
    // -------------------------------------------------------------------------
    // Rising edges are counted midway between vout and vin, because the
    // damping switch takes an idle lx up to vout. P needs sw_off_ns to open
    // after release falls, so the hold check allows for it.

    real lx_prev      = 0.0;
    real release_fall = -1.0e9;
    real release_rise = 0.0;
    bit  awaiting     = 1'b0;
    int  lx_edges     = 0;

    always @(negedge release_out) release_fall = $realtime;

    always @(posedge release_out) begin
        release_rise = $realtime;
        awaiting     = 1'b1;
    end

    always @(tick) begin
        real level;
        level = 0.5 * (model.vin + model.vref);
        if (lx_prev <= level && lx > level) begin
            lx_edges++;
            if (release_out !== 1'b1)
                fail($sformatf("lx edge with release %b, hold_cycles %0d", release_out, hold_cycles));
            if (awaiting && $realtime - release_rise > RUN_LIMIT)
                fail($sformatf("first lx edge %.0f ns after release", $realtime - release_rise));
            awaiting = 1'b0;
        end
        if (release_out !== 1'b1 && p_on && $realtime - release_fall > model.sw_off_ns + 0.01)
            fail("P closed in hold");
        lx_prev = lx;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input string where);
        if (reset_seen) begin
            checks++;
            if ($isunknown(release_out)) begin
                unknown_outputs++;
                fail($sformatf("%s: release is %b", where, release_out));
            end else if (release_out !== expected)
                fail($sformatf("%s: release %b, expected %b, hold_cycles %0d",
                               where, release_out, expected, hold_cycles));
            if (awaiting && $realtime - release_rise > RUN_LIMIT) begin
                fail($sformatf("%s: no lx edge within %.0f ns of release", where, RUN_LIMIT));
                awaiting = 1'b0;
            end
            if (vout > model.vref + BAND || vout < model.vref - BAND)
                fail($sformatf("%s: vout %.4f V", where, vout));
        end
    endtask

    always @(posedge clk or negedge clk) begin
        #(PERIOD / 4);
        check("clock");
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    // The switch must stop once release falls: P open, N opened by the
    // zero-current detector, lx damped.
    task automatic hold_and_run(input int hold, input int run_cycles);
        int edges_before;
        hold_cycles  = 8'(hold);
        edges_before = lx_edges;
        drive_en(1'b1, hold + 3 + run_cycles);
        if (lx_edges == edges_before)
            fail($sformatf("no lx edge with hold_cycles %0d", hold));
        drive_en(1'b0, 30);
        if (p_on || n_on || !idle)
            fail($sformatf("switch not idle 3 us after en fell, hold_cycles %0d", hold));
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    int hold_list[] = '{0, 1, 32, 255};

    initial begin
        // reset from unknown state
        #(PERIOD / 10);
        rst_n      = 1'b0;
        reset_seen = 1'b1;
        #1;
        check("reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // load onto the linear stage, 1 us edge
        for (int step = 1; step <= 100; step++) begin
            #10;
            load = LOAD * step / 100.0;
        end
        repeat (20) @(negedge clk);

        // holds
        foreach (hold_list[index])
            hold_and_run(hold_list[index], 40);

        // reset while running
        hold_cycles = 8'd5;
        drive_en(1'b1, 40);
        settle_point();
        rst_n = 1'b0;
        #1;
        check("reset");
        repeat (30) @(negedge clk);
        if (p_on || n_on || !idle)
            fail("switch not idle 3 us into reset");
        settle_point();
        rst_n = 1'b1;
        repeat (40) @(negedge clk);
        drive_en(1'b0, 30);

        $display("checks = %0d", checks);
        $display("lx_edges = %0d", lx_edges);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "soft_start_model_tb failed");
        $finish;
    end

endmodule
