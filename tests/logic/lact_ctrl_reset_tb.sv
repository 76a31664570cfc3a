// ----------------------------------------------------------------------------
// lact_ctrl_reset_tb.sv   Controller outputs known during and after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module lact_ctrl_reset_tb;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    // en starts low without an edge and cmp stays unknown throughout, as in
    // d_cosim at time 0 with the latch not yet resolved.
    logic       clk      = 1'b0;
    logic       clock_on = 1'b0;
    logic       en       = 1'b0;
    logic       cmp      = 1'bx;
    logic [5:0] code;
    logic       ready;
    logic       boost;
    logic       rst;
    logic       run;
    logic       fire;
    logic       pd;

    lact_ctrl dut (.*);

    always #500 if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------
    int unknowns = 0;

    task automatic sample(input string where);
        logic [11:0] outputs;
        int          found;
        outputs = {code, ready, boost, rst, run, fire, pd};
        found   = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                found++;
        if (found != 0)
            $display("UNKNOWN t=%0.1f ns %s: %b", $realtime, where, outputs);
        unknowns += found;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        // en low, clock stopped
        #3   sample("en low, no clock");
        #50  sample("en low, no clock");

        // en low, clock running
        clock_on = 1'b1;
        #700  sample("en low, after one edge");
        #1000 sample("en low, after two edges");
        #2000 sample("en low, after four edges");

        // release between edges, cmp still unknown
        #250 en = 1'b1;
        #3 sample("just after release");
        for (int n = 1; n <= 14; n++) begin
            @(posedge clk);
            #100 sample($sformatf("rising edge %0d after release", n));
            @(negedge clk);
            #100 sample($sformatf("falling edge after rising edge %0d", n));
        end

        // en low again part way through the first bit
        #150 en = 1'b0;
        #3   sample("en low again");
        @(posedge clk);
        #100 sample("en low again, after an edge");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
