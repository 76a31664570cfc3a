// ----------------------------------------------------------------------------
// lact_ctrl.sv   LACT successive-approximation calibration controller
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module lact_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       ready,
    output logic       boost,
    output logic       rst,
    output logic       run,
    output logic       fire,
    output logic       pd
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [2:0] WAKE   = 3'd0;
    localparam logic [2:0] BIAS   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] SETTLE = 3'd3;
    localparam logic [2:0] DONE   = 3'd4;

    localparam logic [5:0] CODE_RESET  = 6'd32;
    localparam logic [2:0] LAST_CYCLE  = 3'd5;
    localparam logic [2:0] BOOST_LAST  = 3'd3;
    localparam logic [2:0] RAMP_START  = 3'd0;
    localparam logic [2:0] RAMP_STOP   = 3'd4;
    localparam logic [2:0] SETTLE_LAST = 3'd7;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    logic en_meta;
    logic awake;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            awake   <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            awake   <= en_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [2:0] phase;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic [5:0] code_q;
    logic       ready_q;
    logic       boost_q;
    logic       rst_q;
    logic       run_q;
    logic       pd_q;

    logic [5:0] trial_bit;
    logic [5:0] kept;

    assign trial_bit = 6'd1 << bit_index;
    assign kept      = cmp ? (code_q & ~trial_bit) : code_q;

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            phase     <= WAKE;
            count     <= 3'd0;
            bit_index <= 3'd5;
            code_q    <= CODE_RESET;
            ready_q   <= 1'b0;
            boost_q   <= 1'b0;
            rst_q     <= 1'b1;
            run_q     <= 1'b0;
            pd_q      <= 1'b1;
        end else begin
            case (phase)

                // bias wait, boost for the first four cycles
                WAKE: begin
                    phase   <= BIAS;
                    count   <= 3'd0;
                    pd_q    <= 1'b0;
                    boost_q <= 1'b1;
                end

                BIAS: begin
                    if (count == BOOST_LAST)
                        boost_q <= 1'b0;
                    if (count == LAST_CYCLE) begin
                        phase     <= SEARCH;
                        count     <= 3'd0;
                        bit_index <= 3'd5;
                        code_q    <= 6'b100000;
                        rst_q     <= 1'b1;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                // one bit: reset, four ramp periods, hold and fire
                SEARCH: begin
                    if (count == RAMP_START) begin
                        rst_q <= 1'b0;
                        run_q <= 1'b1;
                    end
                    if (count == RAMP_STOP)
                        run_q <= 1'b0;

                    if (count != LAST_CYCLE) begin
                        count <= count + 3'd1;
                    end else if (bit_index != 3'd0) begin
                        code_q    <= kept | (trial_bit >> 1);
                        bit_index <= bit_index - 3'd1;
                        count     <= 3'd0;
                        rst_q     <= 1'b1;
                    end else begin
                        code_q <= kept;
                        phase  <= SETTLE;
                        count  <= 3'd0;
                        rst_q  <= 1'b1;
                        pd_q   <= 1'b1;
                    end
                end

                // filter settles at the final code before ready
                // The units of the bits that are off stop when the code is
                // held and kick the DAC lines. The output then needs 6.3 us
                // to settle at ss_hot, so ready waits eight cycles, not six.
                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        phase   <= DONE;
                        ready_q <= 1'b1;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                default: ;

            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Latch strobe
    // ------------------------------------------------------------------------
    // The latch fires on the falling edge, half a cycle before the rising
    // edge that registers its decision, so the decision is never taken on
    // the edge that fires it.
    logic fire_q;

    always_ff @(negedge clk or negedge awake) begin
        if (!awake)
            fire_q <= 1'b0;
        else
            fire_q <= (phase == SEARCH) && (count == LAST_CYCLE);
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // Gate the outputs with en as well as resetting the registers. d_cosim
    // sets the inputs before the processes start, so the first fall of en can
    // be lost at time 0 and the registers stay unknown until a clock edge.
    assign code  = en ? code_q : CODE_RESET;
    assign ready = en & ready_q;
    assign boost = en & boost_q;
    assign rst   = ~en | rst_q;
    assign run   = en & run_q;
    assign fire  = en & fire_q;
    assign pd    = ~en | pd_q;

endmodule
