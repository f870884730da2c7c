// ------------------------------------------------------------------
// head_model_tb.sv  --  one excursion through the head model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module head_model_tb #(
`include "nowsem_head_parameters.svh"
    parameter real STEP                 = 1.0
);

    // schedule, ns: clear released, excursion edge, its default length
    // from edge to edge, then settling, a second clear and a watch
    localparam real CLEAR_END  = 1010.0;
    localparam real START      = 1500.0;
    localparam real EDGE       = 10.0;
    localparam real LENGTH     = 300.0;
    localparam real SETTLE     = 800.0;
    localparam real CLEAR      = 100.0;
    localparam real WATCH      = 500.0;
    localparam int  EDGE_STEPS = 100;

    real  rail  = 1.8;
    real  lgnd  = 0.0;
    real  vrefh = 1.55;
    real  vrefl = -0.15;
    logic en    = 1'b1;
    logic sel   = 1'b0;
    logic pol   = 1'b0;
    logic clr   = 1'b1;
    logic lockn = 1'b1;
    logic flag;

    nowsem_head_model #(`NOWSEM_HEAD_OVERRIDES, .STEP(STEP)) dut (.*);

    // ------------------------------------------------------------------
    // Case from the command line
    // ------------------------------------------------------------------
    int  sel_arg;
    int  pol_arg;
    real threshold;
    real idle;
    real level;
    real length;
    real step_size;
    int  sets = 0;

    initial begin
        if (!$value$plusargs("sel=%d", sel_arg) || !$value$plusargs("pol=%d", pol_arg) ||
            !$value$plusargs("threshold=%f", threshold) || !$value$plusargs("idle=%f", idle) ||
            !$value$plusargs("level=%f", level))
            $fatal(1, "head_model_tb: needs +sel +pol +threshold +idle +level");
        if (!$value$plusargs("length=%f", length))
            length = LENGTH;
        if (length < EDGE)
            $fatal(1, "head_model_tb: +length is shorter than the edge");
        sel = sel_arg[0];
        pol = pol_arg[0];
        if (sel) begin
            vrefl = threshold;
            lgnd  = idle;
        end else begin
            vrefh = threshold;
            rail  = idle;
        end
        step_size = (level - idle) / EDGE_STEPS;

        #(CLEAR_END) clr = 1'b0;

        // 10 ns edges in a hundred steps
        #(START - CLEAR_END);
        repeat (EDGE_STEPS) begin
            if (sel) lgnd = lgnd + step_size; else rail = rail + step_size;
            #(EDGE / EDGE_STEPS);
        end
        if (sel) lgnd = level; else rail = level;
        #(length - EDGE);
        repeat (EDGE_STEPS) begin
            if (sel) lgnd = lgnd - step_size; else rail = rail - step_size;
            #(EDGE / EDGE_STEPS);
        end
        if (sel) lgnd = idle; else rail = idle;

        // CMP back at its idle level (POL)
        #(SETTLE);
        $display("model_cmp_end %b", dut.cmp);

        // FLAG low after a clear
        clr = 1'b1;
        #(CLEAR) clr = 1'b0;
        #(WATCH);
        $display("model_flag_after_clear %b", flag);
        if (sets == 0)
            $display("model_flag none");
        $finish;
    end

    // ------------------------------------------------------------------
    // FLAG
    // ------------------------------------------------------------------
    always @(flag) begin
        if ($realtime > CLEAR_END && flag === 1'b1) begin
            sets = sets + 1;
            if ($realtime < START)
                $display("model_flag early %.4f", $realtime);
            else
                $display("model_flag %.4f", $realtime);
        end
    end

endmodule
