// ------------------------------------------------------------------
// tia_seq_reset_tb.sv
// Unknown outputs of the sequencer under reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tia_seq_reset_tb;

    localparam real HALF_PERIOD  = 250.0;
    localparam real STEP         = 10.0;
    localparam int  REPORT_LINES = 20;

    logic clk    = 1'bx;
    logic rst_n  = 1'bx;
    logic enable = 1'bx;
    logic bias_en, startup, ready;

    int samples, unknowns;
    string phase = "";

    tia_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .bias_en (bias_en),
        .startup (startup),
        .ready   (ready)
    );

    // Icarus 13's $isunknown reports a concatenation of known bits as
    // unknown, so the test takes the XOR of the outputs, which is X for any
    // X or Z bit.
    task automatic sample();
        logic [2:0] outputs;
        outputs = {bias_en, startup, ready};
        samples++;
        if ((^outputs) === 1'bx) begin
            unknowns++;
            if (unknowns <= REPORT_LINES)
                $display("unknown: %0.2f ns, %s: bias_en %b startup %b ready %b",
                         $realtime, phase, bias_en, startup, ready);
        end
    endtask

    // samples every STEP while reset is held, off the clock edges
    task automatic hold(input real length);
        repeat (int'(length / STEP)) begin
            #(STEP);
            sample();
        end
    endtask

    initial begin
        // every input unknown, then reset asserted alone
        #100;
        rst_n = 1'b0;
        #1;
        phase = "reset, clock and enable unknown";
        sample();
        hold(2000);

        // the clock runs with enable still unknown
        phase = "reset, clock running, enable unknown";
        fork
            repeat (20) begin
                clk = 1'b0;
                #(HALF_PERIOD);
                clk = 1'b1;
                #(HALF_PERIOD);
            end
            begin
                #(STEP / 2);
                hold(20 * 2 * HALF_PERIOD - STEP);
            end
        join

        // and with enable high
        phase = "reset, clock running, enable high";
        enable = 1'b1;
        fork
            repeat (20) begin
                clk = 1'b0;
                #(HALF_PERIOD);
                clk = 1'b1;
                #(HALF_PERIOD);
            end
            begin
                #(STEP / 2);
                hold(20 * 2 * HALF_PERIOD - STEP);
            end
        join

        $display("summary: samples %0d unknowns %0d", samples, unknowns);
        $finish(0);
    end

endmodule
