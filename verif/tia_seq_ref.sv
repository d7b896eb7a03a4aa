// ------------------------------------------------------------------
// tia_seq_ref.sv
// Reference model of the wake-up sequence
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// The sequence is a function of one number, the clock edges seen since
// enable and rst_n were both last high: bias_en and startup rise on the edge
// after the synchroniser, startup falls STARTUP_CYCLES later, and ready rises
// READY_CYCLES after bias_en.
module tia_seq_ref #(
    parameter int SYNC_STAGES    = 2,
    parameter int STARTUP_CYCLES = 2,
    parameter int READY_CYCLES   = 14
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_en,
    output logic startup,
    output logic ready,
    output int   edges
);

    localparam int BIAS_EDGE    = SYNC_STAGES + 1;
    localparam int STARTUP_END  = BIAS_EDGE + STARTUP_CYCLES;
    localparam int READY_EDGE   = BIAS_EDGE + READY_CYCLES;

    initial edges = 0;

    always @(posedge clk or negedge rst_n or negedge enable) begin
        if (!rst_n || !enable)
            edges <= 0;
        else if (edges < READY_EDGE)
            edges <= edges + 1;
    end

    assign bias_en = edges >= BIAS_EDGE;
    assign startup = edges >= BIAS_EDGE && edges < STARTUP_END;
    assign ready   = edges >= READY_EDGE;

endmodule
