// ----------------------------------------------------------------------------
// lact_ctrl_tb.sv   Self-checking testbench of the calibration controller
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module lact_ctrl_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real PERIOD       = 1000.0;
    localparam real CMP_DELAY    = 20.0;
    localparam real SAMPLE_DELAY = 100.0;
    localparam int  FIRST_BIT    = 9;
    localparam int  FINAL_EDGE   = 45;
    localparam int  READY_EDGE   = 53;
    localparam int  RANDOM_RUNS  = 40;
    localparam int  MAX_REPORTS  = 40;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       en;
    logic       cmp;
    logic [5:0] code;
    logic       ready;
    logic       boost;
    logic       rst;
    logic       run;
    logic       fire;
    logic       pd;

    lact_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------
    int failures = 0;
    int reports  = 0;
    int edges    = 0;
    int seed     = 1729;

    real        target = 32.0;
    logic [5:0] trial [0:5];
    logic [5:0] final_code;

    task automatic fail(input string what);
        failures++;
        if (reports < MAX_REPORTS)
            $display("FAIL t=%0.1f ns edge %0d target %0.3f: %s", $realtime, edges, target, what);
        reports++;
    endtask

    always @(posedge clk or negedge en)
        if (!en)
            edges <= 0;
        else
            edges <= edges + 1;

    // ------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------
    // The latch answers 20 ns after fire rises and holds its decision until
    // the next fire, so a controller that samples cmp on the edge that fires
    // the latch reads the previous bit's decision.
    always @(negedge en)
        cmp = 1'b0;

    always @(posedge fire) begin : latch_model
        logic [5:0] applied;
        applied = code;
        #(CMP_DELAY);
        if (en)
            cmp = ((32.0 + applied) - 0.5) > target;
    end

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------
    function automatic logic [5:0] nearest(input real value);
        real rounded;
        rounded = $floor(value - 32.0 + 0.5);
        if (rounded < 0.0)
            return 6'd0;
        if (rounded > 63.0)
            return 6'd63;
        return 6'(int'(rounded));
    endfunction

    task automatic plan(input real value);
        logic [5:0] decided;
        decided = 6'd0;
        for (int k = 0; k < 6; k++) begin
            trial[k] = decided | (6'd1 << (5 - k));
            if (!(((32.0 + trial[k]) - 0.5) > value))
                decided = trial[k];
        end
        final_code = decided;
    endtask

    // ------------------------------------------------------------------------
    // Cycle checker
    // ------------------------------------------------------------------------
    task automatic compare(input string name, input logic [5:0] seen, input logic [5:0] wanted);
        if (seen !== wanted)
            fail($sformatf("%s is %0d, expected %0d", name, seen, wanted));
    endtask

    task automatic check_cycle(input int n, input bit after_fall);
        logic [5:0] want_code;
        logic       want_ready, want_boost, want_rst, want_run, want_fire, want_pd;
        int         k, m;

        want_code  = 6'd32;
        want_ready = 1'b0;
        want_boost = 1'b0;
        want_rst   = 1'b1;
        want_run   = 1'b0;
        want_fire  = 1'b0;
        want_pd    = 1'b1;

        if (en && n >= 3 && n < FIRST_BIT) begin
            want_pd    = 1'b0;
            want_boost = (n <= 6);
        end else if (en && n >= FIRST_BIT && n < FINAL_EDGE) begin
            k          = (n - FIRST_BIT) / 6;
            m          = (n - FIRST_BIT) % 6 + 1;
            want_code  = trial[k];
            want_pd    = 1'b0;
            want_rst   = (m == 1);
            want_run   = (m >= 2 && m <= 5);
            want_fire  = after_fall ? (m == 6) : (m == 1 && k > 0);
        end else if (en && n >= FINAL_EDGE) begin
            want_code  = final_code;
            want_fire  = !after_fall && n == FINAL_EDGE;
            want_ready = (n >= READY_EDGE);
        end

        compare("code",  code,  want_code);
        compare("ready", ready, want_ready);
        compare("boost", boost, want_boost);
        compare("rst",   rst,   want_rst);
        compare("run",   run,   want_run);
        compare("fire",  fire,  want_fire);
        compare("pd",    pd,    want_pd);
    endtask

    always @(posedge clk) begin
        #(SAMPLE_DELAY);
        check_cycle(edges, 1'b0);
    end

    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        check_cycle(edges, 1'b1);
    end

    // ------------------------------------------------------------------------
    // Pulse widths and handshake
    // ------------------------------------------------------------------------
    realtime run_start;
    int      run_pulses;

    always @(posedge run)
        run_start = $realtime;

    always @(negedge run)
        if (en) begin
            run_pulses++;
            if ($realtime - run_start < 4.0 * PERIOD - 1.0 || $realtime - run_start > 4.0 * PERIOD + 1.0)
                fail($sformatf("run high for %0.1f ns", $realtime - run_start));
        end

    always @(posedge ready) begin
        #1;
        if (en && edges != READY_EDGE)
            fail($sformatf("ready rose on edge %0d", edges));
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic check_reset();
        if (code !== 6'd32 || ready !== 1'b0 || boost !== 1'b0 || rst !== 1'b1 ||
            run !== 1'b0 || fire !== 1'b0 || pd !== 1'b1)
            fail("outputs not at reset values with en low");
    endtask

    task automatic wake(input real value);
        target = value;
        plan(value);
        run_pulses = 0;
        @(posedge clk);
        #(50.0 + ($unsigned($random(seed)) % 850));
        en = 1'b1;
    endtask

    task automatic sleep(input real delay);
        #(delay);
        en = 1'b0;
        #2;
        check_reset();
        repeat (3) @(posedge clk);
    endtask

    // full calibration, code held after ready
    task automatic calibrate(input real value);
        wake(value);
        repeat (READY_EDGE + 1) @(posedge clk);
        #1;
        if (ready !== 1'b1)
            fail("ready missing");
        if (code !== nearest(value))
            fail($sformatf("final code %0d, nearest %0d", code, nearest(value)));
        if (run_pulses != 6)
            fail($sformatf("%0d run pulses", run_pulses));
        repeat (6) @(posedge clk);
        if (code !== nearest(value) || ready !== 1'b1)
            fail("code or ready not held");
        sleep(100.0 + ($unsigned($random(seed)) % 800));
    endtask

    // en falls an offset after edge n
    task automatic interrupt(input real value, input int n, input real offset);
        wake(value);
        wait (edges == n);
        sleep(offset);
    endtask

    int fixed_codes [7] = '{12, 24, 32, 45, 52, 0, 63};
    real fractions  [4] = '{0.0, 0.3, -0.3, 0.45};

    initial begin : stimulus
        real value;

        en  = 1'b0;
        cmp = 1'b0;
        repeat (3) @(posedge clk);
        check_reset();

        // named codes
        foreach (fixed_codes[i])
            foreach (fractions[j]) begin
                value = 32.0 + fixed_codes[i] + fractions[j];
                if (value >= 32.0 && value <= 95.0)
                    calibrate(value);
            end

        // random targets
        for (int i = 0; i < RANDOM_RUNS; i++)
            calibrate(32.0 + ($unsigned($random(seed)) % 63001) / 1000.0);

        // en low part way, then a full calibration again
        interrupt(50.2, 1, 300.0);
        interrupt(50.2, 2, 999.0);
        interrupt(50.2, 5, 10.0);
        interrupt(70.7, 10, 700.0);
        interrupt(70.7, 14, 550.0);
        interrupt(70.7, 15, 0.5);
        interrupt(44.4, 27, 510.0);
        interrupt(44.4, 44, 520.0);
        interrupt(44.4, 45, 5.0);
        interrupt(44.4, 50, 999.5);
        interrupt(44.4, 52, 999.5);
        interrupt(44.4, 53, 0.5);
        calibrate(61.3);
        for (int i = 0; i < 8; i++)
            interrupt(32.0 + ($unsigned($random(seed)) % 63001) / 1000.0,
                      1 + ($unsigned($random(seed)) % 55), ($unsigned($random(seed)) % 1000));
        calibrate(83.9);

        // short glitch on en part way through a search
        wake(40.6);
        wait (edges == 20);
        #300 en = 1'b0;
        #3 en = 1'b1;
        plan(40.6);
        repeat (READY_EDGE + 2) @(posedge clk);
        if (ready !== 1'b1 || code !== nearest(40.6))
            fail("no calibration after en glitch");
        sleep(200.0);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin : watchdog
        #20ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
