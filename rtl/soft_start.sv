// =============================================================================
// soft_start.sv    Soft-start hold of the buck switch
// =============================================================================
// The port release is a Verilog keyword, so it is written as an escaped
// identifier. Tools and the d_cosim bridge see the plain name release.

`timescale 1ns / 1ps

module soft_start (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [7:0] hold_cycles,
    output logic       \release
);

    logic       en_meta;
    logic       en_sync;
    logic [7:0] count;
    logic       done;

    // enable synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // hold counter
    assign done = en_sync && (count >= hold_cycles);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 8'd0;
        else if (!en_sync)
            count <= 8'd0;
        else if (!done)
            count <= count + 8'd1;
    end

    // release register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            \release <= 1'b0;
        else
            \release <= en_sync && (\release || done);
    end

endmodule
