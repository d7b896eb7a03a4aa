// ------------------------------------------------------------------
// tia_seq_tb.sv
// Self-checking testbench of the wake-up sequencer
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tia_seq_tb;

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------

    localparam int  SYNC_STAGES    = 2;
    localparam int  STARTUP_CYCLES = 2;
    localparam int  READY_CYCLES   = 14;
    localparam real HALF_PERIOD    = 250.0;
    localparam int  REPORT_LINES   = 20;

    localparam int  BIAS_EDGE      = SYNC_STAGES + 1;
    localparam int  STARTUP_END    = BIAS_EDGE + STARTUP_CYCLES;
    localparam int  READY_EDGE     = BIAS_EDGE + READY_CYCLES;

    int cycles = 20000;
    int seed   = 1;
    int random_state;

    // ------------------------------------------------------------------
    // Clock and inputs
    // ------------------------------------------------------------------

    // clk follows a free-running reference while clock_on is set and holds
    // its level otherwise, so edges only ever fall on the reference grid.
    logic reference = 1'b0;
    logic clock_on  = 1'b1;
    logic clk       = 1'b0;
    logic rst_n     = 1'b1;
    logic enable    = 1'b1;

    always #(HALF_PERIOD) reference = ~reference;

    always @(reference)
        if (clock_on)
            clk = reference;

    // ------------------------------------------------------------------
    // Design and reference model
    // ------------------------------------------------------------------

    logic dut_bias_en, dut_startup, dut_ready;
    logic ref_bias_en, ref_startup, ref_ready;
    int   ref_edges;

    tia_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .bias_en (dut_bias_en),
        .startup (dut_startup),
        .ready   (dut_ready)
    );

    tia_seq_ref #(
        .SYNC_STAGES    (SYNC_STAGES),
        .STARTUP_CYCLES (STARTUP_CYCLES),
        .READY_CYCLES   (READY_CYCLES)
    ) model (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .bias_en (ref_bias_en),
        .startup (ref_startup),
        .ready   (ref_ready),
        .edges   (ref_edges)
    );

    // ------------------------------------------------------------------
    // Comparison and event counts
    // ------------------------------------------------------------------

    string case_name = "start";
    bit    checking  = 1'b0;
    int    checks, mismatches, coverage_misses;

    task automatic compare(input string when);
        checks++;
        if ({dut_bias_en, dut_startup, dut_ready} !== {ref_bias_en, ref_startup, ref_ready}) begin
            mismatches++;
            if (mismatches <= REPORT_LINES)
                $display("mismatch: %0.2f ns, %s, %s: bias_en %b startup %b ready %b, expected %b %b %b",
                         $realtime, case_name, when, dut_bias_en, dut_startup, dut_ready,
                         ref_bias_en, ref_startup, ref_ready);
        end
    endtask

    // Events on the design's outputs
    int bias_rises, startup_ends, ready_rises, clears, stopped_clears;

    always @(posedge dut_bias_en)
        if (checking)
            bias_rises++;

    always @(posedge dut_ready)
        if (checking)
            ready_rises++;

    always @(negedge dut_bias_en)
        if (checking) begin
            clears++;
            if (!clock_on)
                stopped_clears++;
        end

    // bias_en and startup fall together on a clear, so the end of start-up
    // is judged a moment after startup falls
    always @(negedge dut_startup)
        if (checking) begin
            #0.1;
            if (dut_bias_en === 1'b1)
                startup_ends++;
        end

    // Twice a cycle, off the edge grid, and also while the clock is stopped
    initial begin
        #(HALF_PERIOD / 2 + 0.25);
        forever begin
            if (checking)
                compare("strobe");
            #(HALF_PERIOD);
        end
    end

    // Just after every asynchronous clear
    always @(negedge rst_n or negedge enable)
        if (checking)
            fork
                begin
                    #0.5;
                    compare("after clear");
                end
            join_none

    // ------------------------------------------------------------------
    // Coverage of the directed cases
    // ------------------------------------------------------------------

    int mark_bias, mark_startup, mark_ready, mark_clears, mark_stopped;

    task automatic mark(input string name);
        case_name    = name;
        mark_bias    = bias_rises;
        mark_startup = startup_ends;
        mark_ready   = ready_rises;
        mark_clears  = clears;
        mark_stopped = stopped_clears;
    endtask

    task automatic expect_count(input string what, input int seen, input int wanted);
        if (seen != wanted) begin
            coverage_misses++;
            if (coverage_misses <= REPORT_LINES)
                $display("coverage: %s, %s %0d, expected %0d",
                         case_name, what, seen, wanted);
        end
    endtask

    task automatic expect_at_least(input string what, input int seen, input int wanted);
        if (seen < wanted) begin
            coverage_misses++;
            if (coverage_misses <= REPORT_LINES)
                $display("coverage: %s, %s %0d, expected at least %0d",
                         case_name, what, seen, wanted);
        end
    endtask

    task automatic expect_events(input int bias, input int startup, input int ready,
                                 input int cleared, input int stopped);
        expect_count("bias_en rises", bias_rises - mark_bias, bias);
        expect_count("startup ends", startup_ends - mark_startup, startup);
        expect_count("ready rises", ready_rises - mark_ready, ready);
        expect_count("clears", clears - mark_clears, cleared);
        expect_count("clears with the clock stopped", stopped_clears - mark_stopped, stopped);
    endtask

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------

    // next rising edge of the reference, then an offset into the cycle
    task automatic slot(input real offset);
        @(posedge reference);
        #(offset);
    endtask

    task automatic cycles_of(input int count);
        repeat (count) @(posedge reference);
    endtask

    task automatic idle();
        clock_on = 1'b1;
        slot(100);
        rst_n  = 1'b1;
        enable = 1'b0;
        cycles_of(3);
    endtask

    // stop the clock at a chosen level, away from the reference edges
    task automatic stop_clock(input logic level);
        if (level)
            @(posedge reference);
        else
            @(negedge reference);
        #10 clock_on = 1'b0;
    endtask

    task automatic start_clock();
        #10 clock_on = 1'b1;
    endtask

    function automatic int phase_of(input int edges);
        if (edges < BIAS_EDGE)
            return 0;
        if (edges < STARTUP_END)
            return 1;
        if (edges < READY_EDGE)
            return 2;
        return 3;
    endfunction

    // ------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------

    task automatic clean_wakeup();
        int bias_edge, startup_edge, ready_edge;
        bias_edge = 0;
        startup_edge = 0;
        ready_edge = 0;

        idle();
        mark("clean wake-up");
        slot(100);
        enable = 1'b1;

        // edge counts read off the design alone, beside the model
        for (int edge_count = 1; edge_count <= READY_EDGE + 4; edge_count++) begin
            slot(100);
            if (bias_edge == 0 && dut_bias_en === 1'b1)
                bias_edge = edge_count;
            if (bias_edge != 0 && startup_edge == 0 && dut_startup === 1'b0)
                startup_edge = edge_count;
            if (ready_edge == 0 && dut_ready === 1'b1)
                ready_edge = edge_count;
        end
        expect_count("edges from enable to bias_en", bias_edge, BIAS_EDGE);
        expect_count("edges from enable to startup low", startup_edge, STARTUP_END);
        expect_count("edges from enable to ready", ready_edge, READY_EDGE);

        enable = 1'b0;
        cycles_of(2);
        expect_events(1, 1, 1, 1, 0);
    endtask

    task automatic enable_drops();
        int phases[4] = '{0, 0, 0, 0};

        mark("enable dropped in each phase");
        for (int drop = 0; drop <= READY_EDGE + 3; drop++) begin
            idle();
            slot(100);
            enable = 1'b1;
            if (drop == 0)
                #200;
            else
                repeat (drop) slot(100);
            phases[phase_of(ref_edges)]++;
            enable = 1'b0;
            cycles_of(2);
        end

        expect_count("drops in the synchroniser", phases[0], BIAS_EDGE);
        expect_count("drops in start-up", phases[1], STARTUP_CYCLES);
        expect_count("drops while counting", phases[2], READY_CYCLES - STARTUP_CYCLES);
        expect_count("drops when ready", phases[3], 4);
        expect_events(READY_EDGE + 4 - BIAS_EDGE, READY_EDGE + 4 - STARTUP_END, 4,
                      READY_EDGE + 4 - BIAS_EDGE, 0);
    endtask

    task automatic short_pulses();
        idle();
        mark("short enable pulses");

        // 10 ns glitch
        slot(100);
        enable = 1'b1;
        #10 enable = 1'b0;
        cycles_of(3);

        // shorter than a cycle, between edges
        slot(100);
        enable = 1'b1;
        #100 enable = 1'b0;
        cycles_of(3);

        // shorter than a cycle, across one edge
        slot(400);
        enable = 1'b1;
        #200 enable = 1'b0;
        cycles_of(3);

        // one, two and three cycles; only the last reaches bias_en
        for (int length = 1; length <= 3; length++) begin
            slot(100);
            enable = 1'b1;
            #(2 * HALF_PERIOD * length) enable = 1'b0;
            cycles_of(3);
        end

        expect_events(1, 0, 0, 1, 0);
    endtask

    task automatic reset_sweep();
        mark("rst_n swept over a wake-up");
        for (int position = 0; position <= READY_EDGE + 3; position++) begin
            idle();
            slot(100);
            enable = 1'b1;
            repeat (position) @(posedge reference);
            #(position % 2 ? 400 : 100);
            rst_n = 1'b0;
            slot(100);
            rst_n = 1'b1;
            cycles_of(READY_EDGE + 3);
            slot(100);
            enable = 1'b0;
            cycles_of(2);
        end
        begin
            int runs, before_bias, before_startup, before_ready;
            runs = READY_EDGE + 4;
            before_bias = READY_EDGE + 4 - BIAS_EDGE;
            before_startup = READY_EDGE + 4 - STARTUP_END;
            before_ready = 4;
            expect_events(before_bias + runs, before_startup + runs, before_ready + runs,
                          before_bias + runs, 0);
        end

        // enable rising while reset is held, then the release
        idle();
        mark("rst_n held while enable rises");
        slot(100);
        rst_n = 1'b0;
        slot(300);
        enable = 1'b1;
        cycles_of(5);
        slot(200);
        rst_n = 1'b1;
        cycles_of(READY_EDGE + 3);
        expect_events(1, 1, 1, 0, 0);

        // a reset pulse shorter than a cycle while counting
        mark("short rst_n pulse while counting");
        slot(100);
        enable = 1'b0;
        slot(100);
        enable = 1'b1;
        cycles_of(BIAS_EDGE + 5);
        slot(150);
        rst_n = 1'b0;
        #50 rst_n = 1'b1;
        cycles_of(READY_EDGE + 3);
        slot(100);
        enable = 1'b0;
        cycles_of(2);
        expect_events(2, 2, 1, 3, 0);
    endtask

    task automatic clock_stops();
        // stopped low when ready, then enable falls
        idle();
        mark("clock stopped when ready");
        slot(100);
        enable = 1'b1;
        cycles_of(READY_EDGE + 2);
        stop_clock(1'b0);
        #10000;
        enable = 1'b0;
        #2000;
        start_clock();
        cycles_of(2);
        expect_events(1, 1, 1, 1, 1);

        // stopped high while counting, resumed, stopped again and reset
        idle();
        mark("clock stopped while counting");
        slot(100);
        enable = 1'b1;
        cycles_of(BIAS_EDGE + 5);
        stop_clock(1'b1);
        #5000;
        start_clock();
        cycles_of(READY_EDGE);
        stop_clock(1'b0);
        #3000;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        #3000;
        start_clock();
        cycles_of(READY_EDGE + 3);
        slot(100);
        enable = 1'b0;
        cycles_of(2);
        expect_events(2, 2, 2, 2, 1);

        // stopped with enable low; enable and a reset pulse come while stopped
        idle();
        mark("clock stopped with enable low");
        stop_clock(1'b0);
        #3000;
        enable = 1'b1;
        #3000;
        rst_n = 1'b0;
        #500;
        rst_n = 1'b1;
        #3000;
        start_clock();
        cycles_of(READY_EDGE + 3);
        slot(100);
        enable = 1'b0;
        cycles_of(2);
        expect_events(1, 1, 1, 1, 0);

        // stopped high during start-up, then enable falls
        idle();
        mark("clock stopped during start-up");
        slot(100);
        enable = 1'b1;
        cycles_of(BIAS_EDGE);
        stop_clock(1'b1);
        #3000;
        enable = 1'b0;
        #3000;
        start_clock();
        cycles_of(3);
        expect_events(1, 0, 0, 1, 1);
    endtask

    // ------------------------------------------------------------------
    // Random run
    // ------------------------------------------------------------------

    function automatic int below(input int limit);
        return $unsigned($random(random_state)) % limit;
    endfunction

    task automatic random_run();
        int at[3];
        int count;

        random_state = seed;
        idle();
        mark("random");
        for (int cycle = 0; cycle < cycles; cycle++) begin
            // up to three events a cycle, at distinct offsets off the edge grid
            @(posedge reference);
            at[0] = 1 + below(120);
            at[1] = 130 + below(110);
            at[2] = 260 + below(230);

            #(at[0]);
            if (clock_on ? below(100) == 0 : below(3) == 0)
                clock_on = ~clock_on;

            #(at[1] - at[0]);
            if (rst_n ? below(100) == 0 : below(2) == 0)
                rst_n = ~rst_n;

            #(at[2] - at[1]);
            if (enable) begin
                if (below(25) == 0)
                    enable = 1'b0;
            end else if (below(50) == 0) begin
                enable = 1'b1;
                #(1 + below(495 - at[2])) enable = 1'b0;
            end else if (below(4) == 0) begin
                enable = 1'b1;
            end
        end

        expect_at_least("ready rises", ready_rises - mark_ready, cycles / 200);
        expect_at_least("clears", clears - mark_clears, cycles / 100);
        expect_at_least("clears with the clock stopped", stopped_clears - mark_stopped,
                        cycles / 5000);
        count = ready_rises - mark_ready;
        $display("random: %0d cycles, seed %0d, %0d ready rises, %0d clears, %0d with the clock stopped",
                 cycles, seed, count, clears - mark_clears, stopped_clears - mark_stopped);
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        if ($value$plusargs("cycles=%d", cycles) && cycles < 0)
            $fatal(1, "cycles must not be negative");
        void'($value$plusargs("seed=%d", seed));

        // a definite falling edge of enable clears the design
        #5 enable = 1'b0;
        #5 checking = 1'b1;
        compare("first clear");

        clean_wakeup();
        enable_drops();
        short_pulses();
        reset_sweep();
        clock_stops();
        random_run();

        idle();
        checking = 1'b0;
        $display("summary: checks %0d mismatches %0d coverage_misses %0d ready_rises %0d cycles %0d seed %0d",
                 checks, mismatches, coverage_misses, ready_rises, cycles, seed);
        $finish(0);
    end

endmodule
