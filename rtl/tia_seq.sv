// ------------------------------------------------------------------
// tia_seq.sv
// Wake-up sequencer of the TIA macro
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tia_seq #(
    parameter int STARTUP_CYCLES = 2,
    parameter int READY_CYCLES   = 14
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_en,
    output logic startup,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    // Either input clears every register without a clock, so the macro
    // powers down even when the clock is stopped.
    logic clear_n;
    assign clear_n = rst_n & enable;

    // Enable synchroniser
    logic [1:0] sync;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // Bias and start-up
    // The clear is released asynchronously, but every register below holds
    // zero until sync[1] rises, so only the synchroniser sees that edge.
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            bias_en <= 1'b0;
            startup <= 1'b0;
            ready   <= 1'b0;
            count   <= '0;
        end else if (!bias_en) begin
            bias_en <= sync[1];
            startup <= sync[1];
        end else if (!ready) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(STARTUP_CYCLES - 1))
                startup <= 1'b0;
            if (count == COUNT_BITS'(READY_CYCLES - 1))
                ready <= 1'b1;
        end
    end

endmodule
