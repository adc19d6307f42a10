// =============================================================================
// soft_start_reference.svh    Sequencer reference model and stimulus helpers
// =============================================================================
// Included inside a testbench module that declares clk, rst_n, en and
// hold_cycles.

    // reference model
    // streak counts the rising clock edges in a row that sampled en high.
    // Release rises two edges after streak reaches hold_cycles + 1 and drops
    // two edges after the first one that samples en low.

    int streak;
    int streak_prev;
    bit expected;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            streak      = 0;
            streak_prev = 0;
            expected    = 1'b0;
        end else begin
            expected    = (streak_prev > 0) && (expected || streak_prev >= int'(hold_cycles) + 1);
            streak_prev = streak;
            streak      = en ? ((streak < 1000) ? streak + 1 : streak) : 0;
        end
    end

    // stimulus timing
    // Inputs move between the falling edge and 40 ns after it, clear of the
    // rising edge.
    task automatic settle_point();
        @(negedge clk);
        #($urandom_range(1, 40));
    endtask

    task automatic drive_en(input bit level, input int cycles);
        settle_point();
        en = level;
        repeat (cycles) @(negedge clk);
    endtask
