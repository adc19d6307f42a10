// =============================================================================
// soft_start_tb.sv    Self-checking testbench of the soft-start sequencer
// =============================================================================

`timescale 1ns / 1ps

module soft_start_tb;

    localparam int PERIOD = 100;

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic       en          = 1'b0;
    logic [7:0] hold_cycles = 8'd0;
    wire        release_out;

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

    // -------------------------------------------------------------------------
    // Reference model and stimulus helpers
    // -------------------------------------------------------------------------

    `include "tb/soft_start_reference.svh"

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input string where);
        if (reset_seen) begin
            checks++;
            if ($isunknown(release_out)) begin
                unknown_outputs++;
                failures++;
                if (failures <= 10)
                    $display("%0t ns %s: release is %b", $time, where, release_out);
            end else if (release_out !== expected) begin
                failures++;
                if (failures <= 10)
                    $display("%0t ns %s: release %b, expected %b, hold_cycles %0d",
                             $time, where, release_out, expected, hold_cycles);
            end
        end
    endtask

    always @(posedge clk or negedge clk) begin
        #(PERIOD / 4);
        check("clock");
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    task automatic pulse(input int hold, input int high_cycles, input int low_cycles);
        hold_cycles = 8'(hold);
        drive_en(1'b1, high_cycles);
        drive_en(1'b0, low_cycles);
    endtask

    task automatic reset_for(input int cycles);
        settle_point();
        rst_n = 1'b0;
        #1;
        check("reset");
        repeat (cycles) @(negedge clk);
        settle_point();
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    int hold_list[] = '{0, 1, 2, 3, 5, 37, 128, 254, 255};

    initial begin
        // reset from unknown state
        #(PERIOD / 10);
        rst_n      = 1'b0;
        reset_seen = 1'b1;
        #1;
        check("reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // whole holds
        foreach (hold_list[index])
            pulse(hold_list[index], hold_list[index] + 8, 5);

        // en dropping mid-count
        pulse(20, 12, 1);
        pulse(20, 30, 4);
        pulse(255, 100, 2);
        pulse(255, 300, 3);

        // short enables
        for (int cycles = 1; cycles <= 4; cycles++) begin
            pulse(0, cycles, 1);
            pulse(0, cycles, 3);
        end

        // reset mid-count, en held high
        hold_cycles = 8'd50;
        drive_en(1'b1, 20);
        reset_for(2);
        repeat (60) @(negedge clk);

        // reset while released
        hold_cycles = 8'd3;
        repeat (10) @(negedge clk);
        reset_for(1);
        repeat (10) @(negedge clk);
        drive_en(1'b0, 5);

        // random enables
        repeat (400) begin
            int hold;
            hold = ($urandom_range(0, 3) == 0) ? $urandom_range(250, 255)
                                              : $urandom_range(0, 12);
            pulse(hold, $urandom_range(1, hold + 6), $urandom_range(1, 4));
            if ($urandom_range(0, 30) == 0)
                reset_for($urandom_range(0, 2));
        end

        repeat (4) @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "soft_start_tb failed");
        $finish;
    end

endmodule
